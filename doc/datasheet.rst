sabagc datasheet
================

sabagc is one 2 Gb/s NRZ receive lane of a four-lane optical module, on
SKY130 at 1.8 V. It takes the output of a separate TIA die over a short
package trace, at any swing from 60 to 800 mVppd, regulates it to 300 mVppd
at a half-rate slicer pair and delivers 16-bit words at 125 MHz.

The centre of the lane is a dB-linear AGC amplifier. Two pseudo-folded
Gilbert cells in cascade take their tail currents from a three-transistor
negative exponential generator (NEG), whose triode and saturation regions
form a dual Taylor-series approximation of e^-x. We close its loop
digitally. A peak detector on the second post-amplifier's output feeds a
clocked comparator (pd_high), the logic integrates that bit, and an 8-bit
current DAC (idac) sets the NEG's control voltage. Two CML post-amplifiers
(pa1, pa2) with RC degeneration and a DC offset loop (DCOC) follow the VGA.

Two StrongARM slicers with 6-bit offset trim sample alternate bits on
complementary 1 GHz clocks, and a transistor demux takes their streams to
8 bits at 250 MHz. The logic widens the bytes to 16-bit words at 125 MHz. It
also holds the bring-up sequencer, the slicer offset calibration, the AGC
loop, a PRBS7 checker and the registers.

Every analog block is a hand-written SPICE subcircuit on the PDK's devices.
The VGA with its NEG is drawn and extracted, and every other block is a
schematic with estimated wire loads. The logic is synthesisable
SystemVerilog on one clock, clk250.

::

    line, 60..800 mVppd ─► 10 nF ─► package trace (4 dB at 1 GHz, FEXT -42 dB x 2) ─► pads
      term (2 x 50 ohm, ESD, vcm from vcmref)
        ─► vga (NEG, level shifter, 2 Gilbert cells) ─► pa1 ─► pa2 ─┬─► slicer A (CLK) ─► retiming latch ─┐
             ▲ vctrl                         ▲ dcoc ◄─────────────────┤   slicer B (CLKB) ─────────────────┤
           idac ◄── agc_code[7:0]              pkdet ─► pdcomp ─► pd_high                                  ▼
    CLK/CLKB 1 GHz ─► clkbuf ─► slicers, divider (clk500, clk250) ─────────────────────────────► demux ─► data[7:0], clk250
                                                                                                           │
    logic (clk250): sequencer, offset_cal, agc_loop ─► agc_code, trim_a, trim_b, pa_mute                   │
                    gearbox ─► 16-bit words at 125 MHz, prbs7_check, regs  ◄───────────────────────────────┘


Pins
----

Analog top
~~~~~~~~~~

The analog top is the subcircuit ``lane`` in ``spice/top/lane.spice``. Its
pins are listed in subcircuit order. Bus pins are single nets in the netlist
(``c0`` to ``c7`` and so on), bit 0 first.

.. list-table::
   :header-rows: 1
   :widths: 16 6 6 16 56

   * - Pin
     - Dir
     - Width
     - Domain
     - Description
   * - inp, inn
     - in
     - 2
     - 2 Gb/s NRZ
     - Line input pads, AC coupled off the IP. 100 ohm differential
       termination to vcm (1.2 V from vcmref), ESD and about 200 fF a side
       (design values)
   * - clkp, clkn
     - in
     - 2
     - 1 GHz
     - Complementary sampling phases CLK and CLKB, 0 to vdd. Slicer A samples
       on CLK and slicer B on CLKB. The divider makes clk500 and clk250 from
       CLK
   * - rst_n
     - in
     - 1
     - asynchronous
     - Power-up reset, active low. Resets the divider (clk250 stops), holds
       d0 to d7 low and precharges the DCOC filter. Shared with the logic
   * - c0 ... c7
     - in
     - 8
     - static, clk250
     - idac code (agc_code), c7 the MSB. Code 0 is the highest gain
   * - ta0 ... ta5
     - in
     - 6
     - static, clk250
     - Slicer A offset trim (trim_a), ta5 the MSB. Code 32 is mid-range, a
       higher code raises the threshold
   * - tb0 ... tb5
     - in
     - 6
     - static, clk250
     - Slicer B offset trim (trim_b), as for slicer A
   * - pa_mute
     - in
     - 1
     - static, clk250
     - Steers pa2's tail into a balanced pair, ties pa2's outputs together
       and holds the DCOC, for the offset calibration
   * - d0 ... d7
     - out
     - 8
     - clk250
     - Demux bits, d0 the oldest, even bits from slicer A. They change after
       clk250 falls
   * - clk250
     - out
     - 1
     - 250 MHz
     - Byte clock for the logic, CLK divided by 4
   * - pd_high
     - out
     - 1
     - clk250
     - Peak comparator decision, 1 while S is above the flip point. Decided
       on clk250 rising, changes after clk250 falls
   * - vdd, vss
     - supply
     - 2
     -
     - 1.8 V and ground

Logic
~~~~~

The logic's top is ``sabagc_logic`` in ``rtl/sabagc_logic.sv``. Every port is
in the clk250 domain and is sampled or launched on its rising edge, except
rst_n.

