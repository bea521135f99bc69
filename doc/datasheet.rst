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
(pa1, pa2) with RC degeneration follow the VGA. A DC offset loop (DCOC)
integrates the offset at pa2's output and steers a correction current into
the VGA loads.

A second, higher gain range serves weak lines at the corners where code 0
falls short, which are those with low poly resistance. range_hi puts a leg
beside each of the VGA's four tails, on a switched copy of the tail's gate
voltage, as wide as the tail in the first cell and 0.6 of it in the second.
Both halves of each Gilbert cell therefore gain the same share and the gain
law keeps its shape. A pfet bleed carries the second cell's leg current to
the VGA's outputs, which keeps their common mode where the low range puts
it, and range_hi also switches most of pa1's degeneration out. The logic
chooses the range during training, and a retrain in service can switch it.

Both post-amplifiers carry a 2-bit shaping trim, which switches capacitance
onto their outputs and across their degeneration. The logic sets the code
once after reset against an RC replica of the load pole (rccal), whose own
comparator reports rc_high. The shaping therefore follows the poly
resistance of the die, which sets the load poles.

Two StrongARM slicers with 6-bit offset trim sample alternate bits on
complementary 1 GHz clocks, and a transistor demux takes their streams to
8 bits at 250 MHz. The logic widens the bytes to 16-bit words at 125 MHz. It
also holds the bring-up sequencer, the slicer offset calibration, the
shaping search, the AGC loop with its gain range and loss-of-signal flag, a
PRBS7 checker and the registers.

Every analog block is a hand-written SPICE subcircuit on the PDK's devices.
The VGA with its NEG is drawn and extracted, and every other block is a
schematic with estimated wire loads. The logic is synthesisable
SystemVerilog on one clock, clk250.

::

    line, 60..800 mVppd ─► 10 nF ─► package trace (4 dB at 1 GHz, FEXT -42 dB x 2) ─► pads
      term (2 x 50 ohm, ESD, vcm from vcmref)
        ─► vga (NEG, level shifter, 2 Gilbert cells) ─► pa1 ─► pa2 ─┬─► slicer A (CLK) ─► retiming latch ─┐
             ▲ vctrl, range_hi               ▲ dcoc ◄─────────────────┤   slicer B (CLKB) ─────────────────┤
           idac ◄── agc_code[7:0]              pkdet ─► pdcomp ─► pd_high                                  ▼
    CLK/CLKB 1 GHz ─► clkbuf ─► slicers, divider (clk500, clk250) ─────────────────────────────► demux ─► data[7:0], clk250
    shape[1:0] ─► sh0, sh1: pa1, pa2 and rccal (RC replica on clk500, clk250) ─► pdcomp ─► rc_high         │
    logic: sequencer, offset_cal, shape_cal, agc_loop ─► agc_code, gain_range, trims, shape, pa_mute       │
           gearbox ─► 16-bit words at 125 MHz, prbs7_check, regs  ◄────────────────────────────────────────┘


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
     - Power-up reset, active low. Resets the divider (clk250 stops) and
       holds d0 to d7 low. The DCOC's precharge switches short its
       integrators while it is low, which leaves zero correction. Shared with
       the logic
   * - c0 ... c7
     - in
     - 8
     - static, clk250
     - idac code (agc_code), c7 the MSB. Code 0 is the highest gain of the
       range in use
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
   * - sh0, sh1
     - in
     - 2
     - static, clk250
     - Shaping code (shape), sh0 the LSB. Switches load capacitance on pa1's
       and pa2's outputs, capacitance across their degeneration and the
       replica's capacitance in rccal. Code 0 is the least capacitance and
       the fastest shaping
   * - range_hi
     - in
     - 1
     - static, clk250
     - Gain range (gain_range). High selects the high range, which switches
       on the VGA's range legs and the bypass of pa1's degeneration. Low is
       the range that the gain law was tuned on
   * - pa_mute
     - in
     - 1
     - static, clk250
     - Steers pa2's tail into a balanced pair, ties pa2's outputs together
       and holds the DCOC (its hold switches open the integrator's inputs),
       for the offset calibration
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
   * - rc_high
     - out
     - 1
     - clk250
     - RC replica's decision, 1 while the replica at the present shaping code
       is slower than its target. Decided by its own pdcomp with pd_high's
       timing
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
       two-flop synchroniser, and the release starts the sequencer and the
       shaping search
   * - data[7:0]
     - in
     - 8
     - Demux bits, data[0] the oldest, even bits from slicer A
   * - pd_high
     - in
     - 1
     - Peak comparator decision
   * - rc_high
     - in
     - 1
     - RC replica's decision at the present shaping code
   * - agc_code[7:0]
     - out
     - 8
     - idac code, 0 the highest gain. AGC_START (128) from reset until
       training
   * - gain_range
     - out
     - 1
     - Gain range, 1 for the high range. 0 from reset and after a restart,
       raised during training, and switched by a retrain in service
   * - trim_a[5:0], trim_b[5:0]
     - out
     - 6 + 6
     - Slicer trims, 32 from reset until calibration
   * - pa_mute
     - out
     - 1
     - High during the offset calibration only
   * - shape[1:0]
     - out
     - 2
     - Shaping code. 0 in reset, 3 at the first edge after the release, then
       the code that the search keeps (SHAPE_OVERRIDE while CONTROL[4] is set)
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
     - Lane trained and tracking (sequencer in READY). Falls during a
       retrain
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
   * - los
     - out
     - 1
     - Loss of signal: agc_code has sat for LOS_WAIT words at an end that
       the other range cannot lift, or at either end during a retrain, or
       training timed out with the code at an end (Retrain and loss of signal)

The lane's ``c0`` to ``c7`` take agc_code[0] to agc_code[7], ``ta0`` to
``ta5`` and ``tb0`` to ``tb5`` take trim_a and trim_b bit for bit, ``sh0``
and ``sh1`` take shape[0] and shape[1], ``range_hi`` takes gain_range, and
``d0`` to ``d7`` drive data[0] to data[7]. pa_mute, clk250, pd_high, rc_high
and rst_n connect by name.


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
     - counter clear (ERRORS, BITS, the retrain count), self-clearing,
       reads 0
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
   * -
     -
     - RW
     - [4]
     - shape override enable
     - 0
   * -
     -
     - RW
     - [5]
     - range override enable
     - 0
   * - 0x01
     - CODE_OVERRIDE
     - RW
     - [7:0]
     - agc_code while the code is overridden
     - 128
   * -
     -
     - RW
     - [8]
     - gain_range while the range is overridden
     - 0 (0x0080)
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
     - coarse update period in words, 4 in use when less is written
     - 32
   * -
     -
     - RW
     - [15:8]
     - fine update period in words, 4 in use when less is written
     - 81 (0x5120)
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
     - blanking after an update, in words. The blanking in use is the
       smaller of this and half the update period, coarse and fine
       separately
     - 16
   * -
     -
     - RW
     - [11:8]
     - settling window, in fine updates, 2 in use when less is written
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
     - training time-out in words. Training, and each retrain, ends in
       agc_timeout after AGC_LIMIT + RANGE_WAIT words, saturating at 65535
     - 8192 (0x2000)
   * - 0x0A
     - SHAPE_OVERRIDE
     - RW
     - [1:0]
     - shape while overridden
     - 0
   * - 0x0B
     - RANGE_WAIT
     - RW
     - [15:0]
     - words that the loop is held after a range change, in training or
       a retrain
     - 1536 (0x0600)
   * - 0x0C
     - LOS_WAIT
     - RW
     - [15:0]
     - words at an end of the code range before a retrain or los
     - 1024 (0x0400)
   * - 0x0D
     - RANGE_MARGIN
     - RW
     - [7:0]
     - codes from code 0 within which training takes the high range
     - 61 (0x003D)
   * - 0x10
     - STATUS
     - R
     - [15:0]
     - status bits, table below
     - 0x0000
   * - 0x11
     - AGC_CODE
     - R
     - [7:0]
     - agc_code as driven, override included
     - 128
   * -
     -
     - R
     - [8]
     - gain_range as driven, override included
     - 0 (0x0080)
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
     - words of the last training or retrain until agc_settled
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
   * - 0x17
     - RC_SHAPE
     - R
     - [1:0]
     - shaping code found by the search (not the override), the code on
       trial while STATUS[14] is low
     - 3 (0x0003)
   * - 0x18
     - SERVICE
     - R
     - [0]
     - los
     - 0
   * -
     -
     - R
     - [1]
     - retrain under way
     - 0
   * -
     -
     - R
     - [15:8]
     - retrains since reset or the last counter clear, saturating at 255
     - 0

The reset column gives each field's reset value. Where a register does not
reset to 0, its last field also gives the whole register's value in
parentheses. The bit counter is live, so read BITS_HIGH,
BITS_LOW and BITS_HIGH again, and repeat if the high half changed.

Every register reads back what was written. Where a value would starve a
decision or outlast the time-out, the logic uses a clamped value in its place
(the Field column), and the table below gives the range in which the
training row holds with every other register at its reset value. The
training row was checked at the reset values, and the clamps and the ranges'
ends in the logic bench (Lane logic, Logic bench).

.. list-table:: Register ranges for training
   :header-rows: 1
   :widths: 30 30 40

   * - Field
     - Range
     - Note
   * - AGC_PERIOD, each period
     - 4 to 255 words
     - below 4 is used as 4
   * - AGC_SETTLE[7:0], blanking
     - 16 words up to half the period
     - must cover the detector's droop after a coarse step. More than
       half the period is used as half
   * - AGC_SETTLE[11:8], settling window
     - 2 to 15 fine updates
     - below 2 is used as 2
   * - AGC_LIMIT
     - 4096 to 65535 - RANGE_WAIT words
     - the sum saturates at 65535, and the word count with it
   * - RANGE_WAIT
     - 1100 words (five DCOC time constants at 90.5 kHz) to 65535 - AGC_LIMIT
     - shorter lets the range's offset step steer the first decisions
   * - RANGE_MARGIN
     - 0 to 255 codes
     - 0 turns the margin off, leaving the rail at code 0
   * - LOS_WAIT
     - 82 to 65535 words
     - a settled code that dithers onto an end sits there for one fine
       period at a time, so a shorter pin time can retrain a good line

The registers that moved in this revision, and why:

* STATUS[6] is bias_done again, as first published. It carried los for a
  while, and a host that read it as bias_done took a lost line for a
  finished bias wait.
* los, a retrain-under-way bit and the retrain count are in SERVICE
  (0x18), a new read-only register, so no published bit changes meaning.
* RANGE_MARGIN (0x0D) is new, for the range margin of training.
* The fine period's reset value is 81 words, up from 80, so that a fine
  decision counts exactly one PRBS7 repeat (127 cycles) with the default
  blanking.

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
     - the bias wait is over (the step is past BIAS)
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
   * - 14
     - shaping search finished
     - RC_SHAPE holds the code that the search kept
   * - 15
     - gain_range
     - the gain range as driven, 1 for the high range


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
     - 300 mVppd at the peak detector's flip point. The project's own rows
       ask for 270 to 330 mVppd at 60 mVppd on transistors and at every
       swing of the input range in the model, and the low end of the second
       is not met yet (Known limits)
   * - Clock
     - CLK and CLKB, complementary 1 GHz phases, 0 to vdd. The benches drive
       them through 50 ohm with 50 ps edges. There is no CDR in the lane
   * - Channel
     - Package trace modelled as a coupled RLGC ladder of three differential
       lines with the victim in the middle, 4 dB loss at 1 GHz and -42 dB
       far-end crosstalk from each neighbour at 1 GHz
   * - Aggressors
     - Both neighbours at 800 mVppd (PRBS9 and PRBS11). In the transistor
       lane their edges sit half a UI from the victim's, so that their
       crosstalk peaks at the victim's sampling instant. The model's
       worst-case eye takes each one at its own worst phase
   * - Bench sources and loads
     - Lines 50 ohm a side with 80 ps edges. rst_n, codes, trims, the
       shaping code and pa_mute through 1 kohm. 10 fF on every lane output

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
0fc6aa2 (``.ci/run`` with an empty HOME, whose ``make test`` runs the unit
tests and ``signoff run`` on ``signoff/lane.toml`` and ``signoff/vga.toml``
side by side), called the CI run below. It ended with rc 0 and 552 unit tests
passed. The lane's configuration ended in SIGNOFF OPEN and the VGA's in
SIGNOFF PASS. 37 of the 38 items of the lane's spec check passed (the stretch
and printed rows are not counted), the goal was met, and 3 of its three
planted faults were caught. The one open item is regulation_low, which is on
the pending list and is not expected to be met yet (Known limits). The source
column says what made each figure:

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

