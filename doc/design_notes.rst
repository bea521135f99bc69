Design notes
============

Failures met while designing, with their cause and fix. Each figure comes
from schematic simulation at the corner named.

Input side
----------

vcm stuck at 1.79 V
   The vcmref error amplifier's regular pfet_01v8 mirror (4/1) dropped 1.42 V
   at 25 uA, so the input pair left saturation. An LVT PMOS load of 8/1 fixed
   it.

Output impedance too high
   With 47 dB of loop gain the buffer's output impedance was 43 ohm at 100 kHz
   and crossed 100 ohm at 2 MHz. L = 1 um on the pair and the load and a
   smaller Miller capacitor (0.40 pF) brought it to 23.5 ohm at 100 kHz and
   100 ohm at 7.4 MHz (vcmref_out, tt).

Slow start-up
   A 40 um output PMOS sourced only 7 mA, because the error amplifier pulls
   its gate only to about vcm - 0.6 V, and vcm took 5.3 us to reach 1.1 V. The
   device is now 100 um wide and sources 12 mA.

Nulling resistor
   It was sized for an output stage 1/gm of 0.7 kohm, but the real value is
   1.26 kohm at tt. Raising it to 2.5 kohm restored the phase margin.

vcm mismatch
   The divider's 0.35 um xhigh_po legs gave 12 mV sigma on vcm. Legs 0.69 um
   wide give 6.1 mV sigma (20 fixed-seed samples, tt).

Resistor multiplier ignored
   ``m=4`` on a kit resistor instance is ignored by ngspice, so a
   terminating leg read 197 ohm instead of 49 ohm. The termination uses four
   separate legs a side. A single 5.73 um leg cannot reach 50 ohm because its
   head alone is 59 ohm.

Channel skin ladder
   The sqrt(f) rungs add internal inductance close to the line's own at this
   loss. The generator lowers the outer inductance to keep Z_odd at 50 ohm at
   1 GHz, and the far-end crosstalk then needs an inductive coupling of 0.174
   between neighbouring pairs.

Complex vectors in wrdata
   ngspice's ``wrdata`` writes a complex vector as two columns under one
   name. The channel test writes the real and imaginary parts as separate
   vectors.

Lane bench
----------

Eight CPU minutes for the lane deck
   The first whole transistor lane took 475 CPU seconds for 192 bits at tt.
   A print step of 2 ps in ``tran`` also caps ngspice's time step at 2 ps.
   With 10 ps the time step follows the circuit, and the deck took 134 s,
   with the eye height 0.1 % and the capture margin 0.1 ps away from the 2 ps
   run.

Floating reset in the gain runs
   The first gain-against-code runs instanced the whole lane with rst_n and
   the clocks left open. Every operating point then went through failed gmin
   and source stepping, and 17 codes took 54 s. The gain, response and
   operating-point runs now use the front end with both slicers held as
   loads, and take 2 to 9 s each.

Trim runs in one ngspice session
   Three transients in one session, with ``alter`` on the trim sources in
   between, left the behavioural clock buffer's outputs stuck low after the
   first run, so no slicer decision was read. Each trim code now runs in its
   own deck.

Swing twice the target
   Picking the code by the front end's gain at 100 MHz alone put 617 mVppd at
   the slicer input instead of 300 mVppd (lane, tt, pa and the blocks before
   it in transistors), because the post-amplifiers' peaking and the
   aggressors' crosstalk add to the swing. The bench now takes the complex
   response from each line to the slicer input in ac runs, superposes the
   three PRBS streams through them, and corrects the code twice. The
   predicted swing was 297 mVppd against 294 mVppd in the transient.