.. list-table::
   :header-rows: 1
   :widths: 18 6 6 70

   * - Port
     - Dir
     - Width
     - Description
   * - clk250
     - in
     - 1
     - 250 MHz from the demux
   * - rst_n
     - in
     - 1
     - Lane power-up reset. Asserted asynchronously, released through a
       two-flop synchroniser, and the release starts the sequencer
   * - data[7:0]
     - in
     - 8
     - Demux bits, data[0] the oldest, even bits from slicer A
   * - pd_high
     - in
     - 1
     - Peak comparator decision
   * - agc_code[7:0]
     - out
     - 8
     - idac code, 0 the highest gain. AGC_START (128) from reset until
       training
   * - trim_a[5:0], trim_b[5:0]
     - out
     - 6 + 6
     - Slicer trims, 32 from reset until calibration
   * - pa_mute
     - out
     - 1
     - High during the offset calibration only
   * - word[15:0]
     - out
     - 16
     - Received word, word[0] the oldest bit, older byte in word[7:0]
   * - word_valid
     - out
     - 1
     - High for one cycle with each new word, every second cycle (125 MHz)
   * - reg_write
     - in
     - 1
     - Register write strobe, one cycle
   * - reg_addr[4:0]
     - in
     - 5
     - Register address
   * - reg_wdata[15:0]
     - in
     - 16
     - Write data
   * - reg_rdata[15:0]
     - out
     - 16
     - Read data, registered, valid two cycles after reg_addr
   * - ready
     - out
     - 1
     - Lane trained and tracking (sequencer in READY)
   * - cal_fail
     - out
     - 1
     - A slicer's trim search found no crossing
   * - cal_timeout
     - out
     - 1
     - Calibration did not finish within CAL_LIMIT
   * - agc_settled
     - out
     - 1
     - AGC loop settled (live)
   * - agc_timeout
     - out
     - 1
     - Training did not settle within AGC_LIMIT
   * - prbs_lock
     - out
     - 1
     - PRBS7 checker locked

The lane's ``c0`` to ``c7`` take agc_code[0] to agc_code[7], ``ta0`` to
``ta5`` and ``tb0`` to ``tb5`` take trim_a and trim_b bit for bit, and
``d0`` to ``d7`` drive data[0] to data[7]. pa_mute, clk250, pd_high and
rst_n connect by name.


Registers
---------

Every register is 16 bits on a synchronous bus in the clk250 domain. The
bus is registered on entry, so a write takes effect at the second clk250
edge after reg_write is presented, and read data follows reg_addr by two
cycles. The registers are reset with the rest of the logic, so a write
lands during the bias wait at the earliest.
Unlisted addresses read 0 and ignore writes, and unlisted bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 16 6 10 44 16

   * - Address
     - Name
     - Access
     - Bits
     - Field
     - Reset
   * - 0x00
     - CONTROL
     - RW
     - [0]
     - restart, self-clearing, reads 0
     - 0
   * -
     -
     - RW
     - [1]
     - counter clear (ERRORS, BITS), self-clearing, reads 0
     - 0
   * -
     -
     - RW
     - [2]
     - agc_code override enable
     - 0
   * -
     -
     - RW
     - [3]
     - trim override enable (calibration skipped)
     - 0
   * - 0x01
     - CODE_OVERRIDE
     - RW
     - [7:0]
     - agc_code while overridden
     - 128 (0x0080)
   * - 0x02
     - TRIM_OVERRIDE
     - RW
     - [5:0]
     - trim_a while overridden
     - 32
   * -
     -
     - RW
     - [13:8]
     - trim_b while overridden
     - 32 (0x2020)
   * - 0x03
     - BIAS_WAIT
     - RW
     - [15:0]
     - bias wait in words
     - 4096 (0x1000)
   * - 0x04
     - AGC_START
     - RW
     - [7:0]
     - start code of training
     - 128 (0x0080)
   * - 0x05
     - AGC_PERIOD
     - RW
     - [7:0]
     - coarse update period in words
     - 32
   * -
     -
     - RW
     - [15:8]
     - fine update period in words
     - 80 (0x5020)
   * - 0x06
     - AGC_STEP
     - RW
     - [7:0]
     - coarse step in 1/16 code
     - 128 (8 codes)
   * -
     -
     - RW
     - [15:8]
     - fine step in 1/16 code
     - 16 (1 code) (0x1080)
   * - 0x07
     - AGC_SETTLE
     - RW
     - [7:0]
     - blanking after an update, in words
     - 16
   * -
     -
     - RW
     - [11:8]
     - settling window, in fine updates
     - 4
   * -
     -
     - RW
     - [15:12]
     - equal fine decisions in a row that restart the coarse step
     - 12 (0xC410)
   * - 0x08
     - CAL_LIMIT
     - RW
     - [15:0]
     - calibration time-out in words
     - 2048 (0x0800)
   * - 0x09
     - AGC_LIMIT
     - RW
     - [15:0]
     - training time-out in words
     - 8192 (0x2000)
   * - 0x10
     - STATUS
     - R
     - [13:0]
     - status bits, table below
     - 0x0000
   * - 0x11
     - AGC_CODE
     - R
     - [7:0]
     - agc_code as driven, override included
     - 128 (0x0080)
   * - 0x12
     - CAL_TRIMS
     - R
     - [5:0], [13:8]
     - trim A and trim B found by the calibration (not the override)
     - 32, 32 (0x2020)
   * - 0x13
     - SETTLE_WORDS
     - R
     - [15:0]
     - words of training until agc_settled
     - 0
   * - 0x14
     - ERRORS
     - R
     - [15:0]
     - PRBS7 errors while locked, saturating
     - 0
   * - 0x15
     - BITS_LOW
     - R
     - [15:0]
     - bits checked while locked, [15:0]
     - 0
   * - 0x16
     - BITS_HIGH
     - R
     - [15:0]
     - bits checked while locked, [31:16]
     - 0

The reset column gives each field's reset value and, in parentheses, the
whole register's value where it holds more than one field. The bit counter
is live, so read BITS_HIGH, BITS_LOW and BITS_HIGH again, and repeat if the
high half changed.