The sign-off table of the run marks the transistor rows "met on the
schematic", because every block but the VGA is a schematic.

The CI run covers the four locked corners and the 20 mismatch samples at tt.
It does not run the crossed corners (Crossed corners below), the block
benches in ``bench/blocks`` other than pa_mute, the shaping probe or the
antenna rules, and the VGA's own configuration simulates no mismatch.

The transistor lane runs 180 bits of PRBS7 at each corner, at the AGC code,
gain range, trims and shaping code that the logic found on the model there,
applied as static inputs. That shows the data path working at each corner
with the specified stimulus. It proves no low error rate. The model's BER
estimate below is not a measurement.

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
     - S at the code and range that the logic found on the model
       (mVppd)
     - 270 to 330
     - 307
     - 305
     - 294
     - 301
     - lane, extracted VGA
     - met,
       met
   * - regulation_low
     - Least S over 40 line swings log-spaced from 60 to 800 mVppd
       (mVppd)
     - 270 at least
     - 243
     - 250
     - 233
     - 243
     - model with the RTL
     - missed, pending
   * - regulation_high
     - Largest S over the same 40 swings (mVppd)
     - 330 at most
     - 307
     - 309
     - 295
     - 310
     - model with the RTL
     - met
   * - dblinear
     - Gain within +-1.5 dB of a line over this span of code, low
       range (dB)
     - 26 at least
     - 44.1
     - 39.6
     - 43.6
     - 43.3
     - front_ac, extracted VGA
     - met
   * - dblinear_36
     - The same span, stretch row (dB)
     - 36 at least
     - 44.1
     - 39.6
     - 43.6
     - 43.3
     - front_ac, extracted VGA
     - met, stretch
   * - bandwidth
     - VGA and post-amplifiers, least -3 dB bandwidth over the codes,
       low range (GHz)
     - 1.2 at least
     - 1.48
     - 1.42
     - 1.48
     - 1.45
     - front_ac, extracted VGA
     - met
   * - bandwidth_high_range
     - The same in the high range (GHz)
     - 1.2 at least
     - 1.29
     - 1.27
     - 1.30
     - 1.26
     - front_ac, extracted VGA
     - met
   * - window_margin
     - Least distance of the codes for 60 and 800 mVppd from the ends of
       the +-1.5 dB window of the range in use (dB)
     - 3 at least
     - 5.86
     - 6.64
     - 6.56
     - 6.76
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
     - Worst-case eye at 60 mVppd with crosstalk, peak distortion
       (% of S)
     - 25 at least
     - 28.4
     - 26.0
     - 28.1
     - 28.9
     - model
     - met
   * - agreement
     - Model against transistor eye height at the slicer input (%)
     - 20 at most
     - 0.562
     - 0.764
     - 0.962
     - 0.233
     - lane, model against extracted VGA
     - met
   * - training
     - Training, worst of 40 line swings log-spaced from 60 to
       800 mVppd (word clocks)
     - 4096 at most
     - 1264
     - 1263
     - 1327
     - 1264
     - model with the RTL
     - met
   * - below_range_timeout
     - Training at half the least swing that code 0 of the high range
       regulates ends in agc_timeout (that swing in mVppd)
     - flag set
     - 1
       (6.54)
     - 1
       (5.59)
     - 1
       (5.18)
     - 1
       (6.68)
     - model with the RTL
     - met
   * - capture_setup
     - Least time from a slicer-stream transition to the clk500 edge that
       captures it (ps)
     - 150 at least
     - 422
     - 412
     - 401
     - 437
     - lane, extracted VGA
     - met
   * - capture_hold
     - Least time from a clk500 edge to the next stream transition (ps)
     - 150 at least
     - 326
     - 267
     - 261
     - 363
     - lane, extracted VGA
     - met
   * - data_launch_early
     - Earliest change of data[7:0], pd_high and rc_high after clk250
       rises (ns)
     - 1.0 at least
     - 2.03
     - 2.04
     - 1.99
     - 2.01
     - lane, extracted VGA
     - met
   * - data_launch_late
     - Latest change of data[7:0], pd_high and rc_high after clk250 rises
       (ns)
     - 3.0 at most
     - 2.14
     - 2.22
     - 2.15
     - 2.10
     - lane, extracted VGA
     - met
   * - energy
     - Energy per bit, every supply of the transistor lane (pJ/bit)
     - 28 at most, tt
     - 7.21
     - (6.42)
     - (5.10)
     - (8.60)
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
   * - headroom
     - Least Vds - Vdsat over every tail and mirror output, at every code
       from 0 to 255 with the range in either state and shaping codes 0
       and 3 (mV)
     - 50 at least
     - 100
     - 53.2
     - 57.0
     - 113
     - headroom, extracted VGA
     - met
   * - vga_cm_range_shift
     - Largest move of the VGA's output common mode from the low to the
       high range at the same code, over every code and shaping codes 0
       and 3 (mV)
     - 30 at most
     - 4.43
     - 19.8
     - 14.1
     - 9.60
     - headroom, extracted VGA
     - met
   * - typical_plant
     - Figures of the fresh plant at tt beyond their tolerance from the
       kept typical plant
     - 0 at most
     - 0
     -
     -
     -
     - model
     - met
   * - logic_failures
     - Failed cases of the self-checking logic bench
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
by the same bench at the other corners. They include the RC replica, which
runs every clk250 cycle (see Known limits). The logic is not in the
transistor lane, so its power is not in these figures. The logic rows run no
circuit and appear under tt only. The lane bench reads the data_launch rows
on rc_high as well as on data[7:0] and pd_high.

