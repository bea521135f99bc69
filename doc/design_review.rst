Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the specification and the plan by hand calculation. A second
reading of the plan against the specification added two cases (S1 and S2),
a second review round before the logic, model and corners work added
findings 11 to 18, a third round before the second stage added findings 19
to 25 and G1 to G8, and a fourth round after the gain range landed added
findings 26 to 38.
Each finding below has its failing case, its severity, the fix, and the test
or run that covers it. Where that test belongs to work not yet built, the
table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 10 28 8 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1, Demux capture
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
   * - 2, DCOC closed-loop corner
     - The DCOC's RC corner was given instead of the closed loop's. With the
       loop gain that the offset needs, the lane sees a 3 to 10 MHz high pass
       that droops 7 to 22 % over a 7-bit run.
     - serious
     - The closed loop's lower corner is 200 kHz or less. The filter holds
       while pa_mute is set and is precharged while rst_n is low.
     - ``front_ac`` prints ``dcoc_corner_khz`` (the highest lower corner over
       the codes) and reads gain at 100 MHz. The model measures the lane's own
       lower corner (coupling capacitors and DCOC together) at the corner, adds
       its droop over a 7-bit run to I, and limits the peak-distortion patterns
       to PRBS7's run lengths.
   * - 3, DCOC range
     - A Gilbert pair's offset current does not shrink with W. At the top
       gain code the VGA's offset is 36 to 41 uA sigma, against a DCOC that
       steers 60 uA.
     - serious
     - The DCOC steers at least 170 uA and its input pair has 22 um2 or more
       per device.
     - ``front_offset``: the front end with its mismatch at codes 0 and 255 and
       the lane's code, 20 fixed-seed samples at tt, with the own rows
       ``front_offset`` (in-use offset at the slicer input) and ``dcoc_range``
       (range left).
   * - 4, Control voltage over corners
     - Vctrl = I R from a constant-gm current follows 1/(mu R), so at ss_cold
       the NEG's window moves up, the code pins at 255 and training times out
       at a legal swing.
     - serious
     - Vctrl is the Vgs of a replica of M2 plus I_dac R, with I_dac from a
       reference voltage over a resistor of the same type. Full scale is sized
       at ss_cold.
     - ``front_ac`` prints the gains at codes 0 and 255 and the window's first
       and last codes at every corner. The model trains the logic at 800 mVppd
       at every corner (``training`` row) and prints the code it settles at.
   * - 5, Input common mode at start-up
     - 100 nF coupling capacitors on a 13 kohm divider settle with a 2.7 ms
       time constant, far past the sequencer's calibration. A low input common
       mode starves the first Gilbert cell.
     - serious
     - 10 nF coupling capacitors, a buffered VCM of 100 ohm or less, and a bias
       wait of 4096 words.
     - ``startup``: bias, vcmref, term and the coupling capacitors from a supply
       ramp at every corner, line common mode 0.9 and 1.6 V, with the own rows
       ``startup_time`` and ``cm_settling`` held inside the 4096-word bias wait.
   * - 6, Closures enlarge S
     - The voltage budget added closures to 100 % of S, but each closure also
       enlarges S. At 60 mVppd with crosstalk the eye was about 5 % of S.
     - serious
     - eye/S = (V - I - X - O - N) / (V + I + X), with 4 dB of peaking in total.
     - The model prints V, I, X, O, N, S and ``eye_pct`` at every corner (row
       ``eye``), from peak-distortion analysis of the measured pulses.
   * - 7, pa2 headroom and drive
     - pa2 at 2.5 mA with its common mode 150 mV below VDD needs gm/Id of 19,
       and pa1 cannot drive the resulting input capacitance.
     - serious
     - 4 dB of peaking in total, pa2's loads drop 250 mV or more, gm/Id of 14
       or less on every input device, and pa_mute steers pa2's tail into a
       balanced pair.
     - ``front_ac`` gain and bandwidth rows. The pa netlist gives each input
       device's gm/Id.
   * - 8, VGA range for the stretch window
     - The VGA's whole range was 32 dB, so a 36 dB window plus the NEG's knees
       cannot fit.
     - minor
     - The VGA reaches -40 dB or less at its lowest gain.
     - ``front_ac`` prints ``dblinear_span_db`` against the stretch row.
   * - 9, Trim common mode
     - The trim was found with pa2's tail off, at VDD, and used 110 to 200 mV
       lower.
     - minor
     - The balanced-pair mute calibrates at the operating common mode.
     - ``slicer_offset`` finds the trim with pa2 muted by offset_cal's own
       search and reads each slicer's threshold at its inputs with mute
       released (row ``offset_trimmed``, 20 samples).
   * - 10, Swing spread
     - 1 mV of offset in pkdet or pdcomp moves S by about 4 mVppd, so S spreads
       about 30 % at 3 sigma.
     - minor
     - pkdet and pdcomp are sized for 5 % or less of S at 3 sigma.
     - ``front_offset`` prints the S at which pd_high flips in each of 20
       samples (own row ``swing_spread``).
   * - S1, Mute pair offset
     - During calibration pa2's tail flows in the balanced mute pair, whose
       mismatch reaches the slicers, about 15 mV at 3 sigma for an
       undegenerated 5 um2 pair. The trims cancel it, then mute is released
       and the pair turns off, leaving up to 15 mV at the slicers. A bench that
       reads the residual with pa2 still muted sees the error cancel.
     - serious
     - The mute pair is degenerated so that its output offset is 2 mV or less
       at 3 sigma.
     - Own row ``mute_pair_offset``: pa2's output offset in mute, at most 2 mV
       in each of 20 fixed-seed samples (``pa_mute``, tt, on the real bias
       block and slicers). ``slicer_offset`` reads the residual at the slicer
       inputs with mute released, pa2's mismatch in.
   * - S2, Data launch edge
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
       (3 ns or less) at every locked corner. ``flow/constraint.sdc`` gives
       data[7:0] and pd_high these bounds as their input delays, and the flow
       bench holds the slack at both of the flow's corners.
   * - 11, DCOC precharge and reset
     - rst_n is the DCOC's precharge and also stops clk250. A sequencer that
       precharged the DCOC in its bias wait would freeze its own counters; one
       that set pa_mute from reset would leave the DCOC at zero correction, and
       a 3 sigma top-code VGA offset would read as swing for hundreds of words.
     - serious
     - rst_n is a power-up reset from outside the logic, and its release starts
       the sequencer. The bias wait keeps pa_mute low, so the DCOC settles
       closed-loop at the reset code, and pa_mute is set only for calibration.
     - Logic bench case ``front_offset``: 220 mV of front-end offset at the
       slicers ahead of the DCOC (3.5 sigma of the VGA's offset current at
       code 0) trains within the row. The plant follows the
       same sequence (precharged in reset, settling while pa_mute is low, held
       while it is high).
   * - 12, Stale typical plant
     - The logic bench runs on a typical plant kept in a file. If a block
       changes, the file keeps the old figures and the logic passes on a plant
       the lane no longer has.
     - serious
     - ``tests/cases/plant_tt.toml`` is generated from the tt block runs by
       ``make plant``, and the model bench at tt fails when any of its figures
       moves past its stated tolerance.
     - ``model`` at tt (tolerances in ``sabagc/plant.py``).
   * - 13, pa2's offset in the slicer figure
     - With pa2's mismatch in and the residual read against a zero at pa2's
       input, pa2's own offset (about 5 mV sigma at the slicers) counts as the
       slicer's, and three fixed-seed sets in five fail 10 mV.
     - serious
     - pa2 stays in the deck for the mute condition and the common mode, and the
       residual is each slicer's threshold at its own inputs. pa2's offset is
       the DCOC's and sits in the model's O.
     - ``slicer_offset``, 20 samples at tt.
   * - 14, Offset and noise in the agreement
     - An offset o costs twice its size of a symmetric eye, so counting the offset once
       overstates eye_pct. Putting O and N into the prediction for the
       agreement row, whose transistor eye has neither, makes a correct model
       miss by up to 24 %.
     - serious
     - ``eye_pct`` takes O as twice the ``front_offset`` limit, and
       N = 7 sigma. The agreement prediction is the opening for the lane's
       exact stimulus without O and N.
     - ``model`` and ``lane`` at every corner.
   * - 15, CI time
     - Walking the trim codes in separate runs, with the faults' reruns at every
       corner, takes CI past 30 minutes.
     - minor
     - ``slicer_offset`` steps both trims inside one transient a sample and
       stops once both slicers have crossed. The faults aim at the short
       benches. The model bench's independent runs go side by side, and
       front_ac and the lane deck take KLU (Design notes, CI time). A store
       that let the lane and model benches read each other's runs back was
       added here and later removed (finding 37).
     - The clean-clone CI run of df3db40 took 29 minutes 51 seconds, against 44 minutes 36
       seconds for 85b195e (README, Results). That is inside 30 minutes by 9 seconds only, and the runs of 309db38 and c2940e1 took 31 minutes 8 seconds and 32 minutes 29 seconds. The flow's rows come last in the specification's order, so signoff starts the flow about 11 minutes in, behind the transistor benches, and among them it takes 11 to 13 minutes. The faults then take 6 to 8.5 minutes, most of it the idac fault's model at two corners at a time and the slicer fault's 20 samples on two cores.
   * - 16, vcmref sink
     - vcmref sank only its 50 uA standing current, so a line common mode of
       1.5 to 1.6 V settles the coupling network in 120 to 160 us, past the
       bias wait.
     - minor
     - vcmref has a push-pull sink stage that turns on 23 to 31 mV above its set
       point and sinks 2.4 to 4.4 mA.
     - ``startup`` at every corner with both line common modes.
   * - 17, Flip point stimulus
     - A flip point taken with a 1010 pattern or a small-signal plant misplaces
       S, because PRBS7 with crosstalk reaches its extremes rarely and the
       first Gilbert cell compresses.
     - minor
     - The model drives pkdet and pdcomp with the lane's own stimulus and takes
       S against code at five line swings on transistors.
     - ``model`` (``flip_mvppd``, ``compression_*``) and the lane's own rows
       ``regulated_swing_low`` and ``regulated_swing_high``.
   * - 18, Equal slicer offsets
     - Both slicers have the same nominal trim, so swapped even and odd bits in
       offset_cal pass. A fixed-direction search runs out only at its far end.
       A self-synchronising checker counts one line error three times.
     - minor
     - Logic cases with unequal slicer offsets and with an offset beyond each
       end of the trim range. The checker runs free after lock, so a line error
       counts once.
     - ``logic`` bench, and the planted logic fault.