.. list-table:: STATUS (0x10)
   :header-rows: 1
   :widths: 10 30 60

   * - Bit
     - Name
     - Meaning
   * - 0
     - ready
     - lane trained and tracking
   * - 1
     - cal_fail
     - a trim search found no crossing
   * - 2
     - cal_timeout
     - calibration ran past CAL_LIMIT
   * - 3
     - agc_settled
     - AGC loop settled (live)
   * - 4
     - agc_timeout
     - training ran past AGC_LIMIT
   * - 5
     - prbs_lock
     - PRBS7 checker locked
   * - 6
     - bias_done
     - bias wait over
   * - 7
     - calibration finished
     - the trim search has ended, with or without a failure
   * - 8
     - slicer A failed
     - no crossing for slicer A
   * - 9
     - slicer B failed
     - no crossing for slicer B
   * - 10
     - fine step in use
     - the AGC loop is on its fine step
   * - 13:11
     - step
     - 0 BIAS, 1 CAL, 2 TRAIN, 3 READY, 4 FAULT
   * - 15:14
     -
     - read 0


Operating conditions
--------------------

A swing is differential peak-to-peak into a matched 100 ohm load. S is the
regulated swing at the slicer input, the largest minus the smallest value
over the pattern.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply vdd
     - 1.8 V +-5 % (1.71 to 1.89 V), single supply
   * - Temperature
     - -20 to 105 C
   * - Data
     - 2 Gb/s NRZ (UI 500 ps), PRBS7 on the victim in the benches
   * - Input swing
     - 60 to 800 mVppd at the line, AC coupled through 10 nF a side
   * - Line common mode
     - 0.9 to 1.6 V ahead of the coupling capacitors (both ends run in the
       startup bench). The pads settle to vcm (1.2 V)
   * - Regulated swing S
     - 300 mVppd, held to 270 to 330 mVppd by the project's own rows
   * - Clock
     - CLK and CLKB, complementary 1 GHz phases, 0 to vdd. The benches drive
       them through 50 ohm with 50 ps edges. There is no CDR in the lane
   * - Channel
     - Package trace modelled as a coupled RLGC ladder of three differential
       lines with the victim in the middle, 4 dB loss at 1 GHz and -42 dB
       far-end crosstalk from each neighbour at 1 GHz
   * - Aggressors
     - Both neighbours at 800 mVppd (PRBS9 and PRBS11), edges half a UI
       from the victim's so that their crosstalk peaks at the victim's
       sampling instant
   * - Bench sources and loads
     - Lines 50 ohm a side with 80 ps edges. rst_n, codes and trims through
       1 kohm. 10 fF on every lane output

The locked corners, from ``signoff/lane.limits.toml`` and
``signoff/vga.limits.toml``:

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 20 30

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives (res, cap)
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.71 V
     - 105 C
     - high
   * - ss_cold
     - ss
     - 1.71 V
     - -20 C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -20 C
     - low

The channel is the project's own model, and no compliance with a standard is
claimed.


Electrical characteristics
--------------------------

Every figure in this section comes from the clean-clone CI run of commit
f122c3f (``.ci/run``, which runs ``signoff run`` on ``signoff/lane.toml`` and
``signoff/vga.toml``), called the CI run below. The source column says what
made each figure:

extracted VGA
   Transistor simulation in ngspice. The VGA with its NEG is the netlist
   extracted from its layout (capacitance only), and every other block is a
   schematic with junction areas and estimated wire loads.

schematic
   Transistor simulation of a deck that holds no VGA (slicer_offset,
   pa_mute, startup), so every block in it is a schematic with estimated
   wire loads.

model
   The Python model of the lane, whose parameters come from transistor runs
   (extracted VGA) at the same corner.

RTL
   The logic in Icarus under cocotb, closed around the typical plant.

extracted layout
   The configuration ``signoff/vga.toml``, in which the extracted VGA runs
   with the idac, pa1 and the DCOC around it as schematics.

The transistor lane runs 180 bits of PRBS7 at each corner. That shows the
data path working at each corner with the specified stimulus. It proves no
low error rate, and no BER is claimed.