The regulation rows train the logic on the model's plant at each of 40 line
swings, log-spaced from 60 to 800 mVppd, and read S where each settled. The
training row takes the slowest of the same 40 runs. The window margin is
read in the range that the logic kept at each end of the sweep.

The headroom row steps the whole lane through every code in one transient,
in both range states and at shaping codes 0 and 3 (1028 points a corner),
and checks the sweep against a plain .op at codes 0 and 255 in every state.
The two agreed within 0.19 to 0.50 mV over the corners. The least margin
sits at code 0 in the low range at ss_hot, in the VGA's level shifter (M4,
whose gate drive is full at code 0). The per-device figures are on the Block
interfaces page (Bias headroom).

Gain range and regulation
~~~~~~~~~~~~~~~~~~~~~~~~~

The model prints these figures beside its rows. They show where the high
range comes in, what it adds and how far S strays over the input range.

.. list-table:: Gain range and regulation, CI run, no limit
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench, source
   * - Gain range at 60 and 800 mVppd (gain_range_60, gain_range_800)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - model with the RTL
   * - Swings of the 40 that trained in the high range (high_range_cases)
     - 0
     - 0
     - 0
     - 0
     - model with the RTL
   * - RANGE_MARGIN's 61 codes as the low range's gain at code 0 over
       code 61 (range_margin_db, dB)
     - 6.03
     - 4.86
     - 7.93
     - 6.36
     - model, from transistor gain runs
   * - Least line swing that trains, high range (input_floor_mvppd,
       mVppd)
     - 13.1
     - 11.2
     - 10.4
     - 13.4
     - model
   * - Range step at codes 0 and 255 (range_step_code0_db,
       range_step_code255_db, dB)
     - 5.05, 3.45
     - 5.54, 3.66
     - 5.73, 4.56
     - 4.69, 3.33
     - model, from transistor gain runs
   * - Gain at code 0, high range (gain_code0_hi_db, dB)
     - 25.5
     - 26.1
     - 26.6
     - 26.2
     - front_ac, extracted VGA
   * - dB-linear span, high range (dblinear_span_hi_db, dB)
     - 43.9
     - 40.2
     - 44.3
     - 45.6
     - front_ac, extracted VGA
   * - Code of the least bandwidth, high range (bw_min_hi_code)
     - 0
     - 8
     - 0
     - 0
     - front_ac, extracted VGA
   * - DCOC lower corner, highest over the codes, high range
       (dcoc_corner_hi_khz, kHz)
     - 119
     - 106
     - 90.5
     - 149
     - front_ac, extracted VGA
   * - Least S and its line swing (regulated_min_mvppd,
       regulated_min_line_mvppd, mVppd)
     - 243, 800
     - 250, 537
     - 233, 613
     - 243, 749
     - model with the RTL
   * - Largest S and its line swing (regulated_max_mvppd,
       regulated_max_line_mvppd, mVppd)
     - 307, 60.0
     - 309, 68.5
     - 295, 60.0
     - 310, 68.5
     - model with the RTL
   * - Slowest swing of the training row (slowest_swing_mvppd, mVppd)
     - 78.3
     - 574
     - 64.1
     - 78.3
     - model with the RTL
   * - Gain of one code at the 60 mVppd code (one_code_step_db, dB)
     - 0.175
     - 0.186
     - 0.227
     - 0.169
     - model
   * - Eye lost to one code of lower gain (one_code_eye_cost_pct,
       % of S)
     - 0.103
     - 0.136
     - 0.135
     - 0.0942
     - model

The logic takes the high range in training when the low range would settle
within RANGE_MARGIN of code 0, or when code 0 of the low range cannot bring
the line to the flip point (Integration notes, Gain range). high_range_cases
counts the swings of the sweep that took it, none at the locked corners, and
input_floor_mvppd is the least line swing that code 0 of the high range
still brings to the flip point. The below_range_timeout row trains at half
of that swing.

Once settled, the loop dithers between the two codes around the flip point,
because the decisions at adjacent codes are exact and a dead band would only
halve the rate. one_code_eye_cost_pct is what one code of lower gain takes
from the worst-case eye at the 60 mVppd code, as a share of S.

Worst-case eye
~~~~~~~~~~~~~~

The eye row is peak-distortion analysis at 60 mVppd with both aggressors at
800 mVppd, at the AGC code and range that the logic found on the model and
the shaping code kept at the corner. It takes five terms, each at the best
sampling phase:

- V is the victim's pulse height, twice its peak at the slicer input.
- I is the worst ISI over runs of up to 7 bits, with the droop of the lane's
  lower corner (coupling capacitors and DCOC together) over such a run.
- X is the sum of both aggressors' peak-to-peak crosstalk, each bounded by
  its own PRBS order's run limit (9 and 11 bits) at its own worst phase.
- O is twice the front_offset row's limit, 2 x 2 mV = 4 mV.
- N is seven sigma of the front end's noise at the slicer input, peak to
  peak. That is +-3.5 sigma, which a Gaussian exceeds on one side at about
  2.3e-4, so the row stands for an error rate of roughly 2.3e-4 on the worst
  pattern.

The row reads eye_pct = (V - I - X - O - N) / S, where S is the regulated
swing that superposition gives for the lane's stimulus at that code, and
V + I + X is printed beside it (vix_mv). Where the trim keeps code 0, the
least capacitance, the wider bandwidth raises the noise and with it N.
The same eye with N at fourteen sigma (eye_14sigma_pct) is printed and gates
nothing.

The decision margin (decision_mv) is the eye as the slicers see it. It
takes off their trimmed residual at twice the offset_trimmed row's limit
(2 x 10 mV), as O does for the front end, and adds their input-referred
noise to the front end's in power before taking seven sigma. The slicers'
noise is an estimate from the StrongARM's integration phase,
sigma^2 = 4 k T gamma / (gm T_int) with gamma taken as 1, where gm is
slicer A's input transconductance averaged over the integration time T_int,
both from the model's threshold run at the corner. The BER estimate takes
half of the same margin before noise over a sigma that adds an assumed 2 ps
rms of random jitter on the eye's slope to both noises, as a Gaussian tail.
It is an estimate with the noise and jitter that the model assumes, and no
jitter is simulated.

