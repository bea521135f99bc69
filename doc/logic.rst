Lane logic
==========

The logic brings the lane up after power-up and then keeps its gain. It
calibrates the two slicers' offsets, sets the post-amplifiers' shaping code
against an RC replica, closes the AGC loop around the peak detector's
comparator, chooses the front end's gain range, retrains once in the other
range when the code pins in service, flags a loss of signal, widens the demux
bytes to 16-bit words and checks a PRBS7 pattern. It is synthesisable SystemVerilog in ``rtl/``, one module a
file, on a single clock, clk250 (4 ns). A word strobe every second cycle
paces the counters, so a word clock is 8 ns.

rst_n comes from outside the logic. It is the lane's power-up reset, the
DCOC's precharge and the divider's reset, so clk250 is stopped while it is
low. Every flop is reset asynchronously, the release goes through a two-flop
synchroniser, and the release starts the sequencer. The logic never resets
anything on the analog side.

Ports
-----

================  ===  ==========================================================
Port              Dir  Meaning
================  ===  ==========================================================
clk250            in   250 MHz from the demux, captured on its rising edge
rst_n             in   lane power-up reset
data[7:0]         in   demux bits, data[0] oldest, even bits from slicer A
pd_high           in   pdcomp decision, 1 when S is above the flip point
rc_high           in   RC replica's comparator, 1 when the replica is slower than
                       its target at the present shape code
agc_code[7:0]     out  IDAC code, 0 is the highest gain
gain_range        out  front end's range_hi, 1 for the high-gain range
trim_a, trim_b    out  6-bit slicer trims, a higher code raises the threshold
pa_mute           out  pa2 muted and DCOC held, for the offset calibration
shape[1:0]        out  shaping code of the post-amplifiers' load capacitance and
                       of the RC replica
word[15:0]        out  16-bit word, word[0] the oldest bit
word_valid        out  one cycle in two, with each new word
reg_write         in   register write strobe, one cycle
reg_addr[4:0]     in   register address
reg_wdata[15:0]   in   write data
reg_rdata[15:0]   out  read data, registered two cycles after reg_addr
ready             out  the lane is trained and tracking
cal_fail          out  a slicer's trim search found no crossing
cal_timeout       out  the calibration did not finish in time
agc_settled       out  the AGC loop is settled (live)
agc_timeout       out  training did not settle in time
prbs_lock         out  the PRBS7 checker is locked
los               out  loss of signal, the code has pinned at an end that the other
                       range cannot lift, or training timed out at an end
================  ===  ==========================================================

agc_code, gain_range, trim_a, trim_b, pa_mute, shape and ready leave from
flops, a cycle after the logic decides them, so their port paths hold no
logic. rc_high is
launched on clk250's falling edge like pd_high and carries the same input
delays in the flow.

Bring-up sequence
-----------------

The sequencer has five states. Each step counts its own word clocks.

=======  =======  ===================================================  ===========  ===========
Step     pa_mute  Ends when                                            Time-out     Flag
=======  =======  ===================================================  ===========  ===========
BIAS     low      the bias wait has passed (4096 words)                none         bias_done
CAL      high     both trims are found, or a search finds no crossing  2048 words   cal_fail,
                                                                                    cal_timeout
TRAIN    low      agc_settled is asserted                              9728 words   agc_timeout
READY    low      a pin that the other range can lift (retrain), or    none         ready
                  restart
FAULT    low      restart only, the code and trims hold                none         the step's
=======  =======  ===================================================  ===========  ===========

TRAIN runs once after calibration and again for each retrain from READY
(Retrain in service, below). Its time-out is AGC_LIMIT plus RANGE_WAIT, 8192
and 1536 words by default, so a range change never eats into the search.

The shaping search runs beside the sequencer from the same release and
restart, and it ends long before the bias wait does.

During the bias wait pa_mute stays low, so the DCOC settles in closed loop at
the start code while the coupling network charges. The wait of 4096 words is
32.8 us, which is 15 closed-loop DCOC time constants at the slowest corner
(74 kHz, front_ac, clean-clone CI run of 85b195e) and 11 time constants of
the 3 us coupling network. The bias wait is
a plain count, so it cannot hang and needs no time-out. A failed or timed-out
step stops in FAULT with its flag set, and writing the restart bit starts
again from BIAS. While the trims are forced from the registers the CAL step
is skipped. While agc_code is forced, the loop still runs on pd_high against
the forced code, so training ends in agc_timeout unless that code holds S at
the flip point.

The sequencer marks each limit when the step's word count equals it, a cycle
later, because an equality test is far shorter than a 16-bit compare. A
limit written below the running count is therefore met only when the count
saturates at 65535 words, so limits should be written during the bias wait
or followed by a restart. The training limit is summed a byte a cycle from
the two registers and saturates at 65535, so no 16-bit adder sits on a
timing path, and it follows a write three cycles late.

Offset calibration
------------------

``offset_cal`` runs with pa_mute set, when both slicers see a true zero at the
operating common mode. It searches both 6-bit trims at once with a fixed
direction:

1. Both trims start at code 0, the lowest threshold, where a slicer gives
   mostly ones.
2. After each code change we wait 10 cycles for the registered trims, the
   trim DAC, the slicer, the demux and the registered byte counts, then count each slicer's ones over 16 cycles, which is 64
   decisions (slicer A on data[0,2,4,6], slicer B on data[1,3,5,7]).