.. list-table:: Lane, CI run, signoff/lane.toml, at the four locked corners
   :header-rows: 1
   :widths: 12 24 9 7 7 7 7 15 8

   * - Row
     - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench, source
     - Status
   * - prbs_tt
     - PRBS7 errors at 60 mVppd with both aggressors, tt
     - 0 at most
     - 0
     -
     -
     -
     - lane, extracted VGA
     - met
   * - prbs_tt_bits
     - PRBS7 bits compared, tt
     - 127 at least
     - 180
     -
     -
     -
     - lane, extracted VGA
     - met
   * - prbs
     - PRBS7 errors at 60 mVppd with both aggressors
     - 0 at most
     - 0
     - 0
     - 0
     - 0
     - lane, extracted VGA
     - met
   * - prbs_bits
     - PRBS7 bits compared
     - 127 at least
     - 180
     - 180
     - 180
     - 180
     - lane, extracted VGA
     - met
   * - regulated_swing_low, regulated_swing_high
     - S at the code that the logic found on the model (mVppd)
     - 270 to 330
     - 303
     - 307
     - 296
     - 298
     - lane, extracted VGA
     - met
   * - dblinear
     - Gain within +-1.5 dB of a line over this span of code (dB)
     - 26 at least
     - 44.5
     - 40.4
     - 44.6
     - 44.9
     - front_ac, extracted VGA
     - met
   * - dblinear_36
     - The same span, stretch row (dB)
     - 36 at least
     - 44.5
     - 40.4
     - 44.6
     - 44.9
     - front_ac, extracted VGA
     - met (stretch)
   * - bandwidth
     - VGA and post-amplifiers, least -3 dB bandwidth over the codes (GHz)
     - 1.2 at least
     - 1.53
     - 1.24
     - 1.29
     - 1.97
     - front_ac, extracted VGA
     - met
   * - window_margin
     - Least distance of the codes for 60 and 800 mVppd from the ends of the
       +-1.5 dB window (dB)
     - 3 at least
     - 4.1
     - 3.6
     - 4.5
     - 4.6
     - model, from transistor gain runs
     - met
   * - neg_fit_span
     - dB-linear span that the refit NEG coefficients predict (dB)
     - printed
     - 29.9
     - 28.1
     - 30.3
     - 32.0
     - model
     - printed
   * - eye
     - Worst-case eye at 60 mVppd with crosstalk, peak distortion (% of S)
     - 25 at least
     - **21.3**
     - **16.5**
     - **19.1**
     - **17.9**
     - model
     - **missed**
   * - agreement
     - Model against transistor eye height at the slicer input (%)
     - 20 at most
     - 1.7
     - 2.3
     - 2.4
     - 0.2
     - lane, model against extracted VGA
     - met
   * - training
     - Training, worst of 60 to 800 mVppd (word clocks)
     - 4096 at most
     - 706
     - 930
     - 994
     - 994
     - model with the RTL
     - met
   * - below_range_timeout
     - Training at half the least swing that code 0 regulates ends in
       agc_timeout (that swing in mVppd)
     - flag set
     - set (15.5)
     - set (14.6)
     - set (13.8)
     - set (15.5)
     - model with the RTL
     - met
   * - capture_setup
     - Least time from a slicer-stream transition to the clk500 edge that
       captures it (ps)
     - 150 at least
     - 399
     - 375
     - 368
     - 415
     - lane, extracted VGA
     - met
   * - capture_hold
     - Least time from a clk500 edge to the next stream transition (ps)
     - 150 at least
     - 360
     - 304
     - 302
     - 394
     - lane, extracted VGA
     - met
   * - data_launch_early
     - Earliest change of data[7:0] and pd_high after clk250 rises (ns)
     - 1.0 at least
     - 2.02
     - 2.03
     - 1.99
     - 2.01
     - lane, extracted VGA
     - met
   * - data_launch_late
     - Latest change of data[7:0] and pd_high after clk250 rises (ns)
     - 3.0 at most
     - 2.13
     - 2.20
     - 2.14
     - 2.10
     - lane, extracted VGA
     - met
   * - energy
     - Energy per bit, every supply of the transistor lane (pJ/bit)
     - 28 at most, tt
     - 6.7
     - (6.0)
     - (4.7)
     - (8.0)
     - lane, extracted VGA
     - met
   * - startup_time
     - Bias start-up, vbn within 1 % of its final value from vdd at 90 %
       (us)
     - 32.8 at most
     - 0.161
     - 0.158
     - 0.344
     - 0.148
     - startup, schematic
     - met
   * - cm_settling
     - Pad common mode within 10 mV of its final value from vdd at 90 %,
       worst of line common modes 0.9 and 1.6 V (us)
     - 32.8 at most
     - 12.5
     - 15.4
     - 16.3
     - 10.0
     - startup, schematic
     - met
   * - typical_plant
     - Figures of the fresh plant at tt beyond their tolerance from the kept
       typical plant
     - 0 at most
     - 0
     -
     -
     -
     - model
     - met
   * - logic_failures
     - Failed cases of the self-checking logic bench (18 cases)
     - 0 at most
     - 0
     -
     -
     -
     - logic, RTL
     - met
   * - reset_unknowns
     - Output bits ever X or Z after reset
     - 0 at most
     - 0
     -
     -
     -
     - logic, RTL
     - met

The energy row holds at tt alone, and the figures in parentheses are printed
by the same bench at the other corners. The logic is not in the transistor
lane, so its power is not in these figures. The logic rows run no circuit
and appear under tt only.

The worst-case eye misses its 25 % at every corner. The model's
peak-distortion eye at 60 mVppd with both aggressors at 800 mVppd is 16.5 to
21.3 % of S, limited by the neighbours' far-end crosstalk at the specified
channel together with the offset (O) and noise (N) allowances. Three attempts
to close it are recorded in the design notes (``doc/design_notes.rst``,
section "Worst-case eye"), and the row stands as out of reach for this
channel and front end. The transistor lane with the VGA extracted still
carries its 180 bits with no error at every corner, and its eye height agrees
with the model's within 2.4 %.

.. list-table:: Mismatch, CI run, signoff/lane.toml, 20 fixed-seed samples at tt
   :header-rows: 1
   :widths: 14 34 12 14 12 14

   * - Row
     - Figure
     - Limit
     - Worst (sample)
     - Range
     - Bench, source
   * - offset_trimmed
     - Slicer offset after trim (mV)
     - 10 at most
     - 1.62 (7)
     - 0.45 to 1.62
     - slicer_offset, schematic
   * - offset_untrimmed
     - Slicer offset before trim (mV)
     - printed
     - 21.9 (11)
     - 3.92 to 21.9
     - slicer_offset, schematic
   * - mute_pair_offset
     - pa2's output offset with mute asserted and equal inputs (mV)
     - 2 at most
     - 0.86 (1)
     - 0.007 to 0.86
     - pa_mute, schematic
   * - front_offset
     - \|Offset\| at the slicer input with the DCOC settled, worst of codes 0,
       255 and the lane's code (mV)
     - 10 at most
     - 7.83 (17)
     - 0.68 to 7.83
     - front_offset, extracted VGA
   * - dcoc_range
     - Further VGA offset current that the DCOC takes before the slicer
       offset reaches 20 mV, least of the three codes (uA)
     - 60 at least
     - 87 (17)
     - 87 to 214
     - front_offset, extracted VGA
   * - swing_spread
     - Spread of the swing at which pd_high flips for a steady input at
       pa2's output (sigma/mean)
     - 0.0167 at most
     - 0.0136
     - one figure
     - front_offset, extracted VGA

.. list-table:: Drawn VGA, CI run, signoff/vga.toml
   :header-rows: 1
   :widths: 30 30 20 20

   * - Check or row
     - Figure
     - Limit
     - Source
   * - vga_dblinear, span of the gain within +-1.5 dB of a line against the
       idac's code (dB)
     - 44.5 (tt), 40.4 (ss_hot), 44.6 (ss_cold), 44.8 (ff_cold)
     - 26 at least, met
     - vga_ac, extracted layout
   * - DRC, the PDK's KLayout deck and Magic's full rules
     - no violation
     - none
     - layout. Antenna rules are not run
   * - LVS against ``spice/vga.spice`` (Netgen)
     - 23 devices and 8 ports match
     - match
     - Magic's extraction
   * - Size
     - 42.37 x 22.35 um, 942.7 um2
     -
     - layout
   * - Extracted wiring capacitance
     - 154.1 fF, no resistors
     -
     - Magic's extraction
   * - Planted slip, the second cell's inputs crossed
     - caught by LVS
     - caught
     - layout