.. list-table:: Worst-case eye terms, CI run, model
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Shaping code kept (shape_code)
     - 1
     - 0
     - 0
     - 3
   * - AGC code and gain range at 60 mVppd (agc_code, gain_range)
     - 74, 0
     - 88, 0
     - 68, 0
     - 74, 0
   * - V, I, X (mV)
     - 211, 25.0,
       82.9
     - 210, 31.1,
       79.7
     - 207, 26.1,
       80.4
     - 206, 24.9,
       80.3
   * - O, N (mV)
     - 4, 11.6
     - 4, 15.4
     - 4, 11.4
     - 4, 10.3
   * - S and V + I + X (mV)
     - 308, 319
     - 309, 321
     - 301, 313
     - 300, 311
   * - Eye (mV)
     - 87.7
     - 80.2
     - 84.7
     - 86.6
   * - eye_pct (% of S)
     - 28.4
     - 26.0
     - 28.1
     - 28.9
   * - eye_14sigma_pct (% of S)
     - 24.7
     - 21.0
     - 24.3
     - 25.4
   * - Front-end noise at the slicer input (mV rms)
     - 1.66
     - 2.20
     - 1.62
     - 1.48
   * - Slicer T_int (ps), gm (mS)
     - 26.4, 0.816
     - 38.0, 0.611
     - 31.8, 0.745
     - 18.6, 1.09
   * - Slicer noise (mV rms)
     - 0.877
     - 0.948
     - 0.768
     - 0.832
   * - Decision margin, decision_mv (mV)
     - 66.1
     - 58.9
     - 63.5
     - 65.1
   * - BER estimate, as its log10 (ber_estimate_log10)
     - -98.1
     - -54.4
     - -94.9
     - -112.8
   * - Eye width with 2 ps rms random jitter assumed (ps)
     - 263
     - 242
     - 255
     - 269
   * - Lane's lower corner, coupling capacitors and DCOC (kHz)
     - 183
     - 171
     - 162
     - 208

The BER estimate is printed as its log10 because the Gaussian tail gives
figures far below anything that a run could check (8.7e-99 at tt).

Mismatch
~~~~~~~~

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
     - 1.99
       (tt sample 7)
     - 0.460 to
       1.99
     - slicer_offset, schematic
   * - offset_untrimmed
     - Slicer offset before trim (mV)
     - printed
     - 27.7
       (tt sample 2)
     - 1.60 to
       27.7
     - slicer_offset, schematic
   * - mute_pair_offset
     - pa2's output offset with mute asserted and equal inputs (mV)
     - 2 at most
     - 0.765
       (tt sample 7)
     - 0.00642 to
       0.765
     - pa_mute, schematic
   * - front_offset
     - \|Offset\| at the slicer input with the DCOC settled, worst of codes 0,
       58 and 255 in the low range and code 0 in the high range (mV)
     - 2 at most
     - 1.03
       (tt sample 16)
     - 0.0365 to
       1.03
     - front_offset, extracted VGA
   * - dcoc_range
     - Further VGA offset current that the DCOC takes before the slicer
       offset reaches 20 mV, least of the four codes (uA)
     - 60 at least
     - 100
       (tt sample 6)
     - 100 to
       300
     - front_offset, extracted VGA
   * - swing_spread
     - Spread of the swing at which pd_high flips for a steady input at
       pa2's output (sigma/mean)
     - 0.0167 at most
     - 0.0166
     - one figure
     - front_offset, extracted VGA

For the printed offset_untrimmed row the sign-off table names tt sample 1
(4.18 mV). The column above gives the largest of the 20.

The integrating DCOC leaves only its own offset at the slicer input, which
is why the front_offset row can hold 2 mV. The model's O is twice that limit,
not the measured worst sample. Sample 16's worst offset is at code 255, and
sample 6's least DCOC range is at code 0 of the high range, whose legs raise
the VGA's offset current. The DCOC's output tail is 300 uA so that its range
covers that code as well. In the CI run front_offset took code 58 as the
lane's code, while the logic now finds 68 to 88 at 60 mVppd (Other figures).
It now takes tt's code 74, and the same 20 samples gave the same worst
figures, 1.03 mV, 100 uA and a spread of 0.0166 (front_offset, tt, commit
37259ad). swing_spread sits close to its limit because
the new VGA devices changed the fixed-seed draws of pkdet and pdcomp, whose
mismatch alone sets it (Design notes, Range legs, output bleed and the step
at ss_low_rc).

Drawn VGA
~~~~~~~~~

.. list-table:: Drawn VGA, CI run, signoff/vga.toml
   :header-rows: 1
   :widths: 30 30 20 20

   * - Check or row
     - Figure
     - Limit
     - Source
   * - vga_dblinear, span of the gain within +-1.5 dB of a line against the
       idac's code, low range (dB)
     - 44.1 (tt), 39.6
       (ss_hot), 43.6 (ss_cold),
       43.3 (ff_cold)
     - 26 at least, met
     - vga_ac, extracted layout
   * - DRC, the PDK's KLayout deck and Magic's full rules
     - no violation
     - none
     - layout. Antenna rules are not run
   * - LVS against ``spice/vga.spice`` (Netgen)
     - 44 devices and 9 ports, match
     - match
     - Magic's extraction
   * - Size
     - 86.99 x 25.25 um, 2196 um2
     -
     - layout
   * - Extracted wiring capacitance
     - 331 fF, no resistors
     -
     - Magic's extraction
   * - Planted slip, the second cell's inputs crossed
     - caught by LVS
     - caught
     - layout

The drawn VGA holds the range legs beside the tails, the switches and
inverters that set their gates, and the output bleed with its replica, so
range_hi is its seventh port. The legs, the bleed and the 24 um pairs took
the block from 1695 to 2196 um2 and its wiring from 227 to 331 fF, most of
the new wiring on the bleed's drains (Design notes, Range legs, output bleed
and the step at ss_low_rc).

Planted faults
~~~~~~~~~~~~~~

.. list-table:: Planted faults, CI run, signoff/lane.toml
   :header-rows: 1
   :widths: 34 22 44

   * - Fault
     - Caught by
     - Figure under the fault
   * - logic_cal_swapped_slicers
     - logic_failures
     - caught by spec:logic_failures: 1 case (at most 0) at tt
   * - slicer_trim_bit4_swapped
     - offset_trimmed
     - caught by spec:offset_trimmed: 23.0291 mV (at most 10) at tt sample 7; 20 values from 0.4184 to 23.029, 16 outside
   * - idac_output_resistor_halved
     - training
     - caught by spec:training: 16384 word clocks (at most 4096) at tt; 4 values from 16384 to 16384, 4 outside

Other figures
~~~~~~~~~~~~~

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
     - 74
       (34, 34)
     - 88
       (33, 33)
     - 68
       (35, 34)
     - 74
       (33, 34)
     - lane, model with the RTL
   * - Codes for 60 and 800 mVppd
     - 74, 164
     - 88, 174
     - 68, 128
     - 74, 176
     - model with the RTL
   * - Eye height at the slicer input (mV)
     - 158
     - 153
     - 152
     - 152
     - lane, extracted VGA
   * - Model's eye height for the same stimulus (mV)
     - 159
     - 154
     - 154
     - 152
     - lane, model
   * - Supply current of the transistor lane (mA)
     - 8.01
     - 7.51
     - 5.96
     - 9.10
     - lane, extracted VGA
   * - Gain at codes 0 and 255 at 100 MHz, low range (dB)
     - 20.5, -22.9
     - 20.6, -20.0
     - 20.9, -28.9
     - 21.5, -22.1
     - front_ac, extracted VGA
   * - Code of the least bandwidth, low range
     - 4
     - 12
     - 8
     - 0
     - front_ac, extracted VGA
   * - Least headroom at codes 0 and 255 (headroom_code0_mv,
       headroom_code255_mv, mV)
     - 100, 100
     - 53.2, 83.0
     - 57.0, 57.0
     - 113, 113
     - headroom, extracted VGA
   * - Code of the least headroom (headroom_min_code)
     - 191
     - 0
     - 95
     - 193
     - headroom, extracted VGA
   * - Move of the VGA's output common mode into the high range, signed,
       with its code and shaping code (vga_cm_shift_signed_mv, mV)
     - +4.43 (104, 0)
     - +19.8 (144, 0)
     - -14.1 (255, 3)
     - -9.60 (255, 0)
     - headroom, extracted VGA
   * - Detector flip point with the lane's stimulus (mVppd)
     - 305
     - 305
     - 291
     - 304
     - model bench, extracted VGA
   * - Detector attack time constant (detector_attack_ns, ns)
     - 85.2
     - 103
     - 81.0
     - 59.0
     - model bench, extracted VGA
   * - Detector droop (detector_droop_mvppd_per_ns, mVppd/ns)
     - 3.02
     - 3.18
     - 2.49
     - 2.54
     - model bench, extracted VGA
   * - DCOC loop gain (dcoc_loop_gain)
     - 527
     - 541
     - 265
     - 554
     - model
   * - DCOC closed-loop lower corner, highest over the codes, low range
       (kHz)
     - 128
     - 116
     - 95.8
     - 163
     - front_ac, extracted VGA
   * - NEG through both cells, predicted span (neg_gain_span_db, dB)
     - 45.8
     - 40.8
     - 45.8
     - 44.3
     - model
   * - Measured gain table's span (gain_table_span_db, dB)
     - 43.0
     - 39.2
     - 43.3
     - 43.0
     - model, from transistor gain runs
   * - Shape error between the two (neg_gain_error_db, dB)
     - 1.00
     - 1.26
     - 1.21
     - 1.04
     - model
   * - CPU seconds of the model, lane, headroom and front_ac benches
       (model_cpu_s, lane_bench_cpu_s, bench_cpu_s, deck_cpu_s)
     - 229, 291,
       223, 105
     - 203, 266,
       226, 93.3
     - 237, 274,
       237, 281
     - 247, 312,
       253, 162
     - each bench