3. A slicer whose count is 32 or fewer keeps its code. Otherwise its code
   steps up by one and the search repeats.

A slicer that gives 32 ones or fewer already at code 0, or still more than 32
at code 63, has no crossing and sets cal_fail. Its trim is left at that end,
the nearest the DAC can get. The search takes 27 cycles a code, at most 864
words for all 64 codes. The slicer_offset deck reproduces exactly this rule.

Shaping search
--------------

``shape_cal`` sets the 2-bit shaping code from the RC replica, which the
same code switches. It starts at the release of reset and again at each
restart, in parallel with the bias wait:

1. The code starts at 3.
2. After each code change we wait 8 cycles at the ports, then count rc_high
   over the next 16 cycles.
3. A code with fewer than 8 highs is kept. Otherwise the code steps down by
   one and the search repeats.

Code 0 is kept when the replica is slow at every code. The kept code then
holds until a restart. Inside the logic the wait is 10 cycles, because the
shape output flop and the rc_high input flop each add one, so the count
takes exactly the rc_high decisions launched 8 to 23 cycles after shape
changes at the port. A code takes 27 cycles with the decision, so the search
ends within 108 cycles (54 words) of the release. Its paths are a 4-bit
cycle count, a 5-bit count of highs and a 2-bit step, well inside a cycle at
the slow corner.

shape is 0 in reset and takes code 3 at the first edge after the release,
so the first code gets the same wait as the others. The reset value is 0
rather than 3 for timing, because a set-type flop's clock to Q at the slow
corner made the shape port the worst path (Design notes, Logic timing).

While the shape override is set, shape follows SHAPE_OVERRIDE and the search
still runs, but the replica then sees the forced code. A search that ran
under the override must be repeated with a restart once the override is
cleared.

AGC loop
--------

``agc_loop`` integrates pd_high in a 12-bit accumulator whose top 8 bits are
agc_code. pd_high high means S is too large, so the code rises toward lower
gain. The loop makes one decision per update period: up when pd_high was high
in more than half of the cycles of the period after a blanking time, down
otherwise, so it settles where the detector is high half the time. That is how
the model measures the detector's flip point on transistors, with the lane's
own stimulus. The decision adds or subtracts a step, saturating at both ends.

Training starts at code 128 with the coarse step of 8 codes. The first
reversal of the decision takes one fine step (1 code) and switches to the
fine step. 12 equal fine decisions in a row bring the coarse step back, so a
swing step in service settles again without a restart.

=========================  ============================  =================
Setting                    Default                       Register
=========================  ============================  =================
start code                 128                           AGC_START
coarse update period       32 words                      AGC_PERIOD[7:0]
fine update period         81 words                      AGC_PERIOD[15:8]
coarse step                128 (8 codes)                 AGC_STEP[7:0]
fine step                  16 (1 code)                   AGC_STEP[15:8]
blanking after an update   16 words                      AGC_SETTLE[7:0]
settling window            4 fine updates                AGC_SETTLE[11:8]
run that restarts coarse   12 equal fine decisions       AGC_SETTLE[15:12]
training time-out          8192 words, plus RANGE_WAIT   AGC_LIMIT
range margin               61 codes                      RANGE_MARGIN
wait after a range change  1536 words                    RANGE_WAIT
pin time                   1024 words                    LOS_WAIT
=========================  ============================  =================

Steps are in 1/16 of a code, the accumulator's lowest four bits.

Rates
~~~~~

The peak detector's hold node attacks with a time constant of about 99 ns
and droops at a fixed rate (the typical plant's ``attack_ns`` of 99.3 ns and
``droop_mvppd_per_ns`` of 2.9 mVppd/ns, from the model bench's transistor
runs at tt). After a code change that lowers
S, pd_high keeps reporting the old peak until the hold node has drooped to
the new one. The blanking time must therefore cover the droop of one coarse
step at the flip point::

    blank_words x 8 ns x droop_mvppd_per_ns  >  flip x (10^(8 g / 20) - 1)

with g the gain a code near the flip in dB. At 0.35 dB a code one coarse step
moves S from 414 to 300 mVppd, which takes 39 ns to droop. The default
blanking of 16 words is 128 ns (375 mVppd of droop) and includes the two
cycles from agc_code to the captured pd_high. A fine step moves S by about
12 mVppd, which droops in 4 ns.

A decision counts pd_high over 2 (P - B) - 3 cycles, with P the update
period and B the blanking in use, both in words. Three cycles go to the
registered start of the count, the period end registered a cycle ahead and
the registered majority. With the defaults the fine window is 2 (81 - 16) - 3
= 127 cycles, exactly one repeat of the lane's PRBS7 at 8 bits a cycle, so
every fine decision counts each cycle of the pattern once, whatever its
phase. Its majority then depends on S alone and is exact: the code dithers
between the two codes around the flip point. The earlier fine period of 80
words gave 125 cycles, so each decision missed 2 of the 127 cycles and the
missed pair moved with the phase. A decision near the flip point could then
turn on which cycles were missed, about one vote in 60. The coarse window is 29 cycles, so a coarse
search may stop a code or two early, and the fine step corrects it.