The VGA's configuration ends in SIGNOFF PASS.

.. list-table:: Figures printed by the CI run, no limit
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench, source
   * - AGC code (trims A, B) that the logic found at 60 mVppd
     - 56 (34, 34)
     - 68 (34, 34)
     - 52 (34, 34)
     - 52 (33, 34)
     - lane, model with the RTL
   * - Codes for 60 and 800 mVppd
     - 56, 158
     - 68, 166
     - 52, 124
     - 52, 170
     - model with the RTL
   * - Eye height at the slicer input (mV)
     - 157.6
     - 141.5
     - 141.5
     - 158.0
     - lane, extracted VGA
   * - Model's eye height for the same stimulus (mV)
     - 160.3
     - 144.8
     - 144.9
     - 157.7
     - lane, model
   * - V, I, X, O, N of the worst-case eye (mV)
     - 209, 24, 85, 20, 12
     - 211, 47, 75, 20, 14
     - 206, 39, 75, 20, 11
     - 199, 16, 96, 20, 11
     - model
   * - Eye width with an assumed 2 ps rms random jitter (ps)
     - 232
     - 211
     - 225
     - 225
     - model
   * - Noise at the slicer input (mV rms)
     - 1.65
     - 2.01
     - 1.51
     - 1.57
     - model (.noise, extracted VGA)
   * - Detector flip point with the lane's stimulus (mVppd)
     - 304
     - 308
     - 294
     - 299
     - model bench, extracted VGA
   * - DCOC closed-loop lower corner, highest over the codes (kHz)
     - 104
     - 98
     - 84
     - 120
     - front_ac, extracted VGA

V is the victim's swing after equalisation, I the residual ISI, X the
crosstalk, O twice the front_offset limit and N seven sigma of noise, so the
eye is (V - I - X - O - N) / (V + I + X) of S. The architecture asks for a
DCOC lower corner of 200 kHz or less.


Routed logic
~~~~~~~~~~~~

The logic goes through the kit's stock OpenROAD flow on sky130hd
(``flow/run.sh``, the flow bench in ``signoff/lane.toml``). It is timed at
clk250's 4.0 ns with a 5 % derate, early and late, at the kit's ss 1.60 V
100 C and ff 1.95 V -40 C Liberty, which bracket the lane's supply, after the
flow's final extraction. data[7:0] and pd_high carry input delays of 1.0 to
3.0 ns after clk250 rises, the bounds that the data_launch rows hold, which
leave about 1 ns on either side of the 1.99 to 2.20 ns that the lane
measures. The register bus and every output are budgeted at 20 % of the
period. Figures are the flow's own reports, read by the flow bench.

.. list-table:: Routed logic, flow bench
   :header-rows: 1
   :widths: 26 30 14 14 16

   * - Row
     - Description
     - Limit
     - Figure
     - Status
   * - setup_slack_slow
     - Setup slack, ss 1.60 V 100 C (ns)
     - 0 at least
     - 0.14
     - met
   * - hold_slack_slow
     - Hold slack, ss 1.60 V 100 C (ns)
     - 0 at least
     - 0.30
     - met
   * - setup_slack_fast
     - Setup slack, ff 1.95 V -40 C (ns)
     - 0 at least
     - 0.93
     - met
   * - hold_slack_fast
     - Hold slack, ff 1.95 V -40 C (ns)
     - 0 at least
     - 0.10
     - met
   * - route_violations
     - Detailed-route DRC and antenna violations
     - 0 at most
     - 0
     - met
   * - logic_power
     - Power at tt 1.80 V 25 C, the flow's default switching activity (mW)
     - printed
     - 15.2
     - estimate
   * - energy_with_logic_pj_per_bit
     - The lane's energy at tt plus the logic's power over 2 Gb/s (pJ/bit)
     - 28 at most
     - 14.3
     - met

At the typical corner the setup slack is 0.87 ns. The logic is not in the
transistor lane, so its power is added to the lane's energy only in the goal
above.

Crossed corners
---------------

``make crossings`` runs each bench once, outside CI, at the crossings that
the specification's ranges allow beyond the locked corners, with the VGA
extracted and no mismatch samples (``doc/crossings.rst``). The lane carries
180 bits of PRBS7 with no errors at ff_hot and ff_high_rc. At ss transistors
with low passives (ss_low_rc) the front end's gain at code 0 falls to
11.5 dB, against 18.0 to 18.7 dB at the locked corners (front_ac, extracted
VGA). There 60 mVppd gives S = 254 mVppd at code 0 (Design notes, Crossed
corners), below the regulation point, so the AGC rails, the logic never
reaches ready and the lane run ends without a figure. The VGA's A tail at
code 0 comes from a PMOS at full gate drive, not from the constant-gm bias,
so the cells' gain follows their load resistors (Design notes, Crossed
corners). At ff_high_rc the dB-linear span of 32.1 dB meets the 26 dB row
but misses the 36 dB stretch.

.. list-table:: make crossings, nominal devices, VGA extracted where the bench holds it
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - Process, vdd, temperature, passives
     - ff, 1.71 V, 105 C, typical
     - ss, 1.71 V, 105 C, low
     - ff, 1.89 V, -20 C, high
   * - Gain at code 0 (dB), front_ac
     - 14.97
     - **11.46**
     - 24.24
   * - dB-linear span within +-1.5 dB (dB), front_ac
     - 40.61
     - 37.75
     - 32.13 (stretch missed)
   * - Least -3 dB bandwidth (GHz), front_ac
     - 1.523
     - 1.655
     - 1.446
   * - PRBS7 errors in bits compared, lane
     - 0 in 180
     - **no ready, no figure**
     - 0 in 180
   * - S at the logic's code (mVppd), lane
     - 296.6
     - 
     - 307.7
   * - Pad common mode settled (us), startup
     - 12.97
     - 14.42
     - 11.17