The DCOC's loop gain is its suppression at DC, read from the pads with no
coupling capacitors at the model's reference code. The architecture asks for
a DCOC lower corner of 200 kHz or less.

The model carries the fitted NEG curve through the idac's code-to-Vctrl map
and both Gilbert cells, each adding 20 log10 of abs(Vyx), to a gain against
code. Its span is printed beside the measured one, and neg_gain_error_db is
the largest difference between the two curves after the best constant
offset. They part because the
transistor gain flattens near the ends of the code range, where a tail
leaves saturation or takes its gate drive from a PMOS at the rail while Vyx
still moves. The cells' short input devices also run near moderate inversion
and velocity saturation, where gm grows more slowly than the root of the
tail current, so the gain is not exactly linear in Vyx as the square-law
equations of the published design assume. The VGA's output common mode also
moves a little with the tails and tilts the post-amplifiers' gain
(``sabagc/negfit.py``). The measured table is read every eighth code, so its
span differs a little from front_ac's dblinear row.

Each bench counts the CPU time of its own Python and of every ngspice and
Icarus child, and front_ac's figure is its deck's. The CI run ran both
configurations and the unit tests side by side on a shared 8-core machine,
where a run takes up to two fifths longer than on a quiet one, so these
figures compare only within one run. The logic bench took 104 CPU seconds.

Routed logic
~~~~~~~~~~~~

The logic goes through the kit's stock OpenROAD flow on sky130hd
(``flow/run.sh``, the flow bench in ``signoff/lane.toml``). It is timed at
clk250's 4.0 ns with a 5 % derate, early and late, at the kit's ss 1.60 V
100 C and ff 1.95 V -40 C Liberty, which bracket the lane's supply, after the
flow's final extraction. data[7:0], pd_high and rc_high carry input delays of
1.0 to 3.0 ns after clk250 rises, the bounds that the data_launch rows hold.
The register bus and every output are budgeted at 20 % of the period.
Figures are the flow's own reports, read by the flow bench.

The logic's power is OpenSTA's report_power at the kit's typical Liberty
(tt, 1.80 V, 25 C) on the final extraction. power_mw takes its switching
activity from a simulation of the routed netlist in service (300 mVppd on
the typical plant, PRBS7 data, the AGC dithering by one code), and it is the
figure that the logic_power row and the energy goal read.
power_default_mw is the flow's own figure at OpenSTA's default activity of
one toggle in ten cycles at every input, printed beside it. The simulation
sees no glitches, so the in-service figure leaves out the glitch power of the
gates (Lane logic, Power). In the CI run the activity came from 8030 cycles
(32.1 us) of the routed netlist, and 3 of 15939 pins had no annotated
activity.

.. list-table:: Routed logic, CI run, flow bench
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
     - 0.0412
     - met
   * - hold_slack_slow
     - Hold slack, ss 1.60 V 100 C (ns)
     - 0 at least
     - 0.596
     - met
   * - setup_slack_fast
     - Setup slack, ff 1.95 V -40 C (ns)
     - 0 at least
     - 0.923
     - met
   * - hold_slack_fast
     - Hold slack, ff 1.95 V -40 C (ns)
     - 0 at least
     - 0.145
     - met
   * - route_violations
     - Detailed-route DRC and antenna violations
     - 0 at most
     - 0
     - met
   * - logic_power
     - Power at tt 1.80 V 25 C with the activity in service (power_mw, mW)
     - printed
     - 17.6
     - estimate
   * -
     - The same at the flow's default activity (power_default_mw, mW)
     - printed
     - 22.8
     - estimate
   * - energy_with_logic_pj_per_bit
     - The lane's energy at tt plus power_mw over 2 Gb/s (pJ/bit)
     - 28 at most
     - 16.0
     - met