Training must settle within the 4096-word training row. After the first
decision's wait of 64 words, the coarse search from code 128 reaches either
end in at most 16 updates (512 words). The reversal leaves the code within
8 codes of the flip point, so the fine walk takes at most 8 updates
(648 words), and the settling window 324 words, about 1550 words in one
range. A range change adds RANGE_WAIT and a second search, so the worst case
is about 3650 words, for a swing that rails at code 0 in the low range. Over
40 log-spaced swings from 60 to 800 mVppd the worst was 1264 words on the
typical plant (78.3 mVppd, every swing in the low range) and 3154 words on
the ss_low_rc plant (116.6 mVppd, one of 12 swings that take the high range),
logic bench at c114714 (``train_sweep`` and ``train_sweep_ss_low_rc``).

Settled
~~~~~~~

The loop is settled when, over the last window of 4 fine updates, the codes
span 2 LSB or less and the decisions took both values (pd_high high in most
cycles of some periods and not of others). Because the decisions are exact, this holds in
the NEG's knee too, where a code moves the gain by only 0.14 dB (ff_cold's
60 mVppd code lies there): the code still dithers by one code. A code pinned
at either end never sees both decisions, so it never counts as settled. A
swing below the extended range pins the code at 0 in the high range and ends
in agc_timeout, with los raised.

Every step of the loop is pipelined so that no path holds more than a few
gate delays at the kit's slow corner (Design notes, Logic timing). The
majority of pd_high, the end of the period and the run and window counts
are registered a cycle ahead of the decision. The step goes through the
accumulator in three cycles (low half, high half with the carry or borrow,
then saturation), and the window takes three more (compare, take in, span).
agc_code at the port follows a decision by four cycles and agc_settled by
six, which is nothing against an update period of 32 words or more. An
update waits while a step is still in the accumulator.

First decision
~~~~~~~~~~~~~~

During calibration the detector sees only pa2's mute output, so its hold
node is close to zero when mute is released. With an attack of about 99 ns
the hold reaches only 72 % of the peak by the end of a 128 ns blanking, and
a swing above the flip point at the start code can read low in the first
window. The first decision then asks for more gain, and the coarse search
runs the wrong way before it turns. Without a wait, the swing of
315.7 mVppd saw pd_high high in only about half the cycles of its first
window, so the first decision took the code from 128 to 120 and the fine
step then walked it back up to 132. It took 1970 words to settle, the worst
of the 40-swing sweep (the same sweep run on the logic before the wait was
added, typical plant).

The loop is therefore held at the start code for four blanking times after
mute is released (64 words, 512 ns, about five attack time constants at the
default blanking) before its first update period starts. The hold uses the
blanking in use, so it scales with AGC_SETTLE[7:0]. 315.7 mVppd then settled
in 772 words, and train_300 in 772 words against 1026 before (logic bench).
train_300 takes 812 words with the fine period of 81 words and the wider VGA
(logic bench at c114714).

Clamps
~~~~~~

A few register values would starve a decision or outlast the time-out, so
the loop and the sequencer use a clamped value in their place. Every
register still reads back what was written.

=====================  ==============================================  ===========================
Setting                Value in use                                    Why
=====================  ==============================================  ===========================
update periods         the written period, or 4 words if it is less    a period of 0 would never
                                                                       end
blanking               the written blanking or half the period in      a blanking near the period
                       use, whichever is smaller, coarse and fine      leaves a cycle or two to
                       separately                                      count, and none at or
                                                                       above it
settling window        the written window, or 2 fine updates if it is  one update holds one
                       less                                            decision, never both
training time-out      AGC_LIMIT + RANGE_WAIT, saturating at 65535     a range change waits
                                                                       RANGE_WAIT inside training
=====================  ==============================================  ===========================

For example AGC_SETTLE written with 255 blanking words gives 16 words of
blanking in coarse updates and 40 in fine ones, and a blanking of 80 words
(the fine period less one) gives 16 and 40 as well. The shortest decision
then counts 2 (4 - 2) - 3 = 1 cycle, so every decision sees at least one
cycle. The clamp used to act only on a blanking at or above the period, and
a blanking of the period less one passed it and left no cycle to count. At
300 mVppd every decision then asked for more gain, the code ran to 0, the
range rose on a strong line and training ended in agc_timeout.

The range of each setting in which the training row holds is given in the
datasheet (Registers). The clamps only keep a decision and the time-out
alive. A blanking that is shorter than the detector's droop after a coarse
step, or steps of a code or less, still give slow or wrong decisions.

Gain range
~~~~~~~~~~

The front end has two gain ranges, selected by gain_range (range_hi), and
the high range adds about 5 dB at code 0 (5.05 dB at tt, model, CI run of
0fc6aa2). gain_range
is 0 after reset and after a restart. In the first training it rises in
either of two ways:

1. At the first reversal of a coarse search in the low range, when the code
   there is below RANGE_MARGIN (61 codes by default). The flip point lies
   within one coarse step above that code, so the low range would settle
   within the margin of code 0.
2. When the loop asks for more gain with agc_code already at 0, the rail
   that a swing below the low range's reach runs into. In a coarse search
   from code 128 that is the decision after the one that reached code 0.

We keep a margin because a lane trained just above code 0 has little room
left. A fade of about 2 dB used to pin it at code 0 while its data were
still clean, and at ss_low_rc a legal step from 800 to 60 mVppd did the
same. With the retrain (below) such a pin costs a retrain and no los, and
the margin makes it rarer.