Changes from the published design
---------------------------------

The published design is "A Wideband Inductorless dB-Linear Automatic Gain
Control Amplifier Using a Single-Branch Negative Exponential Generator for
Wireline Applications" (IEEE Transactions on Circuits and Systems I, 2018).
Its NEG (Section III) and pseudo-folded Gilbert cell (Section IV-A) are kept,
with two cells in cascade as there. The target swing of 300 mVpp after the
post-amplifiers (Section V) is kept too. The paper gives no device sizes, so
where the table says "not given" the change is a sizing of our own.

.. list-table::
   :header-rows: 1
   :widths: 14 24 28 34

   * - Change
     - Published
     - Here
     - Reason
   * - Process, supply and rate
     - 65 nm CMOS, 1.2 V, 10 Gb/s (Section V)
     - SKY130, 1.8 V +-5 %, 2 Gb/s NRZ
     - The lane is a receiver of a four-lane optical module on SKY130
   * - Closing the gain loop
     - Peak detector against V_REF, an integrator charging an off-chip
       capacitor to V_ctrl (Sections IV and IV-C)
     - Peak detector and clocked comparator (pd_high), a 12-bit integrator
       in the logic, an 8-bit idac at the NEG's control node
     - No off-chip part for each lane. The code can be read and forced, and a
       time-out flags a swing below the range
   * - V_ctrl source
     - The capacitor's voltage, 0.5 to 1 V over the dB-linear range
       (Section V)
     - Vgs of a replica of M2 over M1 plus I_dac R, with I_dac from vneg over
       a resistor of the same type (0.52 V at code 0, 1.16 V at code 255,
       idac_codes, tt, schematic)
     - A plain I R from the constant-gm current follows 1/(mu R), so the
       NEG's window moved away from the codes at ss_cold and the code pinned
       at 255 (Design review, control voltage over corners)
   * - First Gilbert cell's input pairs
     - Not given, 1.2 V supply
     - Low-threshold NMOS (nfet_01v8_lvt, 16/0.15 um), second cell standard
     - The input common mode is 1.2 V, and LVT pairs leave the tail 0.44 V
       against a vdsat of 0.23 V at code 0 (schematic, tt)
   * - NEG control device M2
     - Not given
     - LVT, W = 1.25 um, L = 0.5 um
     - LVT keeps vctrl inside the idac's compliance at 1.71 V. At W = 4 um
       the +-1.5 dB window started 8 to 13 dB below the gain at code 0 and
       the 60 mVppd codes lay in the knee of the gain curve. At 1.25 um it
       starts 0.8 to 2.2 dB below (Design notes, Drawn VGA)
   * - NEG diode M3
     - Region III narrowed by V_bias and the aspect ratios (Section III)
     - Weak PMOS diode, 1/1 um, vy at 0.28 V for 11 uA (schematic)
     - M2 leaves saturation about where M1 enters it, which keeps the linear
       region III short
   * - Gilbert cell loads
     - Not given
     - 500 ohm poly resistors (3.1 um long), carrying the DCOC's 0.1 mA a
       side as well
     - 1.4 dB more gain, which with the narrow M2 puts the AGC's range inside
       the dB-linear window (Design notes, Drawn VGA)
   * - NEG coefficients
     - Table II, with correction factors fitted to 65 nm I-V curves
       (Section III)
     - Refit by the model at each corner to the simulated Vyx(Vctrl) curve,
       predicting 28.1 to 32.0 dB (model, CI run)
     - The published coefficients belong to other devices. The refit shows
       how far the dual Taylor series holds on SKY130
   * - Post-amplifiers
     - Eight RC-degenerated cells with active feedback, 23 dB up to 10 GHz,
       20 mW (Section IV-B)
     - Two CML stages with RC degeneration (pa1 1.5 mA, pa2 2.5 mA),
       peaking 1.5 dB at 0.4 GHz and rolling off at 1.6 GHz on NMOS-gate load
       capacitors (pa_ac, tt, schematic)
     - The neighbours' far-end crosstalk rises faster than the channel loss,
       and 4 dB of boost at 1 GHz amplified it more than it removed ISI.
       NMOS gates in inversion hold the bandwidth spread over the corners to
       1.6 to 1 (Design notes, Worst-case eye)
   * - Bandwidth
     - About 7 GHz, constant over the gain (Section V)
     - 1.24 GHz least, at ss_hot (front_ac, extracted VGA, CI run)
     - The specification asks for 1.2 GHz at every code. Beyond that,
       bandwidth trades crosstalk against ISI, because the far-end crosstalk
       rises 20 to 30 dB a decade against the victim (Design notes,
       Worst-case eye)
   * - DC offset loop
     - Low-pass filter and Gm, lower cut-off below 150 kHz (Section IV-B)
     - Low-pass filter, a preamplifier of gain 13 and a Gm into the VGA
       loads, lower corner 84 to 120 kHz (front_ac, extracted VGA, CI run).
       Held while pa_mute is set, precharged while rst_n is low
     - A loop gain near 21 (dcoc_loop, tt, schematic) leaves little offset
       at pa2 for the front_offset row. The hold keeps the loop out of the slicer calibration
   * - Offset calibration
     - No slicers
     - pa2 mutes into a degenerated balanced pair with an equaliser, and the
       logic searches each slicer's 6-bit trim
     - The StrongARM slicers spread 11.2 mV sigma (slicer_trim, tt,
       schematic) against a 10 mV row
   * - Peak detector and reference
     - Source-coupled pair and low-pass filter against V_REF (Section IV-C)
     - Full-wave source-coupled detector with a replica, a gain stage of
       about 9.5, a threshold current from a supply divider, the replica at
       1.25 times the detector's current density. Flip set for the lane's own
       stimulus
     - The comparator's kickback was rectified in the detector. A threshold
       that followed the bias current spread S by 10.4 % sigma. The replica's
       density set the hot corner's flip, and PRBS7 with crosstalk reaches its
       peaks rarely (Design notes, Peak detector and Regulated swing over the
       corners)
   * - Output
     - CML driver into 50 ohm (Section IV)
     - Half-rate slicers, transistor demux to 8 bits at 250 MHz, 16-bit words
       in the logic
     - The lane delivers words to the module, not a waveform


