Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the specification and the plan by hand calculation. A second
reading of the plan against the specification added two cases (S1 and S2).
Each finding below has its failing case, its severity, the fix, and the test
or run that covers it. Where that test belongs to work not yet built, the
table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Slicer A's output changes 150 to 350 ps after CLK rises, and a
       divide-by-2 of CLK puts the clk500 edges in the same place. The demux
       takes bits from the next UI at some corner and swaps bits in a word. The
       divider's start state also moves the word boundary.
     - serious
     - A's output is retimed by a latch that is transparent while CLK is low,
       so both streams change just after CLK falls and the clk500 edges sit half
       a CLK period away. The divider has a reset (rst_n).
     - The lane bench prints ``capture_margin_ps`` and ``capture_hold_ps`` (from
       each stream transition to the clk500 edges on either side), held by the
       own rows ``capture_setup`` and ``capture_hold`` (150 ps) at every
       locked corner, and compares bits over every offset.
   * - 2
     - The DCOC's RC corner was given instead of the closed loop's. With the
       loop gain that the offset needs, the lane sees a 3 to 10 MHz high pass
       that droops 7 to 22 % over a 7-bit run.
     - serious
     - The closed loop's lower corner is 200 kHz or less. The filter holds
       while pa_mute is set and is precharged while rst_n is low.
     - ``front_ac`` prints ``dcoc_corner_khz`` (the highest lower corner over
       the codes) and reads gain at 100 MHz. The model's use of the corner is
       later work.
   * - 3
     - A Gilbert pair's offset current does not shrink with W. At the top
       gain code the VGA's offset is 36 to 41 uA sigma, against a DCOC that
       steers 60 uA.
     - serious
     - The DCOC steers at least 170 uA and its input pair has 22 um2 or more
       per device.
     - The DCOC netlist gives its range and pair area. The ``front_offset``
       mismatch bench is not built yet (pending).
   * - 4
     - Vctrl = I R from a constant-gm current follows 1/(mu R), so at ss_cold
       the NEG's window moves up, the code pins at 255 and training times out
       at a legal swing.
     - serious
     - Vctrl is the Vgs of a replica of M2 plus I_dac R, with I_dac from a
       reference voltage over a resistor of the same type. Full scale is sized
       at ss_cold.
     - ``front_ac`` prints the gains at codes 0 and 255 and the window's first
       and last codes at every corner. The training row at 800 mVppd is model
       work (pending).
   * - 5
     - 100 nF coupling capacitors on a 13 kohm divider settle with a 2.7 ms
       time constant, far past the sequencer's calibration. A low input common
       mode starves the first Gilbert cell.
     - serious
     - 10 nF coupling capacitors, a buffered VCM of 100 ohm or less, and a bias
       wait of 4096 words.
     - The vcmref block bench prints the settling time from power-up. The
       ``startup`` row at every corner and the logic's bias wait are later work
       (pending).
   * - 6
     - The voltage budget added closures to 100 % of S, but each closure also
       enlarges S. At 60 mVppd with crosstalk the eye was about 5 % of S.
     - serious
     - eye/S = (V - I - X - O - N) / (V + I + X), with 4 dB of peaking in total.
     - The lane prints ``eye_height_mv`` and ``swing_mvppd`` on transistors at
       tt. The model's V, I, X, O and N are later work (pending).
   * - 7
     - pa2 at 2.5 mA with its common mode 150 mV below VDD needs gm/Id of 19,
       and pa1 cannot drive the resulting input capacitance.
     - serious
     - 4 dB of peaking in total, pa2's loads drop 250 mV or more, gm/Id of 14
       or less on every input device, and pa_mute steers pa2's tail into a
       balanced pair.
     - ``front_ac`` gain and bandwidth rows. The pa netlist gives each input
       device's gm/Id.
   * - 8
     - The VGA's whole range was 32 dB, so a 36 dB window plus the NEG's knees
       cannot fit.
     - minor
     - The VGA reaches -40 dB or less at its lowest gain.
     - ``front_ac`` prints ``dblinear_span_db`` against the stretch row.
   * - 9
     - The trim was found with pa2's tail off, at VDD, and used 110 to 200 mV
       lower.
     - minor
     - The balanced-pair mute calibrates at the operating common mode.
     - ``slicer_offset`` is not built yet (pending). The lane bench's own trim
       run reads each slicer at the front end's operating common mode.
   * - 10
     - 1 mV of offset in pkdet or pdcomp moves S by about 4 mVppd, so S spreads
       about 30 % at 3 sigma.
     - minor
     - pkdet and pdcomp are sized for 5 % or less of S at 3 sigma.
     - ``front_offset`` is not built yet (pending).
   * - S1
     - During calibration pa2's tail flows in the balanced mute pair, whose
       mismatch reaches the slicers, about 15 mV at 3 sigma for an
       undegenerated 5 um2 pair. The trims cancel it, then mute is released
       and the pair turns off, leaving up to 15 mV at the slicers. A bench that
       reads the residual with pa2 still muted sees the error cancel.
     - serious
     - The mute pair is degenerated so that its output offset is 2 mV or less
       at 3 sigma.
     - Own row ``mute_pair_offset``: pa2's output offset in mute, at most 2 mV
       in each of 20 fixed-seed samples (``pa_mute``, tt). The
       ``slicer_offset`` bench, with pa2's mismatch in and the residual read
       against a true zero input, is not built yet (pending).
   * - S2
     - The demux gives data valid 1 ns after clk250 rises, and the logic
       captures on the same edge. With 0.6 ns of clock-tree insertion delay
       some flops take the new byte and others the old one. The flow's input
       delay was an assumed figure, so every row passed.
     - serious
     - The demux and pdcomp launch their outputs on the falling edge of
       clk250, half a cycle from the capturing edge.
     - The lane bench prints ``data_change_min_ns`` and
       ``data_change_max_ns`` after each clk250 rising edge, held by the own
       rows ``data_launch_early`` (1 ns or more) and ``data_launch_late``
       (3 ns or less) at every locked corner. Using them as the flow's input
       delays is later work (pending).