The default is 61 codes, 6 dB of the low range's gain at tt. The model
prints the margin in dB at each corner (``range_margin_db``, the gain at code
0 over the gain at RANGE_MARGIN in the low range at 100 MHz): 6.03 dB at tt,
4.86 at ss_hot, 7.93 at ss_cold and 6.36 at ff_cold (model bench, CI run of
0fc6aa2), and 6.97 at ss_low_rc (``make plant-ss-low-rc`` on c26ec3e). The
coarse grid from code 128 runs 72, 64, 56, so the range rises for a flip
point below code 64. The specification's 60 mVppd flips at codes 74, 88, 68
and 74 of the low range at the four locked corners, so it stays there, with
ss_cold's 4 codes the closest.

The margin trades against the high range's eye. pa1's bypass in the high
range takes away part of its peaking, so a line that the margin sends there
sees more ISI. At the crossings ff_hot and ss_low_rc 60 mVppd trains in the
high range, where the model's eye is 17.9 and 16.4 % of S (make crossings on
0fc6aa2). Before the VGA's pairs were widened, 60 mVppd flipped at codes 50
to 56, and a margin of 6 dB (58 codes then) sent it to the high range at tt,
where the eye fell to 16.3 % (model bench at tt, commit a6f9471), so the
margin was held at 48 codes until the gain rose.

After either rise the loop is held at the start code for RANGE_WAIT words
(1536 words, 12.3 us by default). The offset ahead of the DCOC rises by the
range step (Plant and training) and the DCOC must take that step out before
the detector is read again. Its lower corner is 97 to 171 kHz over the
corners (front_ac), so five time constants take up to 8.2 us. The loop then
starts a new coarse search from the start code.

The range rises at most once in the first training, and never by these rules
in a retrain. A swing below the extended range rails at code 0 in the high
range too, and training ends in agc_timeout with gain_range set and los
raised.

While the range override (CONTROL[5]) is set, gain_range follows
CODE_OVERRIDE[8]. While the range or the code is forced, the automatic rise
and the retrain are off, so a loop that rails at code 0 ends in agc_timeout.

Some examples on the typical plant (logic bench at c114714). 17.5
mVppd rails at code 0 in the low range, the range rose 611 words into
training and the loop settled at code 30 of the high range 3247 words after
mute (``range_change``, with 220 mV of front-end offset ahead of the DCOC).
36.6 mVppd, whose low range would settle 14 codes below the margin, reversed
at code 40, the range rose there and the loop settled 3251 words after mute
(``margin_rise``).

RANGE_WAIT matters for the first decisions after the change. With it written
as 0 in ``range_change``, the offset step that the DCOC was still taking out
made the detector read high at code 128, and the coarse search ran up to code
144 before it turned. The loop still settled, in 2729 words, because the
step decays in about 150 words at tt, so neither the data nor the settled S
showed it. The bench fails that run on the code rising above the start code
(``test_range_change_needs_its_wait`` in the unit tests).

Retrain in service
~~~~~~~~~~~~~~~~~~

In READY the loop keeps tracking. When agc_code sits at an end for LOS_WAIT
words (1024 words, 8.2 us by default) at an end that the other range can
lift, the lane retrains once in that range:

=================  ================  ===================================
Pinned at          Range in use      Then
=================  ================  ===================================
code 0             low               retrain in the high range
code 255           high              retrain in the low range
code 0             high              los rises
code 255           low               los rises
=================  ================  ===================================

A retrain leaves READY for TRAIN, so ready falls and the PRBS7 checker stops.
The range switches and the loop is held at the start code for RANGE_WAIT
words, as after a rise in the first training, and then searches from the
start code with the usual rules. When it settles the lane is ready again.
SERVICE[1] is high during the retrain, and SERVICE[15:8] counts retrains
(saturating at 255, cleared by reset and by the counter-clear bit, not by a
restart). SETTLE_WORDS then holds the retrain's own words.

The logic never retrains twice for one pin. During a retrain the range is
fixed, and a code pinned at either end for LOS_WAIT raises los. A retrain
that times out (AGC_LIMIT + RANGE_WAIT from its start) ends in FAULT with
agc_timeout, like any training. Once the lane is ready again, a new pin is
judged afresh by the table above.

For example, on the typical plant a lane trained at 62.2 mVppd settled at
code 58 in the low range. A fade to 24.3 mVppd (8.1 dB) at word 8000 pinned
the code at 0, the lane retrained in the high range and was ready again 2313
words after ready fell, at code 25 with no error and no los (``fade``). On the
ss_low_rc plant, whose low range reaches only 69.7 mVppd, a step from 800
to 60 mVppd retrained the same way and settled again 4979 words after the
step (``step_800_60_ss_low_rc``).

Loss of signal
~~~~~~~~~~~~~~

los rises in three cases:

* in READY, when the code has sat for LOS_WAIT words at an end that the
  other range cannot lift (0 in the high range, 255 in the low range),
* during a retrain, when the code has sat at either end for LOS_WAIT words,
* in FAULT, when training or a retrain timed out with the code at 0 or 255.

In READY and during a retrain los falls as soon as the code leaves the end.
In FAULT it holds until a restart. A good line therefore never raises los.
A line that the other range can still regulate costs a retrain and 2300 to
3000 words without ready, but no los.

A swing that drops in service first walks the code to its end (12 fine
decisions bring back the coarse step, then the coarse search runs), so the
first pin follows the drop by that walk plus LOS_WAIT. On the typical plant a
loss from 300 mVppd to nothing but crosstalk at word 8000 retrained 2438
words after the drop, pinned at code 0 of the high range and raised los 5515
words after the drop. The retrain timed out 9728 words after it began and
the lane stopped in FAULT with los held (``true_loss``). A loss to nothing
at all during the first training timed out with the code at 0 in the high
range, and los rose a word after agc_timeout (``loss_in_training``).