Comparison with published AGC amplifiers
----------------------------------------

The published columns are typed in from Table III of the published design,
which also tabulates two earlier 10 Gb/s AGC amplifiers under the labels
JSSC'16 and ISSCC'06. The last column is the VGA of "Analog/Digital Circuit
Design in SiGe for Space Applications" (University of Arkansas), Sections II
and III, which gives fewer comparable figures. Our figures come from the CI
run unless the cell says otherwise.

Note that our dB-linear range is taken at +-1.5 dB, the published ones at
+-1 dB. Our energy covers the whole transistor lane (termination, VGA,
post-amplifiers, loops, slicers, clocking and demux), the published one the
AGC amplifier without its driver. Our area is the drawn VGA with its NEG
alone, the published one the whole AGC amplifier.

.. list-table::
   :header-rows: 1
   :widths: 16 26 16 14 14 14

   * - Figure
     - sabagc
     - Published design (Table III)
     - JSSC'16, as tabulated in Table III
     - ISSCC'06, as tabulated in Table III
     - SiGe VGA (Sections II, III)
   * - Technology
     - SKY130 CMOS
     - 65 nm CMOS
     - CMOS
     - CMOS
     - SiGe BiCMOS
   * - Supply
     - 1.8 V +-5 %
     - 1.2 V (Section V)
     - not tabulated
     - not tabulated
     - not given
   * - Data rate (Gb/s)
     - 2
     - 10
     - 10
     - 10
     - sensor VGA, no data rate
   * - Inductors
     - none
     - no
     - no
     - yes
     - not given
   * - Exponential generator
     - negative (e^-x), dual Taylor series, 3 MOSFETs
     - negative (e^-x), dual Taylor series, 3 MOSFETs
     - positive (e^x), rational approximation, 84 MOSFETs
     - positive (e^x), parasitic BJT, 3 MOSFETs, 2 BJTs, 2 resistors
     - none, gain linear in I_CTRL (Section II, equation 1)
   * - Gain range
     - 18.0 to 18.7 dB at code 0 (front_ac, extracted VGA, Design notes,
       Crossed corners)
     - 57 dB (-26 to 31)
     - 40 dB (-15 to 25)
     - 58 dB (-37 to 21)
     - 1 to 50 V/V
   * - dB-linear range / tolerance
     - 40.4 to 44.9 dB / +-1.5 dB (front_ac, extracted VGA). VGA alone 40.4
       to 44.8 dB (vga_ac, extracted layout)
     - 40 dB / +-1 dB
     - 40 dB / +-1 dB
     - 45 dB / +-1 dB
     - not dB-linear
   * - Bandwidth
     - 1.24 to 1.97 GHz least over the codes, lower corner 84 to 120 kHz
       (front_ac, extracted VGA)
     - 0.0001 to 7.0 GHz
     - 0.0001 to 5.0 GHz
     - N/A
     - above 1 MHz
   * - AGC input range
     - 60 to 800 mVppd (22.5 dB), trained on the model at every corner.
       180 bits at 60 mVppd on transistors, no BER claimed
     - 40 dB at BER below 1e-12
     - 24 dB at BER below 1e-12
     - 35 dB at BER below 1e-12
     -
   * - PRBS
     - PRBS7
     - 2^7 - 1
     - 2^31 - 1
     - 2^7 - 1
     -
   * - Jitter
     - not simulated
     - below 37.1 ps
     - below 44 ps
     - below 25 ps
     -
   * - Power
     - 13.4 mW at tt (6.7 pJ/bit at 2 Gb/s, lane, extracted VGA), and
       15.2 mW for the routed logic (flow estimate)
     - 28 mW
     - 50 mW
     - 54 mW
     - not given
   * - Energy per bit
     - 6.7 pJ/bit at tt (lane, extracted VGA), 14.3 pJ/bit with the logic
     - 2.8 pJ/bit
     - 5.0 pJ/bit
     - 5.4 pJ/bit
     -
   * - Area
     - 942.7 um2, VGA with NEG (extracted layout, signoff/vga.toml)
     - 0.045 mm2
     - 0.4 mm2
     - 1.32 mm2
     - not given
   * - Temperature
     - -20 to 105 C
     - not tabulated
     - not tabulated
     - not tabulated
     - 43 to 300 K


Plots
-----

.. figure:: plots/eye_tt.png

   Slicer input at 60 mVppd with both aggressors at tt, code 56, two UI
   folded on each sampling delay, the transistor lane with the VGA extracted
   (blue) over the model (orange), from ``make lane``.

.. figure:: plots/margin_tt.png

   Model's worst-case eye against sampling delay at tt, with (eye) and
   without (V - I - X) the O and N allowances, 67.8 mV or 21.3 % of S at the
   best delay, from ``make model``.

.. figure:: plots/training_tt.png

   The RTL trained in Icarus on the model's plant at 60 mVppd and tt,
   agc_code and S against word clocks from rst_n release through the bias
   wait, calibration, training and ready, from ``make lane``.

.. figure:: plots/channel_loss.png

   Channel model's victim loss and far-end crosstalk from both neighbours,
   -4 dB and -42 dB at 1 GHz, an ngspice AC run of the RLGC netlist (no
   transistors) from ``make plots``.