Third round: margins over the corners
-------------------------------------

A third round was held on the plan for the second stage (the DCOC, the eye
budget, shaping over the corners, the gain-range step, the AGC in service,
headroom and the drawn slicer), reading the landed netlists and results. The
first table holds the findings that the eye row's work answers, and the next
section the gain-range step, the AGC in service and headroom. The drawn slicer
(finding 22) is listed in ``signoff/pending`` until it is built.

A review of the landed eye budget at the same time reproduced the model's
tables at tt and added findings E1 to E5.

.. list-table::
   :header-rows: 1
   :widths: 10 28 8 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21, Shape over corners
     - On the V, I and X of the time the eye row needed 31.5 to 32.2 % of S
       before O and N at every corner, against 29.0 % at ss_hot and 29.2 % at
       ff_cold. The one probe that had found more was at tt only, and the poles
       follow the poly resistance while the load capacitance does not move.
     - serious
     - The shaping was probed at the four locked corners and ss_low_rc first.
       No fixed shaping reached the worst corner, so a 2-bit shaping trim of
       the post-amplifiers' load capacitance is set at bring-up by an RC
       replica and the logic's search (``shape_cal``), and every corner runs
       the same rule.
     - ``make shaping`` (``bench/shaping/probe.py``, ``doc/shaping.rst``), the
       ``rccal`` block bench, ``front_ac`` at the rule's code, and the model's
       ``eye_pct`` at every corner.
   * - 24, Bench runs and CPU time
     - CI relied on an order of runs that signoff sets itself, and block runs
       side by side inside a bench would oversubscribe the cores that signoff
       already fills.
     - minor
     - The lane bench takes only the model runs that its deck and the
       agreement need, and the swing and detector runs read fewer, settled
       samples. The lane bench, which starts while signoff fills every core,
       runs its model one run after another. The model bench's independent
       runs go side by side, three at a time. A run store that let one bench
       read another's runs back was part of this fix and has since been
       removed, because benches must share no results (finding 37).
     - CPU seconds of every run in ``cpu_seconds.txt`` of each corner's
       folder, and each bench's own CPU figure (finding 38).
   * - 25, Slicer terms in the budget
     - O left out the slicers' trimmed residual and N their input-referred
       noise.
     - minor
     - The eye stays a property of the signal at the slicer input. The model
       prints ``decision_mv``, which subtracts twice the ``offset_trimmed``
       limit and adds the slicers' noise (an integration-phase estimate) to the
       front end's in power, and bases its BER estimate on it.
     - ``model`` at every corner (``decision_mv``, ``slicer_noise_mv_rms``,
       ``ber_estimate``), with unit tests in ``tests/test_pda.py``.
   * - E1, Offset twice its limit
     - O was 20 mV, twice a 10 mV limit, while the worst of the 20 samples
       measured 7.8 mV and the proportional DCOC (loop gain about 18) could not
       hold less. With O = 8 mV the eye at tt would have met the row.
     - serious
     - The DCOC is a clamped Miller integrator, so only its own input offset
       is left. The own row ``front_offset`` is 2 mV, and O is 4 mV.
     - ``front_offset`` (20 samples, tt) and ``bench/blocks/dcoc_loop.sp``
       (settling, hold, precharge, overload).
   * - E2, ISI at ss_hot
     - ss_hot was limited by ISI, not crosstalk: its I was 47 mV against 24 at
       tt, because the least bandwidth spread from 1.24 GHz (ss_hot) to
       1.97 GHz (ff_cold).
     - serious
     - As finding 21: the shaping trim sets less load capacitance where the
       replica is slow.
     - As finding 21.
   * - E3, A ceiling without a script
     - The design notes put the ceiling for real poles and zeros at 29 to
       30 %, with no script behind it, while one real zero and two poles gave
       34 % at tt.
     - minor
     - The committed probe replaces the claim with figures at five corners.
     - ``make shaping``.
   * - E4, The budget's definitions
     - eye_pct divided by V + I + X at the sampling phase instead of the
       regulated swing. Both aggressors shared one phase and were held to
       PRBS7's run limit although they run PRBS9 and PRBS11.
     - serious
     - eye_pct = 100 (V - I - X - O - N) / S with S the regulated swing for the
       lane's stimulus at the logic's code, V + I + X printed beside it, and
       each aggressor summed over its own run limit at its own worst phase.
     - ``tests/test_pda.py`` (two unequal aggressors at different phases, each
       run limit) and ``model`` at every corner.
   * - E5, What N stands for
     - N is seven sigma peak to peak, about 2e-4 on the worst pattern, and no
       document said so. The slicers' own terms were missing from the BER
       estimate.
     - minor
     - The datasheet states the rate, the model prints the eye at fourteen
       sigma (``eye_14sigma_pct``, gating nothing), and the BER estimate is
       based on the decision margin of finding 25.
     - ``model`` at every corner, and the datasheet.