Gearbox
-------

``gearbox`` packs two consecutive bytes into a word with the older byte in
word[7:0], so word[0] is the oldest bit. word_valid is high in the cycle
after each word is written, every second cycle.

PRBS7 checker
-------------

``prbs7_check`` checks x^7 + x^6 + 1 on each word, once the lane is ready.
While hunting, its register is fed with the received bits, so it
synchronises itself. Four error-free words in a row (64 bits) give lock.

A fed register counts one line error three times, at the bit itself and again
6 and 7 bits later. After lock the register therefore runs free on its own
sequence, and each line error counts exactly once. The rules are:

- The error counter (16 bits) and the bit counter (32 bits) count only while
  locked, saturate, and are cleared by the counter-clear bit.
- Lock drops when a window of 16 words (256 bits) holds 8 errors or more.
  Windows are fixed and counted from lock, and the errors of the window that
  drops lock are counted.
- Garbage (about half the bits wrong) drops lock within a few words.
- A word's errors pass a short pipeline (mismatch, half counts, the word's
  count) before they reach the counters, and each upper part of a counter
  follows the part below it a cycle later. A read can therefore show a lower
  part's wrap a cycle before the upper part steps.

Registers
---------

Every register is 16 bits. The bus is registered on entry, so a write takes
effect at the second clk250 edge after reg_write is presented and read data
follows reg_addr by two cycles.
The registers are reset with the rest of the logic, so a write lands during
the bias wait at the earliest.

=======  ==============  ===  ============================================================
Address  Name            R/W  Fields (reset value)
=======  ==============  ===  ============================================================
0x00     CONTROL         RW   [0] restart, [1] counter clear (ERRORS, BITS and the retrain
                              count; both self-clearing, read 0),
                              [2] agc_code override, [3] trim override, [4] shape
                              override, [5] range override (0)
0x01     CODE_OVERRIDE   RW   [7:0] agc_code while the code is overridden, [8] gain_range
                              while the range is overridden (128, 0)
0x02     TRIM_OVERRIDE   RW   [5:0] trim_a, [13:8] trim_b while overridden (32, 32)
0x03     BIAS_WAIT       RW   words of bias wait (4096)
0x04     AGC_START       RW   [7:0] start code of training (128)
0x05     AGC_PERIOD      RW   [7:0] coarse, [15:8] fine update period in words, 4 at least
                              in use (32, 81)
0x06     AGC_STEP        RW   [7:0] coarse, [15:8] fine step in 1/16 code (128, 16)
0x07     AGC_SETTLE      RW   [7:0] blanking words, half the period at most in use,
                              [11:8] settling window in fine updates, 2 at least in use,
                              [15:12] equal decisions that restart coarse (16, 4, 12)
0x08     CAL_LIMIT       RW   calibration time-out in words (2048)
0x09     AGC_LIMIT       RW   training time-out in words, RANGE_WAIT added (8192)
0x0A     SHAPE_OVERRIDE  RW   [1:0] shape while overridden (0)
0x0B     RANGE_WAIT      RW   words the loop is held after a range change (1536)
0x0C     LOS_WAIT        RW   words at an end of the code range before a retrain or los
                              (1024)
0x0D     RANGE_MARGIN    RW   [7:0] codes from code 0 within which training takes the
                              high range (61)
0x10     STATUS          R    see below
0x11     AGC_CODE        R    [7:0] agc_code, [8] gain_range, both as driven
0x12     CAL_TRIMS       R    [5:0] trim A, [13:8] trim B found by the calibration
0x13     SETTLE_WORDS    R    words of the last training or retrain until agc_settled
0x14     ERRORS          R    PRBS7 errors while locked
0x15     BITS_LOW        R    bits checked while locked, [15:0]
0x16     BITS_HIGH       R    bits checked while locked, [31:16]
0x17     RC_SHAPE        R    [1:0] shape code found by the search, the code on trial
                              while STATUS[14] is low
0x18     SERVICE         R    [0] los, [1] retrain under way, [15:8] retrains since reset
                              or the last counter clear, saturating
=======  ==============  ===  ============================================================

The bit counter is live, so read BITS_HIGH, BITS_LOW and BITS_HIGH again,
and repeat if the high half changed.

=====  ==============
Bit    STATUS
=====  ==============
0      ready
1      cal_fail
2      cal_timeout
3      agc_settled
4      agc_timeout
5      prbs_lock
6      bias_done (the step is past BIAS)
7      calibration finished
8      slicer A failed
9      slicer B failed
10     fine step in use
13:11  step (0 BIAS, 1 CAL, 2 TRAIN, 3 READY, 4 FAULT)
14     shaping search finished
15     gain_range as driven
=====  ==============

STATUS keeps the meaning that each bit was published with. For a while bit 6
carried los, which broke a host that read it as bias_done, so los moved to
SERVICE[0] with the retrain flags, and bit 6 is bias_done again.

Plant and training
------------------