.. figure:: plots/vga_layout.png

   The drawn VGA with its NEG (42.37 x 22.35 um), the layout itself from
   ``make layout-plot``, with the NEG and level shifter between the loads at
   the top, the first Gilbert cell left and the second right, and the tail
   mirrors below.


Integration notes
-----------------

Clocks and reset
~~~~~~~~~~~~~~~~

CLK and CLKB must run before rst_n is released, because clk250 comes from
CLK through the divider and the logic counts on it. The lane has no CDR, so
the module sets the sampling phase of CLK against the data. In the benches
the clock is timed to the model's best sampling delay less the clock
buffer's delay.

rst_n is the lane's power-up reset and comes from outside the logic. While
it is low the divider is held (clk250 stops), the demux outputs are low and
the DCOC precharges its filter. Bias start-up (0.148 to 0.344 us) and the pad
common mode (10.0 to 16.3 us) settle well inside the 32.8 us bias wait that
follows the release, measured from vdd at 90 % (startup, schematic, CI run).

The demux and pdcomp launch data[7:0] and pd_high on the falling edge of
clk250, half a cycle from the logic's capturing edge. They change 1.99 to
2.20 ns after clk250 rises over the locked corners (lane, extracted VGA, CI
run).

Bring-up sequence
~~~~~~~~~~~~~~~~~

The release of rst_n starts the sequencer. A word clock is two clk250
cycles, 8 ns.

.. list-table::
   :header-rows: 1
   :widths: 10 10 44 18 18

   * - Step
     - pa_mute
     - Duration
     - Time-out
     - Flag
   * - BIAS
     - low
     - BIAS_WAIT, 4096 words (32.8 us). The DCOC settles in closed loop at
       the start code while the coupling network charges
     - none
     - bias_done
   * - CAL
     - high
     - 16 words of mute settling, then 13.5 words a trim code from code 0
       up to each slicer's crossing, at most 864 words
     - CAL_LIMIT, 2048 words
     - cal_fail, cal_timeout
   * - TRAIN
     - low
     - Until agc_settled. The worst of 60 to 800 mVppd is 706 to 994 words
       over the locked corners (model with the RTL, CI run)
     - AGC_LIMIT, 8192 words
     - agc_timeout
   * - READY
     - low
     - The loop keeps tracking, the PRBS7 checker runs
     - none
     - ready
   * - FAULT
     - low
     - Code and trims hold until a restart
     - none
     - the failed step's flag

Training starts at AGC_START (128) with steps of 8 codes and switches to 1-code
steps at the first reversal. The loop settles where pd_high is high half the
time. In READY, 12 equal fine decisions in a row bring the coarse step back,
so a swing step settles again without a restart. A swing below the range
pins the code at 0 and ends in agc_timeout. The training plot above shows
the whole sequence at 60 mVppd and tt.

Overrides
~~~~~~~~~

Writing CONTROL sets all four control bits at once, so keep bits 2 and 3 as
wanted in every write. Writing 1 to CONTROL[0] restarts the sequence from
BIAS and clears its flags.

Trims
   Write TRIM_OVERRIDE, then set CONTROL[3]. The trims follow the register
   at once, and the CAL step is skipped when the bias wait ends. For the
   first bring-up the write must land during the bias wait.

AGC code
   Write CODE_OVERRIDE, then set CONTROL[2]. agc_code follows the register,
   but the loop still runs on pd_high against the forced code. Unless that
   code holds S at the flip point, training ends in agc_timeout and the
   sequencer stops in FAULT, where the PRBS7 checker does not run.

Bias wait, start code, loop rates and time-outs
   The sequencer and the loop read these registers live, and AGC_START is
   loaded during BIAS and CAL. Write them during the bias wait, or restart
   after writing them. The blanking time must cover the detector's droop
   after a coarse step (16 words, 128 ns, by default), because a shorter one
   lets pd_high report the old peak.

Status and error counting
~~~~~~~~~~~~~~~~~~~~~~~~~

ready, cal_fail, cal_timeout, agc_settled, agc_timeout and prbs_lock are
ports as well as STATUS bits. STATUS[13:11] gives the sequencer's step,
STATUS[8] and STATUS[9] the failing slicer, and AGC_CODE, CAL_TRIMS and
SETTLE_WORDS what training found.

The PRBS7 checker runs once the lane is ready. It locks after four
error-free words in a row (64 bits), and then counts each line error once.
Lock drops when a 16-word window counted from lock holds 8 errors or more.
ERRORS (16 bits) and the bit counter (32 bits) count only while locked,
saturate, and clear with CONTROL[1]. The error ratio is ERRORS over the bit
count.

Known limits
~~~~~~~~~~~~

- The worst-case eye row misses its 25 % at every locked corner (16.5 to
  21.3 %, model), see Electrical characteristics.
- At ss transistors with low passives, 105 C and 1.71 V, the front end is
  short of gain at code 0 and the lane does not reach ready at 60 mVppd
  (``make crossings``). There the VGA's A tail at code 0 is set by a PMOS at
  full gate drive and not by the bias, so the cells' gain follows their
  load resistors (Design notes, Crossed corners, three recorded attempts).
- At ff transistors with high passives the dB-linear span is 32.1 dB, inside
  the 26 dB row but short of the 36 dB stretch (``make crossings``).
- The regulated swing follows the detector's flip point. For the lane's own
  stimulus the detector's slope is a third or less of its slope for a steady
  input, so an offset in pkdet or pdcomp moves S three to four times as far
  as the swing_spread row suggests (Design notes, Regulated swing over the
  corners).
- Only the VGA with its NEG is drawn. Every other block is a schematic with
  estimated wire loads, and the VGA's DRC does not run the antenna rules.
- 180 bits a corner show that the data path works. They set no bound on the
  error rate.