At the typical corner the setup slack is 0.860 ns and the hold slack
0.263 ns (the flow's corner report in the CI run). The logic is not in the
transistor lane, so its power is added to the lane's energy only in the goal
above.


Crossed corners
---------------

``make crossings`` runs each bench once, outside CI, at the crossings that
the specification's ranges allow beyond the locked corners, with the VGA
extracted and no mismatch samples (Crossed corners page). Its figures are
reported, not judged. The table comes from its run on commit 0fc6aa2, the
same circuit and logic as the CI run.

.. list-table:: Crossed corners, make crossings on 0fc6aa2
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ff_hot
     - ss_low_rc
     - ff_high_rc
     - Bench, source
   * - Gain range and AGC code at 60 mVppd
     - high, 86
     - high, 54
     - low, 140
     - lane, model with the RTL
   * - PRBS7 errors in 180 bits
     - 0
     - 0
     - 0
     - lane, extracted VGA
   * - S at that code (mVppd)
     - 273.9
     - 281.8
     - 303.7
     - lane, extracted VGA
   * - Worst-case eye (% of S)
     - 17.9
     - 16.4
     - 24.1
     - model
   * - Window margin in the range in use (dB)
     - 7.59
     - 3.65
     - -0.90
     - model, from transistor gain runs
   * - RANGE_MARGIN's 61 codes in dB of the low range (range_margin_db)
     - 4.91
     - 6.97
     - 4.99
     - model, from transistor gain runs
   * - Range step at codes 0 and 255 (dB)
     - 5.34, 3.57
     - 5.54, 3.10
     - 5.05, 4.54
     - model, from transistor gain runs
   * - Training, worst of the 40 swings (word clocks)
     - 2798
     - 3154
     - 1456
     - model with the RTL
   * - Swings of the 40 that trained in the high range
     - 3
     - 12
     - 0
     - model with the RTL
   * - Least line swing that trains, high range (mVppd)
     - 20.0
     - 28.3
     - 5.69
     - model
   * - Least S over the 40 swings (mVppd)
     - 236.6
     - 235.2
     - 249.1
     - model with the RTL
   * - Gain at code 0, low and high range (dB)
     - 16.2, 21.6
     - 14.2, 19.8
     - 26.5, 31.6
     - front_ac, extracted VGA
   * - dB-linear span, low and high range (dB)
     - 40.6, 41.5
     - 37.5, 37.1
     - 29.9, 32.6
     - front_ac, extracted VGA
   * - Least bandwidth, low and high range (GHz)
     - 1.48, 1.31
     - 1.35, 1.19
     - 1.74, 1.51
     - front_ac, extracted VGA
   * - Least headroom over every code and state (mV)
     - 41.1
     - -1.77
     - 120
     - headroom, extracted VGA
   * - Largest move of the VGA's output common mode into the high
       range (mV)
     - 19.2
     - 13.5
     - 12.5
     - headroom, extracted VGA

At ss transistors with low passives (ss_low_rc, 1.71 V, 105 C) the low
range's code 0 gives only 14.2 dB, because the VGA's A tail at code 0 comes
from M4 at full gate drive and the cells' gain follows their load resistors
(Design notes, Crossed corners). The high range's code 0 now gives 19.8 dB
there, 8.2 dB over the 11.6 dB of the low range's code 0 before the wider
pairs (front_ac on f86bfb5), against the 6.7 dB that 3 dB of window margin
needs. The range margin takes 60 mVppd into the high range at code 54, where
the window margin is 3.65 dB and the lane carried 180 bits with no errors.
The high range's eye there is only 16.4 % of S, because pa1's bypass takes
away part of its peaking (56 mV of ISI against 24 mV at ff_high_rc), and its
least bandwidth is 1.19 GHz. At ff_hot the range margin also takes 60 mVppd
into the high range, with an eye of 17.9 %.

At ff_high_rc the 800 mVppd code (236) lies 0.90 dB beyond the end of the
dB-linear window, whose span of 29.9 dB meets the 26 dB row but misses the
36 dB stretch, and the eye is 24.1 %. The headroom sweep finds vcmref's
xmmirror at 41.1 mV at every code at ff_hot, and at ss_low_rc pa1's tail
1.8 mV under Vdsat at code 255 with five more devices under 50 mV (Block
interfaces, Bias headroom). The least S over the 40 swings misses 270 mVppd
at every crossing, as it does at the locked corners. Each of these is on the
pending list.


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
       a resistor of the same type (0.515 V at code 0,
       1.16 V at code 255 at tt, the model's idac
       run, CI run)
     - A plain I R from the constant-gm current follows 1/(mu R), which
       would move the NEG's window away from the codes at ss_cold and pin
       the code at 255
   * - First Gilbert cell's input pairs
     - Not given, 1.2 V supply
     - Low-threshold NMOS (nfet_01v8_lvt, 24/0.15 um), second cell standard
       at the same size
     - The input common mode is 1.2 V, and LVT pairs leave the first cell's
       tail 184 mV over Vdsat at code 0 at tt and 69 mV at ss_hot in the high
       range (headroom, extracted VGA, CI run). At 16 um the pairs ran so
       deep in velocity saturation that more current gained little (Design
       notes, Range legs, output bleed and the step at ss_low_rc)
   * - NEG control device M2
     - Not given
     - LVT, W = 1.25 um, L = 0.5 um
     - LVT keeps vctrl inside the idac's compliance at 1.71 V. At W = 4 um
       the +-1.5 dB window started 8 to 13 dB below the gain at code 0 and
       the 60 mVppd codes lay in the knee of the gain curve. At 1.25 um it
       starts 0.8 to 2.2 dB below (Design notes, Drawn VGA)
   * - NEG diode M3
     - Region III narrowed by V_bias and the aspect ratios (Section III)
     - Weak PMOS diode, 1/1 um, vy at 0.28 V for 11 uA (spice/vga.spice,
       schematic)
     - M2 leaves saturation about where M1 enters it, which keeps the linear
       region III short
   * - Gilbert cell loads
     - Not given
     - 500 ohm poly resistors (3.1 um long), carrying the DCOC's output pair
       current (300 uA tail) as well
     - 1.4 dB more gain, which with the narrow M2 puts the AGC's range inside
       the dB-linear window (Design notes, Drawn VGA)
   * - NEG coefficients
     - Table II, with correction factors fitted to 65 nm I-V curves
       (Section III)
     - Refit by the model at each corner to the simulated Vyx(Vctrl) curve,
       predicting 28.1 to
       32.0 dB for the NEG alone, and
       40.8 to 45.8
       dB through both cells against 39.2 to
       43.3 dB measured (model, CI run). The
       coefficients in Table II's own form are on the Block interfaces page
       (NEG refit in the published form)
     - The published coefficients belong to other devices. The refit shows
       how far the dual Taylor series holds on SKY130
   * - Post-amplifiers
     - Eight RC-degenerated cells with active feedback, 23 dB up to 10 GHz,
       20 mW (Section IV-B)
     - Two CML stages with RC degeneration (pa1 1.5 mA, pa2 2.5 mA) on
       NMOS-gate load capacitors. The pair gives 6.7 to 7.5 dB at 100 MHz
       and a bandwidth of 2.31 GHz at shaping code 0 down to 1.22 GHz at
       code 3 (pa_ac, tt, schematic, Design notes, Shaping trim and RC
       calibration)
     - The neighbours' far-end crosstalk rises faster than the channel loss,
       and 4 dB of boost at 1 GHz amplified it more than it removed ISI.
       NMOS gates in inversion keep the load capacitance steady over the
       corners (Design notes, Worst-case eye)
   * - Shaping trim
     - None, the post-amplifiers' shaping is fixed (Section IV-B)
     - 2-bit code switching load capacitance on pa1's and pa2's outputs and
       capacitance across their degeneration, set once after reset by the
       logic against an RC replica (rccal) with its own comparator. Codes
       kept 1, 0,
       0 and 3 at tt,
       ss_hot, ss_cold and ff_cold (model, CI run)
     - No fixed shaping reached the worst-case eye at every corner, because
       ss_hot wants higher poles and ff_cold lower ones while the poly loads
       move them the other way. The best fixed filter gave 30.6 % of S
       before O and N at its worst corner, against the 31.0 % that ss_hot
       needs (Design notes, Shaping over the corners and Worst-case eye)
   * - Gain range
     - None
     - A high range (range_hi) with a leg beside every VGA tail on a
       switched copy of the tail's gate voltage (as wide as the tails in the
       first cell and 0.6 of them in the second, A and B alike), a pfet
       bleed that feeds the second cell's leg current to the VGA's outputs,
       and a bypass of pa1's degeneration, raised by the logic during
       training when the low range would settle within RANGE_MARGIN of code
       0, and switched by a retrain in service
     - With low poly resistance code 0's gain follows the VGA's loads,
       because its A tail comes from M4 at full gate drive. Without the range
       ss_low_rc never reached ready at 60 mVppd. The bleed keeps the VGA's
       output common mode, and so pa1's tail, where the low range puts it
       (Design notes, Range legs, output bleed and the step at ss_low_rc)
   * - Loss of signal
     - None
     - A code pinned in service first retrains once in the other range, and
       los rises only when that range cannot lift it either, or when
       training times out at an end
     - A module must know when its optical input has gone, and the loop
       alone then rails with ready still set. A line that a range change can
       still regulate must not be reported lost
   * - Bandwidth
     - About 7 GHz, constant over the gain (Section V)
     - 1.42 GHz least in the low range and
       1.26 GHz in the high range (front_ac,
       extracted VGA, CI run)
     - The specification asks for 1.2 GHz at every code. Beyond that,
       bandwidth trades crosstalk against ISI, because the far-end crosstalk
       rises 20 to 30 dB a decade against the victim (Design notes,
       Worst-case eye)
   * - DC offset loop
     - Low-pass filter and Gm, lower cut-off below 150 kHz (Section IV-B)
     - Clamped two-stage Miller integrator on 5 Mohm input resistors, whose
       limiter bounds the drive of a Gm pair (300 uA tail) into the VGA
       loads. Loop gain 527 at tt (model),
       closed-loop lower corner 90.5 to
       163 kHz over both ranges (front_ac, extracted VGA,
       CI run). Held while pa_mute is set, and its precharge switches short
       the integrators while rst_n is low
     - A proportional loop reached a loop gain of only 18 to 21 and left up
       to 7.83 mV at the slicer input. The integrator leaves only its own
       offset (1.03 mV worst in 20
       samples, CI run), so the front_offset row
       holds 2 mV and the eye's O is 4 mV. The limiter keeps the integrator
       from winding up beyond what the pair can use (Design notes,
       Post-amplifiers and loops). The hold keeps the loop out of the slicer
       calibration
   * - Offset calibration
     - No slicers
     - pa2 mutes into a degenerated balanced pair with an equaliser, and the
       logic searches each slicer's 6-bit trim
     - The StrongARM slicers spread 11.2 mV sigma (slicer_trim, 20 samples,
       tt, schematic, Design notes, Clocked path) against a 10 mV row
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
run unless the cell says otherwise, and the low range's unless it names the
high range.