The logic trains against a behavioural plant of the lane (``sabagc/plant.py``),
one step a clk250 cycle. The plant reads its figures from a parameter file.
S follows the file's table against code and line swing, and the DCOC leaves
o_raw/(1+A) of a front-end offset in use and holds in mute. The detector
attacks, droops and flips as measured. The slicers decide against their
trimmed thresholds with noise, on pa2's mute output in mute and in use on
the victim's PRBS7, each bit at +S/2 or -S/2 on the offset left by the
DCOC. A case therefore loses bits, and lock, when S is too small against the
offset and the noise. Below the table's least line swing, S scales with the
swing, because the front end is linear there, down to nothing at 0 mVppd.
The detector takes the envelope row of the nearest line swing, and the
lowest row for no line at all.

A case can keep the aggressors running below the table (``crosstalk``). The
table's rows are measured with both aggressors at 800 mVppd, so the line
through its two lowest rows meets 0 mVppd at what the crosstalk alone leaves,
about a fifth of the 60 mVppd row at every code of the typical plant (125
mVppd at code 0 of the low range, 200 mVppd in the high range, against the
flip point of 307 mVppd). Below the table S then runs from that row down to
the crosstalk alone. At the slicers the crosstalk's share is taken out of
the victim's bits and added as a seeded uniform draw within its own half
swing, so it carries none of the victim's data. At 0 mVppd the detector and
the slicers see only that share, the offset left by the DCOC and the noise.