Third round: gain range, headroom and the AGC in service
--------------------------------------------------------

Findings 19, 20 and 23 come from the third round. G1 to G8 come from a review
of the netlists and of the logic with cases that the logic bench did not run
then. Figures in the last column are from the clean-clone CI run of
|ci_commit| unless a bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 10 28 8 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19, Gain at ss_low_rc
     - At ss_low_rc code 0 gave S = 254 mVppd at 60 mVppd and the lane never
       reached ready. Legs adding 60 % to every VGA tail give about 3.5 dB,
       short of the 6.7 dB that 3 dB of window margin needs there.
     - serious
     - A high gain range: VGA range legs at 0.6 of every tail, A and B alike,
       and a bypass of pa1's degeneration, switched by the logic's
       gain_range. The step is 4.3 dB at ss_low_rc, still short of 6.7 dB, so
       it stays in ``signoff/pending`` (lane_range_step_ss_low_rc). The lane
       trains in the high range there and carries data.
     - ``front_ac`` in both ranges at every corner, ``make crossings`` (the
       lane and the model at ss_low_rc), the headroom row with the range in
       either state.
   * - 20, Offset in the high range
     - The legs raise the VGA's offset current 1.4 to 1.5 times, and a range
       switch while ready steps the slicer offset past half the eye.
     - serious
     - The DCOC's output tail went from 200 to 300 uA. The range changes only
       during training, the logic then holds the AGC for RANGE_WAIT (1536
       words, over five DCOC time constants at the slowest corner) and
       searches the code again, and in service the range holds.
     - ``front_offset`` and ``dcoc_range`` with the high range's code 0 among
       the codes; the logic bench's range_change case (raw offset stepped by
       1.45 in the plant).
   * - 23, Dead band and dither
     - A dead band of equal decisions cannot stop the one-code dither,
       because adjacent codes decide exactly.
     - minor
     - The dither stays. The model prints one_code_step_db and
       one_code_eye_cost_pct, what one code of lower gain takes from the eye.
     - ``model`` at every corner.
   * - G1, Tails under Vdsat
     - pkdet's gain-stage tail was 37 mV under Vdsat at ss_hot and the idac
       loop's tail under it at every corner (31 mV at tt). At ss_low_rc
       pa1's tail was 10 mV under.
     - serious
     - pkdet's tail runs from a copy of the threshold current at a tenth of
       the unit's density, the idac loop pair is a weak-inversion LVT pair
       over a longer tail, and pa1's steering switch is four times as wide.
       An own row holds the least Vds - Vdsat of every tail and mirror
       output at 50 mV.
     - The ``headroom`` bench and row at every locked corner, both ranges
       and shaping codes 0 and 3; the crossings report it.
   * - G2, AGC not watched in service
     - After ready, 300 mVppd dropping to 15 mVppd left the code at 0 with
       ready, prbs_lock and no flag.
     - serious
     - ``los`` (a port and STATUS[6]) rises when the code sits at 0 or 255
       for LOS_WAIT words while ready.
     - The logic bench's loss_of_signal case.
   * - G3, Training under-sampled
     - The training row sampled five swings. Over 40 the worst was 1970
       words, because the first decision after mute came before the
       detector's attack (about 99 ns) and moved the code the wrong way.
     - serious
     - The model's training row sweeps 40 log-spaced swings from 60 to 800
       mVppd. The first decision waits four blanking times after mute.
     - ``model`` at every corner (settle_clocks), the logic bench's
       train_sweep case.
   * - G4, Regulation over the input range
     - S at the flip point falls from about 307 to 247 mVppd from 60 to 800
       mVppd of line swing on the typical plant.
     - serious
     - An own row holds S at 300 mVppd +-10 % over the sweep. It is not met:
       the detector's followers average the cycle peaks, and the mend, a
       detector that picks the largest peak, is not built. The row stays in
       ``signoff/pending``.
     - ``model`` at every corner (regulated_min_mvppd, regulated_max_mvppd).
   * - G5, A plant that cannot lose lock
     - The plant's in-use data never depended on S, offset or trims.
     - serious
     - Each bit is +S/2 or -S/2 on the DCOC's residual offset with the slicer
       noise, against each slicer's trimmed threshold. The swing-step cases
       judge lock.
     - ``tests/test_plant.py``, the logic bench's swing_step and
       loss_of_signal cases.
   * - G6, Blanking at the period
     - A blanking written at or above the update period zeroed the majority
       and ran the code to 0.
     - minor
     - agc_loop replaces such a blanking by half the period.
     - The logic bench's blanking_held case.
   * - G7, Logic power from activity
     - The logic's power came from the flow's default activity.
     - minor
     - The flow bench simulates the routed netlist in service and reads its
       VCD. power_mw (and so energy_with_logic) is the in-service figure,
       with power_default_mw beside it.
     - ``flow`` (power_sources.txt in its run folder).
   * - G8, Stale neighbours in block benches
     - idac_codes loaded vctrl with a 4 um M2, and pa_ac, dcoc_loop and
       blocks/vga_ac used ideal sinks for the VGA or the DCOC.
     - minor
     - The benches use today's neighbours (doc/blocks.rst, Block benches).
       negfit prints the NEG coefficients in the form of Table II of the
       dB-linear AGC paper.
     - The block benches in ``make crossings``; ``tests/test_negfit.py``.