Note that our dB-linear range is taken at +-1.5 dB, the published ones at
+-1 dB. Our energy covers the whole transistor lane (termination, VGA,
post-amplifiers, loops, RC replica, slicers, clocking and demux), the
published one the AGC amplifier without its driver. Our area is the drawn
VGA with its NEG alone, the published one the whole AGC amplifier.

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
     - 25.5 dB (high range, code 0) down to
       -22.9 dB (low range, code 255) at tt. Code 0
       gives 20.5 to
       21.5 dB in the low range over the locked
       corners (front_ac, extracted VGA)
     - 57 dB (-26 to 31)
     - 40 dB (-15 to 25)
     - 58 dB (-37 to 21)
     - 1 to 50 V/V
   * - dB-linear range / tolerance
     - 39.6 to
       44.1 dB / +-1.5 dB (front_ac,
       extracted VGA). VGA alone 39.6 to
       44.1 dB (vga_ac, extracted layout)
     - 40 dB / +-1 dB
     - 40 dB / +-1 dB
     - 45 dB / +-1 dB
     - not dB-linear
   * - Bandwidth
     - 1.42 to 1.48 GHz
       least over the codes, lower corner 95.8
       to 163 kHz (front_ac, extracted
       VGA)
     - 0.0001 to 7.0 GHz
     - 0.0001 to 5.0 GHz
     - N/A
     - above 1 MHz
   * - AGC input range
     - 60 to 800 mVppd (22.5 dB), trained on the model over 40 swings at
       every locked corner. 180 bits at 60 mVppd on transistors, no measured
       BER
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
     - 8.01 mA from 1.8 V at tt
       (7.21 pJ/bit at 2 Gb/s, lane, extracted VGA),
       and 17.6 mW for the routed logic in service (flow
       estimate)
     - 28 mW
     - 50 mW
     - 54 mW
     - not given
   * - Energy per bit
     - 7.21 pJ/bit at tt (lane, extracted VGA),
       16.0 pJ/bit with the logic
     - 2.8 pJ/bit
     - 5.0 pJ/bit
     - 5.4 pJ/bit
     -
   * - Area
     - 2196 um2, VGA with NEG, range legs and output bleed (extracted
       layout, signoff/vga.toml)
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

The eye, margin and training plots come from the CI run at tt, copied from
its run folders.

.. figure:: plots/eye_tt.png

   Slicer input at 60 mVppd with both aggressors at tt, AGC code
   74 in the low range and shaping code 1, two UI folded on each sampling delay, the transistor lane
   with the VGA extracted (blue) over the model (orange), from the lane
   bench.

.. figure:: plots/margin_tt.png

   The model's peak-distortion eye at tt against sampling delay, with
   V - I - X beside it, from the model bench.

.. figure:: plots/training_tt.png

   The RTL trained in Icarus on the model's plant at 60 mVppd and tt,
   agc_code and S against word clocks from rst_n release through the bias
   wait (in which the shaping search also runs), calibration, training and
   ready, from the lane bench.

.. figure:: plots/channel_loss.png

   Channel model's victim loss and far-end crosstalk from both neighbours,
   -4 dB and -42 dB at 1 GHz, an ngspice AC run of the RLGC netlist (no
   transistors) from ``make plots``.

.. figure:: plots/vga_layout.png

   The drawn VGA with its NEG (86.99 x 25.25 um), the layout itself from
   ``make layout-plot``, with the NEG and level shifter between the loads at
   the top and the output bleed right of the second cell's loads, the first
   Gilbert cell left and the second right, and the tail row below. From each
   edge in, the row holds the range inverter, the island of leg gate
   switches, the bleed's replica (on the second cell's side), the range legs
   and the tails.


Integration notes
-----------------

Clocks and reset
~~~~~~~~~~~~~~~~

CLK and CLKB must run before rst_n is released, because clk250 comes from
CLK through the divider and the logic counts on it. rccal runs on clk500 and
clk250 as well. The lane has no CDR, so the module sets the sampling phase
of CLK against the data. In the benches the clock is timed to the model's
best sampling delay less the clock buffer's delay.

rst_n is the lane's power-up reset and comes from outside the logic. While
it is low the divider is held (clk250 stops), the demux outputs are low and
the DCOC's precharge switches short its integrators, so it starts from zero
correction. Bias start-up (0.148 to
0.344 us) and the pad common mode
(10.0 to 16.3 us)
settle inside the 32.8 us bias wait that follows the release, measured from
vdd at 90 % (startup, schematic, CI run).

The demux and both pdcomps launch data[7:0], pd_high and rc_high on the
falling edge of clk250, half a cycle from the logic's capturing edge. They
change 1.99 to
2.22 ns after clk250 rises over the locked
corners (lane, extracted VGA, CI run).

Bring-up sequence
~~~~~~~~~~~~~~~~~

The release of rst_n starts the sequencer, and the shaping search beside it.
A word clock is two clk250 cycles, 8 ns.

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
     - bias_done (STATUS[6]), and STATUS[13:11] leaves 0
   * - shaping search, beside BIAS
     - low
     - Codes 3, 2, 1 and 0 in turn, 27 cycles a code, at most 108 cycles
       (54 words) from the release
     - none
     - STATUS[14]
   * - CAL
     - high
     - 16 words of mute settling, then 13.5 words a trim code from code 0
       up to each slicer's crossing, at most 864 words
     - CAL_LIMIT, 2048 words
     - cal_fail, cal_timeout
   * - TRAIN
     - low
     - Until agc_settled. The worst of 40 swings from 60 to 800 mVppd is
       1263 to 1327 words over the locked corners (training row, CI run).
       A range change adds RANGE_WAIT and a second search. A retrain from
       READY runs this step again
     - AGC_LIMIT + RANGE_WAIT, 9728 words
     - agc_timeout, and los when the code is at an end
   * - READY
     - low
     - The loop keeps tracking, the PRBS7 checker runs and the pin timer
       watches the code. A pin that the other range can lift starts a
       retrain
     - none
     - ready, los
   * - FAULT
     - low
     - Code and trims hold until a restart
     - none
     - the failed step's flag

The shaping search starts at code 3. At each code it waits 8 cycles, counts
rc_high over the next 16 and keeps the first code with fewer than 8 highs,
or code 0 when every code reads slow. A high resistance therefore keeps less
capacitance. The kept code holds until a restart, which runs the search
again.

Training starts at AGC_START (128) with steps of 8 codes and switches to 1-code
steps at the first reversal. The loop settles where pd_high is high half the
time. In READY, 12 equal fine decisions in a row bring the coarse step back,
so a swing step settles again without a restart. The training plot shows
the sequence at 60 mVppd and tt.

The first decision after mute waits four blanking times (64 words, 512 ns,
by default). The detector's hold node is discharged during the calibration
and attacks with a time constant of 59 to 103 ns (detector_attack_ns under
Other figures). Without the wait a swing above the flip point could read low
in the first window, and the coarse search ran the wrong way before it
turned. The wait scales with the blanking in use.

Gain range
~~~~~~~~~~

gain_range is low after reset and after every restart. In the first
training the logic raises it in two cases. When the coarse search first
reverses in the low range with the code below RANGE_MARGIN (61 codes by
default), the low range would settle within the margin of code 0. When the
loop asks for more gain with agc_code already at 0, the low range cannot
reach the line at all. Either way the loop is then held at the start code
for RANGE_WAIT words (1536 words, 12.3 us, by default) while the DCOC takes
out the step that the range puts in the front-end offset, and the coarse
search starts again, with the same wait before its first decision. The
DCOC's closed-loop corner, the highest over the codes, is 90.5 to 163 kHz
over the locked corners and the crossings in both ranges (front_ac,
extracted VGA, CI run and ``make crossings`` on 0fc6aa2), and five time
constants at 90.5 kHz take 8.8 us.

With the default grid from code 128 (steps of 8 codes) the range rises for
a line whose low range would settle below code 64, because the search
reverses at code 56 for any flip point between codes 56 and 64. In dB of
the low range's gain at 100 MHz the default margin is:

.. list-table:: RANGE_MARGIN of 61 codes in dB (range_margin_db, model bench, CI run and make crossings on 0fc6aa2, extracted VGA)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - Gain at code 0 over code 61, low range (dB)
     - 6.03
     - 4.86
     - 7.93
     - 6.36
     - 4.91
     - 6.97
     - 4.99
   * - 60 mVppd code and range
     - 74, low
     - 88, low
     - 68, low
     - 74, low
     - 86, high
     - 54, high
     - 140, low

The margin is 6.0 dB at tt and 4.9 to 7.9 dB over the locked corners. At
every locked corner 60 mVppd trains in the low range, ss_cold's code 68
being the nearest to the margin. At the crossings ff_hot and ss_low_rc the
margin takes 60 mVppd into the high range, whose eye is much worse (Known
limits).