Both gain ranges are in the plant. ``[swing] range_step_db`` gives the high
range's gain over the low range's at each code of the table, and the high
range's S is the low range's times 10^(step/20), with the step interpolated
in dB between codes. The plant follows the logic's gain_range each cycle.
While the range is high, the front-end offset ahead of the DCOC is a case's
``range_offset_ratio`` (1.9 by default) times its own, and the DCOC moves to
the new correction with its closed-loop time constant (1.23 us, 154 words, at
the typical plant's 129 kHz), so a range change shows up at the slicers and
in the detector until the DCOC has settled. The ratio is an estimate: the
VGA's offset current rises about 1.45 times with the range legs, and pa1's
bypass takes its degeneration from 76 to about 17 ohm a leg, which raises
its DC gain about 1.3 times at its gm of 5.6 mS. The bypass gives only 1.4
to 2.1 dB at 100 MHz, but the offset sees the DC gain.
``least_regulated_swing`` gives the least swing that code 0 of the high
range brings to the flip point, the least that the lane can train at, unless
it is asked for the low range.

The RC replica's rc_high at each shape code comes from the file's ``[rccal]``
table (``high``, four values of 0 or 1 for codes 0 to 3), and the plant
returns it for the logic's present code every cycle. A case can replace the
table. The model measures the table at each corner from one transient of the
replica (``sabagc/rccal.py``), and the typical plant carries the one that
the model measured at tt, high at codes 2 and 3, so the search keeps code 1.

``sabagc/training.py`` compiles the RTL and the testbench once per folder with
Icarus and runs the cases in cocotb. The harness wakes once a word, at every
second falling edge of clk250, reads the logic's outputs, steps the plant two
cycles and hands both cycles' data, pd_high and rc_high to the testbench, which
presents them on the two falling edges. The second cycle of a word therefore
sees the logic's outputs one cycle late. That is well inside every wait of
the logic. A case of 15000 words takes about 3 CPU seconds.

The second plant, ``tests/cases/plant_ss_low_rc.toml``, is the one that the
model writes at the ss_low_rc crossing (ss transistors, low passives,
1.71 V, 105 C). Its low range regulates down to 69.7 mVppd only, so it is
where the range rules earn their keep. Both plant files are generated: after
a change to the circuit, ``make plants`` runs the model at tt and at
ss_low_rc and writes both (``make plant`` and ``make plant-ss-low-rc`` run
one each).

Logic bench
-----------

The logic bench (``bench/logic/bench.py``, bench ``logic`` in the sign-off)
runs its cases on the typical plant, ``tests/cases/plant_tt.toml``, and the
sweep, the step and the service and register cases on the ss_low_rc plant as
well. It fails when either file or its ``[rccal]`` table is missing. It prints
``case_NAME_pass`` for each case on the typical plant and
``case_NAME_ss_low_rc_pass`` on the ss_low_rc plant, ``failures`` (the
count of failed cases on both) and ``reset_unknown_bits``.

Every case that trains checks that los never rose and that the logic never
retrained, as well as the conditions below. "As train_60" means ready,
settled within 4096 words, S within 10 % of where the plant's detector turns
and the trims at the plant's crossing.

Cases on both plants:

=====================  ==========================================  ===========================================
Case                   Stimulus                                    Passes when
=====================  ==========================================  ===========================================
train_sweep            40 log-spaced swings, 60 to 800 mVppd       each as train_60, locked with no errors
swing_step             60, 800 from word 8000, 60 from 12000       settles again at each swing, S within
                                                                   10 %, ready held, locked at the end of
                                                                   each swing with no errors, range held in
                                                                   service
true_loss              300 mVppd, then crosstalk alone from word   ready before, one retrain with the range
                       8000                                        rising at it, los rises once 1024 to 1032
                                                                   words after the code pins at 0 in the
                                                                   high range and never falls, agc_timeout
                                                                   9728 words after the retrain began, FAULT,
                                                                   SERVICE reads los without the retrain bit
fade                   a swing whose low range settles 12 codes    ready before in the low range above the
                       above RANGE_MARGIN, then from word 8000     margin, ready falls once and rises once,
                       the geometric mean of the least swings of   the range rises at the fall, one retrain,
                       the two ranges                              no los, settled again with S within 10 %,
                                                                   locked with no errors at the end
step_800_60            800 mVppd, 60 from word 8000                one retrain where the low range cannot
                                                                   reach 60 mVppd and none where it can,
                                                                   no los, settled again, S within 10 %,
                                                                   locked with no errors
step_800_below_low     800 mVppd, then from word 8000 the          one retrain into the high range, no los,
                       geometric mean of the least swings of the   settled again, S within 10 %, and with
                       two ranges                                  the counters cleared during the retrain
                                                                   (the data are lost while the code walks
                                                                   down 33 dB), locked with no errors
loss_in_training       300 mVppd, nothing from word 4700, after    agc_timeout 9728 words after mute, the
                       mute and before training settles            code at 0 in the high range, los rising
                                                                   with agc_timeout and held in FAULT
blanking_fine          300 mVppd, blanking of 80 words (the fine   as train_300 without its word limit,
                       period less one)                            AGC_SETTLE and AGC_PERIOD read back
blanking_coarse        300 mVppd, blanking of 31 words             as blanking_fine
range_wait_near_limit  the range case's swing, RANGE_WAIT of 8000  as train_60 within AGC_LIMIT +
                       words against AGC_LIMIT of 8192             RANGE_WAIT, the range rises once, the
                                                                   loop holds through the wait, both
                                                                   registers read back
margin_rise            a swing whose low range would settle 14     as train_60, the range rises once before
                       codes below RANGE_MARGIN                    ready, at a code between 0 and the margin,
                                                                   the code never at 0 before it
=====================  ==========================================  ===========================================

Cases on the typical plant alone:

==================  ==========================================  ===========================================
Case                Stimulus                                    Passes when
==================  ==========================================  ===========================================
train_60 ... 800    60, 120, 300 and 800 mVppd                  as train_60, and train_300 settled within
                                                                985 words (half the 1970 that the sweep's
                                                                worst took without the first decision's
                                                                wait)
train_knee          the swing whose code in the high range      as above
                    lies where a code moves the gain 0.14 dB
                    or less
front_offset        60 mVppd with 220 mV of front-end offset    as above
                    at the slicers before the DCOC (3.5 sigma
                    of the VGA's offset current at code 0)
unequal_offsets     +12 mV on slicer A, -9 mV on slicer B       as above, each trim at its own crossing
shape_all_high      300 mVppd, the replica slow at every code   as train_300, shape 0, each code held 27
                                                                cycles (13 or 14 words)
shape_all_low       300 mVppd, the replica fast at every code   as train_300, shape 3
range_change        the geometric mean of the least swings      as train_60, the range rises once during
                    that the two ranges regulate, with 220 mV   training with the code at 0, the code
                    of front-end offset ahead of the DCOC       holds the start code for RANGE_WAIT words
                                                                and never rises above it before ready,
                                                                locked with no errors, STATUS[15] and
                                                                AGC_CODE[8] read 1
loss_of_signal      300 mVppd, then half the least swing that   ready before, one retrain with the range
                    the high range regulates from word 8000,    rising at it, los rises once 1024 to 1032
                    300 from word 15000                         words after the code pins at 0 in the
                                                                high range and falls once after the swing
                                                                returns, ready again in the high range
                                                                with S within 10 %, and with the counters
                                                                cleared as the swing returns (the data
                                                                are lost while ready stands), locked with
                                                                no errors and no retrain counted
blanking_held       300 mVppd with 255 words of blanking        as train_300 without its word limit,
                                                                AGC_SETTLE reads back
periods_held        300 mVppd, AGC_PERIOD written 0             settled within AGC_LIMIT, S within 10 %,
                                                                AGC_PERIOD reads back 0
window_held         300 mVppd, settling window written 0        as periods_held, AGC_SETTLE reads back
below_range         half the least swing that code 0 of the     agc_timeout with the code at 0 and the
                    high range can regulate                     range high, los rising with agc_timeout
cal_fail_low/high   a slicer offset beyond each end of the      cal_fail, not ready, no los
                    trim range
cal_timeout         CAL_LIMIT of 64 words                       cal_timeout, not ready
prbs_lock_clean     the 60 mVppd run                            locked, no errors, bits counted
prbs_errors         five single errors, two a word apart        exactly five counted, lock held
prbs_garbage        random bits from word 8000                  locked before, unlocked after
gearbox_order       the 60 mVppd run                            every word holds the sent bytes in order
overrides           code 200, the high range, trims 10, 50 and  outputs forced, no calibration, the
                    shape 2 forced                              search never reaches shape
restart             restart written after ready                 ready drops, calibrates again, ready again,
                                                                the search runs again to the plant's code,
                                                                STATUS[6] reads 1
==================  ==========================================  ===========================================

The figures below come from the logic bench at commit c114714
(``python3 bench/logic/bench.py``, the command that ``signoff sim
signoff/lane.toml logic --corner tt`` runs), on the two plant files in
``tests/cases``. They are RTL runs around the behavioural
plant, not transistor runs. Every case passed on both plants (failures 0,
reset_unknown_bits 0), in 111 CPU seconds.

===========================================================  ===============  ===============
Figure                                                       typical          ss_low_rc
===========================================================  ===============  ===============
train_sweep, worst settling (words) at the line (mVppd)      1264 at 78.3     3154 at 116.6
train_sweep, swings that took the high range                 0 of 40          12 of 40
swing_step, settling again at 800 and back at 60 (words)     1557, 1554       1439, 1615
true_loss, drop to the retrain and to los (words)            2534, 5611       2343, 5420
fade, line before and after (mVppd), code before             57.3 to 17.5,    150.4 to 39.0,
                                                             72               71
fade, ready low during the retrain (words)                   2637             2637
step_800_60, retrains and settling again (words)             0, 1655          0, 1658
step_800_below_low, retrains and settling again (words)      1, 5249          1, 5028
blanking_fine and blanking_coarse, settling (words)          812, 812         1231, 1231
range_wait_near_limit, settling (words)                      9710             9709
margin_rise, line (mVppd), code at the rise, settling        36.6, 40, 3251   84.9, 40, 3250
===========================================================  ===============  ===============

The wider VGA lets the low range of the ss_low_rc plant reach 60 mVppd (at
code 14, in the knee), so step_800_60 needs no retrain on either plant, and
step_800_below_low steps below the low range's reach to keep the retrain
after a step in the bench. On the typical plant alone, train_60 settled in
648 words at code 74, train_300 in 812, range_change in 3247 at code 30 of
the high range, periods_held in 140 and window_held in 488. loss_of_signal
retrained 2534 words after the drop, raised los 1026 words after the code
pinned in the high range, dropped los when the swing returned and was ready
again in the high range.

Every run that does not force shape also checks the shaping search. shape must
leave 0 for 3 and step down through each code to the one that the rule gives on the
plant's table (``expected_shape`` in ``sabagc/plant.py``) and hold it,
RC_SHAPE must read that code and STATUS must show the search finished.

The reset test asserts rst_n with clk250 stopped, then runs the clock, releases
rst_n and watches 512 cycles. Every output bit that is ever X or Z counts in
``reset_unknown_bits``. ``make logic`` runs the bench as the sign-off does.

Power
-----

The flow bench prints two power figures for the routed logic. Both are
OpenSTA's report_power at the kit's typical Liberty (tt, 1.80 V, 25 C) on the
flow's final extraction, and they differ only in the switching activity.
``power_mw`` takes the activity of the logic in service from a simulation of
the routed netlist, and it is the figure that the logic_power row and the
energy goal read. ``power_default_mw`` is the flow's own figure, with
OpenSTA's default activity of one toggle in ten clock cycles at every input,
carried through the gates and flops.

After the flow has finished, the bench runs the routed netlist (``6_final.v``)
in Icarus with the kit's functional cell models, through the logic bench's
testbench and harness around the typical plant at 300 mVppd. A second root
module (``bench/flow/service_dump.sv``) starts the VCD 64 words after ready,
and the case runs 4000 words more, so the dump holds service alone: PRBS7
data, pd_high toggling and the AGC dithering by one code. OpenROAD then
reloads the routed design as the final report does (``flow/activity.tcl``),
reports power at the default activity, reads the VCD with
``read_vcd -scope tb_logic/lane_logic`` and reports power again, all into
``6_activity.rpt``. The run folder's ``power_sources.txt`` names the report and
section that each figure comes from.

The bench fails when any of these holds:

* fewer than 99 % of the cell pins took an activity from the VCD,
* the default-activity power of the reloaded design differs from the flow's
  by more than 1 %,
* ready dropped, or a watched port went X, during the dump,
* the data bits toggle more than 10 % away from PRBS7's 64/127 a cycle,
* pd_high toggled fewer than 10 times or agc_code changed fewer than 4 times.

The flops carry a unit delay and the gates none, so every clock edge reaches
every flop before any output moves. The simulation therefore sees no
glitches, and the activity figure leaves out the glitch power of the
combinational logic. The simulation and the second OpenROAD run add about
45 s to the flow bench.

The figures below come from the flow bench at tt in the clean-clone CI run
of 0fc6aa2. They are flow estimates on the routed and extracted logic, not
transistor runs. The dump covered 32.12 us (8030 cycles) from 64 words after
ready (word 5401), with data bits toggling 0.504 a cycle, pd_high 0.080 a
cycle and 50 code steps, and 15936 of 15939 pins were annotated.

=============  ========================  ==================
Group          Default activity (mW)     In service (mW)
=============  ========================  ==================
Sequential     10.4                      8.44
Combinational  4.46                      1.27
Clock          7.91                      7.91
Total          22.8                      17.6
=============  ========================  ==================

The clock tree and the flops' clock pins draw most of the 17.6 mW in
service, and no activity changes them. The routed logic holds about 800
flops, and most of them hold still in service (the register file, the offset
calibration, the shaping search and the range and pin timers), while the
default carries the inputs' activity into every one of them. The retrain,
the SERVICE register, the clamps and the summed time-out added about 110
flops, and the in-service figure went from 16.0 mW (CI run of c958b58) to
17.6 mW.

=================================  =========  ==========
Timing and routing, flow bench     Slow       Fast
=================================  =========  ==========
setup slack (ns)                   0.0412     0.923
hold slack (ns)                    0.596      0.145
route violations                   0
=================================  =========  ==========

The slack is the flow's worst at the kit's ss 1.60 V 100 C and ff 1.95 V
-40 C Liberty with the 5 % derate (Design notes, Logic timing). The slow
setup slack was 0.0275 ns in the CI run of c958b58. It moves by about 0.1 ns
with edits that leave the function alone, so the rise says only that the
new paths, each registered, did not become the worst.