Fourth round: service, registers, headroom and benches
------------------------------------------------------

A fourth round read the gain range, the service logic and the benches after
they landed, and ran the logic bench on each corner's plant with cases it
never ran, operating points of the lane across codes and range states, and a
transistor lane with the aggressors moved. Findings 26 to 38 are faults of
that design. Findings 39 and 40 (the eye's thin margin at ss_hot and the
logic's power) and 41 to 45 (the amplitude slicer that is not built yet) are
not answered here.

.. list-table::
   :header-rows: 1
   :widths: 10 28 8 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26, Blanking of the period less one
     - A blanking written as the update period less one passed the clamp and
       observed no cycle, so at 300 mVppd every decision asked for more gain,
       the range rose on a strong line and training timed out. The fine
       window was 125 cycles, shorter than PRBS7's repeat.
     - serious
     - The blanking in use is at most half the period, periods below 4 words
       are used as 4, and a settling window below 2 updates as 2. The fine
       period's default is 81 words, which counts exactly 127 cycles
       (doc/logic.rst, AGC loop).
     - The logic bench's blanking_fine, blanking_coarse, blanking_held,
       periods_held and window_held cases.
   * - 27, A range chosen at the rail
     - A lane trained just above the range boundary raised los after a fade
       of about 2 dB with clean data, and at ss_low_rc a step from 800 to 60
       mVppd raised los.
     - serious
     - Training takes the high range when the coarse search first reverses
       in the low range below RANGE_MARGIN. In service a code pinned at an
       end that the other range can lift retrains once in that range (ready
       falls and rises, SERVICE counts it), and los rises only when the code
       pins again.
     - The logic bench's fade, step_800_60, step_800_below_low and
       margin_rise cases on the typical and the ss_low_rc plant.
   * - 28, Loss during training
     - A signal lost during training ended in FAULT with los low.
     - serious
     - los also rises in FAULT when training timed out with the code at an
       end.
     - The logic bench's loss_in_training, true_loss and below_range cases.
   * - 29, Cases that could not fail
     - No case checked that los stayed low, the plant refused 0 mVppd, and
       range_change passed with RANGE_WAIT at 0.
     - serious
     - Every training, sweep and step case fails on a los rise or an
       unexpected retrain. The plant takes 0 mVppd with or without crosstalk.
       Its offset step at a range change includes pa1's DC gain, and
       range_change fails when the code rises above the start code after the
       change, which it does without the wait.
     - The logic bench's true_loss case, ``tests/test_training.py``
       (test_range_change_needs_its_wait) and ``tests/test_plant.py``.
   * - 30, Registers that moved or break training
     - STATUS[6] changed from bias_done to los, and a RANGE_WAIT near
       AGC_LIMIT turned every range rise into agc_timeout.
     - serious
     - STATUS[6] is bias_done again. los, the retrain bit and the retrain
       count are in the new SERVICE register (0x18). Training ends at
       AGC_LIMIT plus RANGE_WAIT. The datasheet's register map lists what
       moved.
     - The logic bench's restart (STATUS[6]) and range_wait_near_limit
       cases, ``tests/test_training.py`` (register addresses), the reset
       test.
   * - 31, Headroom at one code
     - The headroom row ran at the lane's code only. At codes 0 and 255
       ss_hot gave 52 to 55 mV.
     - serious
     - The headroom bench steps every code from 0 to 255 in one transient,
       in both range states at shaping codes 0 and 3, and checks the sweep
       against operating points at codes 0 and 255.
     - The headroom row at every locked corner, and ``make crossings``.
   * - 32, front_ac's pads
     - front_ac drove its pads at 1.2 V DC, not at vcmref's level, so its
       operating points were not the lane's (the first cell's tail 65 mV
       against 53 mV).
     - serious
     - The line is AC-coupled through 10 nF at vcmref's level, as in the
       lane. front_ac prints the pads' level.
     - front_ac at every corner. At ss_hot, code 0, high range, a probe of
       the first cell's tail read 54.63 mV in front_ac and in the headroom
       bench (extracted VGA, a scratch copy of the deck).
   * - 33, Common mode in the high range
     - The high range lowered the VGA's output common mode by 0.11 to 0.12 V,
       which left pa1's tail 29 mV under Vdsat at ss_low_rc.
     - serious
     - A pfet bleed, whose diode takes a replica of the second cell's legs,
       supplies the legs' current to the VGA's outputs. The crossings'
       misses that remain are on ``signoff/pending``.
     - The own row vga_cm_range_shift (30 mV at most, from the headroom
       bench's sweep at every code), the headroom row at every code, and
       ``make crossings``.
   * - 34, Legs that break the law
     - The A and B legs shared a source switch, so B rose by 0.47 of its
       tail and A by 0.55.
     - minor
     - Each leg has its tail's drain and source, and its gate sits on a
       switched copy of vcp or vcn, so A and B rise by the same share.
     - front_ac's high-range span (``dblinear_span_hi_db``) at every corner.
   * - 35, A stale block page
     - doc/blocks.rst said range_hi reached no block and listed old headroom
       figures.
     - minor
     - The page's range and headroom parts were rewritten from this round's
       runs.
     - The headroom table names its run.
   * - 36, Three stimuli
     - The aggressors' phase was written in three places, so a change to one
       left the model predicting another stimulus.
     - minor
     - One definition (``sabagc/stimulus.py``, LANE) serves the lane deck,
       the superposition, the detector's drive, the swing run and the peak
       distortion. The detector's drive used to play the aggressors 40 bits
       off the lane's.
     - ``tests/test_stimulus.py`` (each use against the lane deck's own
       sources) and the agreement row.
   * - 37, Benches that shared runs
     - Benches read each other's runs through a store kept by content, and a
       planted fault's copy read the clean run's.
     - serious
     - The store is gone. Each bench runs what it needs in emptied folders.
       The lane bench's model part measures only what the 60 mVppd training
       reaches, and trains again on the whole table if the logic goes past
       it.
     - CI from a clean clone.
   * - 38, A wall time as a figure
     - ci_time held a wall time from a loaded machine.
     - minor
     - Each bench prints its CPU seconds (``model_cpu_s``,
       ``lane_bench_cpu_s``, ``bench_cpu_s`` and ``deck_cpu_s``), and the
       README gives the clean-clone run's wall time and CPU minutes.
     - The README's CI paragraph.

.. |ci_commit| replace:: c958b58