The range rises at most once in a training. A swing below what code 0 of the
high range brings to the flip point still rails at code 0 and ends in
agc_timeout, with gain_range set and los raised. The high range adds 4.7 to
5.7 dB at code 0 over the locked corners and 3.3 to 4.6 dB at code 255. The
model's figures for each corner are under Gain range and regulation.

Retrain and loss of signal
~~~~~~~~~~~~~~~~~~~~~~~~~~

In READY the logic watches how long agc_code sits at an end. After LOS_WAIT
words there (1024 words, 8.2 us, by default) it acts on the end and the
range:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Code
     - Range
     - Then
   * - 0
     - low
     - one retrain in the high range
   * - 255
     - high
     - one retrain in the low range
   * - 0
     - high
     - los rises
   * - 255
     - low
     - los rises

A retrain sends the sequencer back to TRAIN. ready falls, the PRBS7 checker
stops, the range switches, the loop waits RANGE_WAIT words and searches from
the start code, and ready rises again once it settles. SERVICE[1] is high
meanwhile, and SERVICE[15:8] counts the retrains. During a retrain the range
is fixed, and a code that sits at either end for LOS_WAIT words raises los.
A retrain that does not settle within AGC_LIMIT + RANGE_WAIT ends in FAULT
with agc_timeout. The logic never retrains twice for one pin.

los also rises in FAULT when training or a retrain timed out with the code
at 0 or 255, and then holds until a restart. In READY and during a retrain
los falls as soon as the code leaves the end. los is a port and SERVICE[0].

For the module, los means that the optical input is lost or lies far outside
60 to 800 mVppd. The host should treat the lane's data as invalid while los
is set. A good line never raises los. A line that fades or steps across the
range boundary costs one retrain, during which ready is low for about 2600
words (21 us), and comes back without a restart. Once light
is back after a loss in FAULT, a restart (CONTROL[0]) trains the lane again
from the bias wait, range and calibration included.

Some cases from the logic bench (RTL on the behavioural plants, CI run). A
line trained at code 72 of the low range and faded from 57.3 to 17.5 mVppd
retrained in the high range and was ready again 2637 words later with no
error and no los. On the ss_low_rc plant a fade from 150.4 to 39.0 mVppd did
the same in 2637 words, and a step from 800 to 60 mVppd settled again 1658
words after the step without a retrain, because the low range now reaches
60 mVppd there. A loss from 300 mVppd to crosstalk alone retrained 2534
words after the drop, raised los 5611 words after it and stopped in FAULT
with los held. A loss during the first training raised los with
agc_timeout.

Overrides
~~~~~~~~~

Writing CONTROL sets all four override enables at once, so keep bits 2 to 5
as wanted in every write. Writing 1 to CONTROL[0] restarts the
sequence from BIAS, clears its flags and runs the shaping search again.

Trims
   Write TRIM_OVERRIDE, then set CONTROL[3]. The trims follow the register
   at once, and the CAL step is skipped when the bias wait ends. For the
   first bring-up the write must land during the bias wait.

AGC code
   Write CODE_OVERRIDE[7:0], then set CONTROL[2]. agc_code follows the register,
   but the loop still runs on pd_high against the forced code. Unless that
   code holds S at the flip point, training ends in agc_timeout and the
   sequencer stops in FAULT, where the PRBS7 checker does not run.

Gain range
   Write CODE_OVERRIDE[8], then set CONTROL[5]. gain_range follows the
   register at once. While the range or the code is forced, the logic never
   changes the range and never retrains, so a loop that rails at code 0 ends
   in agc_timeout, and a forced code at an end raises los after LOS_WAIT.

Shaping code
   Write SHAPE_OVERRIDE, then set CONTROL[4]. shape follows the register at
   once. The search still runs, but the replica then sees the forced code,
   so after the override is cleared a restart must run the search again.

Bias wait, start code, loop rates, waits and time-outs
   The sequencer and the loop read these registers live, and AGC_START is
   loaded during BIAS and CAL. Write them during the bias wait, or restart
   after writing them. The blanking time must cover the detector's droop
   after a coarse step (16 words, 128 ns, by default), because a shorter one
   lets pd_high report the old peak. The logic clamps what would starve a
   decision or outlast the time-out: a blanking above half an update period
   is used as half, separately for the coarse and the fine period, an update
   period below 4 words as 4, a settling window below 2 updates as 2, and
   the training time-out is AGC_LIMIT + RANGE_WAIT. Every register reads
   back the written value. The ranges in which the training row holds are
   under Registers. RANGE_WAIT should stay above five DCOC time constants at
   the slowest corner.

Status and error counting
~~~~~~~~~~~~~~~~~~~~~~~~~

ready, cal_fail, cal_timeout, agc_settled, agc_timeout and prbs_lock are
ports as well as STATUS bits, and los is a port and SERVICE[0]. STATUS[6]
is bias_done, STATUS[13:11] gives the sequencer's step, STATUS[8] and
STATUS[9] the failing slicer, STATUS[14] the end of the shaping search and
STATUS[15] the gain range. SERVICE[1] shows a retrain under way and
SERVICE[15:8] counts retrains. AGC_CODE, CAL_TRIMS, SETTLE_WORDS and RC_SHAPE give what
bring-up found.

The PRBS7 checker runs once the lane is ready. It locks after four
error-free words in a row (64 bits), and then counts each line error once.
Lock drops when a 16-word window counted from lock holds 8 errors or more.
ERRORS (16 bits) and the bit counter (32 bits) count only while locked,
saturate, and clear with CONTROL[1]. The error ratio is ERRORS over the bit
count.

Known limits
~~~~~~~~~~~~

- The regulated swing falls as the line swing rises, and regulation_low is
  not met (233 to 250 mVppd at line swings of 537 to 800 mVppd over the
  locked corners, Gain range and regulation). The detector's hold follows about the median of
  each cycle's peak, and the crosstalk spreads those peaks at weak lines but
  hardly at strong ones. pkdet's weak-inversion followers set that spread
  whatever their sizing, and a loop that regulates on an amplitude slicer at
  the slicers' sampling instant is not built yet (Design notes, Peak
  detector, Regulated swing falls with the line swing).
- The high range's eye is much worse than the low range's at the same S,
  because pa1's bypass takes away part of its peaking. At every locked
  corner 60 mVppd trains in the low range, but at the crossings ff_hot and
  ss_low_rc the range margin takes it into the high range, where the eye is
  17.9 and 16.4 % of S against the eye row's 25 % (Crossed corners). A line
  that needs the high range after a fade runs with that eye as well. A high
  range that keeps the low range's shaping is not built.
- The crossings miss more than the eye, all reported and not judged
  (Crossed corners). At ss_low_rc the high range's least bandwidth is 1.19
  GHz against 1.2 GHz, and pa1's tail, pa2's tail, pkdet's xnt and xmt and
  both slicers' xmb0 keep less than 50 mV over Vdsat, because the bias
  current there is 1.59 times its tt value and every tail mirrored from vbn
  loses margin with the poly. At ff_hot vcmref's xmmirror keeps 41.1 mV. At
  ff_high_rc the 800 mVppd code lies 0.90 dB beyond the end of the
  dB-linear window, against window_margin's 3 dB. Tails that follow the load
  resistors' corner and more attenuation at code 255 with high passives are
  not built.
- The RC replica runs every clk250 cycle in service as well as during the
  search, and draws 0.32 to 0.35 mA at the crossings (rccal bench,
  schematic, ``make crossings`` on 0fc6aa2, a bench that the CI run does
  not run), about 0.3 pJ/bit of the lane's energy. Stopping it once the
  search has ended needs one more control from the logic (Design notes,
  Shaping trim and RC calibration).
- The shaping code is chosen once, against the replica at the temperature
  of bring-up, and holds until a restart.
- The regulated swing follows the detector's flip point. For the lane's own
  stimulus the detector's slope is a third or less of its slope for a steady
  input, so an offset in pkdet or pdcomp moves S three to four times as far
  as the swing_spread row suggests (Design notes, Regulated swing over the
  corners).
- Only the VGA with its NEG is drawn. Every other block is a schematic with
  estimated wire loads, the drawn slicer is not built yet, and the VGA's DRC
  does not run the antenna rules.
- 180 bits a corner show that the data path works. They set no bound on the
  error rate, and the model's BER estimate rests on the Gaussian noise and
  the 2 ps rms of jitter that it assumes.
