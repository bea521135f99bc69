# sabagc

sabagc is one receive lane of a four-lane optical module on SKY130 at 1.8 V.
It takes 2 Gb/s NRZ from a separate TIA die over a short package trace, with
a swing anywhere from 60 to 800 mVppd, and regulates it to 300 mVppd at a
half-rate slicer pair. The gain comes from a dB-linear AGC amplifier: a
pseudo-folded Gilbert-cell VGA whose tail currents are set by a
three-transistor negative exponential generator (NEG), after "A Wideband
Inductorless dB-Linear Automatic Gain Control Amplifier Using a Single-Branch
Negative Exponential Generator for Wireline Applications" (IEEE Transactions
on Circuits and Systems I, 2018), Sections III and IV. We close its loop
digitally through an 8-bit current DAC instead of an integrating capacitor. Two StrongARM slicers with 6-bit offset trim sample alternate bits, a
transistor demux takes their streams to 8 bits at 250 MHz, and the logic
widens them to 16-bit words at 125 MHz.

Every block of the data path is a hand-written SPICE subcircuit on the PDK's
devices, simulated in ngspice.

## Block diagram

```
 line, 60..800 mVppd ─► 10 nF ─► package trace (4 dB at 1 GHz, FEXT -42 dB x 2) ─► pads
   term (2 x 50 ohm, ESD, vcm 1.2 V from vcmref)
     ─► vga (NEG, level shifter, 2 Gilbert cells) ─► pa1 ─► pa2 ─┬─► slicer A (CLK) ─► retiming latch ─┐
          ▲ vctrl                         ▲ dcoc ◄─────────────────┤   slicer B (CLKB) ─────────────────┤
        idac ◄── agc_code[7:0]              pkdet ─► pdcomp ─► pd_high                                  ▼
 CLK/CLKB 1 GHz ─► clkbuf ─► slicers, divider (clk500, clk250) ─────────────────────────────► demux ─► data[7:0], clk250
```

## Results

Every figure below comes from schematic simulation: the PDK's transistors
with junction areas and estimated wire loads, no layout yet. The lane and
front-end figures are from `signoff run signoff/lane.toml` (the run that
`make test` makes), at the four locked corners: tt (1.80 V, 27 C), ss_hot
(1.71 V, 105 C), ss_cold (1.71 V, -20 C) and ff_cold (1.89 V, -20 C), the
slow and fast corners with their passives high and low.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, 60 mVppd, two aggressors at 800 mVppd | 0 | 0 | 0 | 0 | 0 |
| Bits compared after the demux | 180 | 180 | 180 | 180 | 127 or more |
| Eye height at the slicer input (mV) | 127 | 133 | 136 | 111 | |
| Regulated swing at the slicer input (mVppd) | 297 | 290 | 294 | 296 | 300 target |
| Energy (pJ/bit, every supply of the lane) | 6.7 | 6.0 | 4.7 | 7.9 | 28 at tt |
| AGC code chosen | 70 | 82 | 59 | 69 | |
| Stream transition to capturing clk500 edge (ps) | 397 | 373 | 369 | 418 | 150, own row |
| clk500 edge to next stream transition (ps) | 359 | 304 | 303 | 393 | 150, own row |
| data[7:0] and pd_high change after clk250 rises (ns) | 2.02 to 2.13 | 2.03 to 2.20 | 1.99 to 2.14 | 2.01 to 2.10 | 1.0 to 3.0, own rows |
| dB-linear span within +-1.5 dB (dB), front_ac | 52.8 | 46.9 | 52.9 | 49.1 | 26, stretch 36 |
| Window codes, front_ac | 60 to 236 | 72 to 220 | 52 to 192 | 84 to 255 | |
| Gain at codes 0 and 255, pads to slicer input (dB) | 18.9, -42.1 | 19.3, -39.2 | 19.3, -50.3 | 19.6, -40.9 | |
| Least -3 dB bandwidth over the codes (GHz) | 3.32 | 2.72 | 2.82 | 4.27 | 1.2 |
| DCOC closed-loop lower corner, highest over codes (kHz) | 111 | 96 | 80 | 142 | 200 |

The whole lane bench at tt (code choice, trims and the 116 ns lane deck)
took 3.6 CPU minutes in a `signoff sim` run, and the lane deck alone took 151
to 176 CPU seconds in the runs made for this table.
180 bits per corner prove no low error rate: they show that the data path
works at each corner with the stimulus of the specification.

pa2's output offset in mute, the balanced pair that the slicers are
calibrated against, is 0.58 mV at worst over 20 fixed-seed mismatch samples
at tt (own row `mute_pair_offset`, limit 2 mV).

The lane at the extracted VGA, the slicer offset bench, the model, the logic,
the flow and the layout are not built yet. `signoff/pending` lists every row
that is not met and every part not built, with its reason. The datasheet
comes with the later work.

## Getting started

The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A),
Python 3.11 and `signoff`, the project's sign-off tool. signoff runs the
benches at every corner and holds each figure to the specification. Only a
run that ends in SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine (each installs the Python
packages of `requirements.txt` first):

```
make lane    # the whole lane at tt: prints its figures, writes doc/plots/eye_tt.png
make test    # unit tests, then signoff run on each configuration in signoff/
```

`make lane` takes about four CPU minutes. `make test` runs the lane and the
front-end bench at all four corners and takes longer; signoff spreads the
runs over the machine's cores.

## How the lane bench works

The lane bench (`sabagc/lane.py`) runs under signoff, which gives it the
corner's device models and the leaf cells. At each corner it:

1. measures the front end's gain against code at 100 MHz (ac runs) and
   takes the code whose gain brings a 60 mVppd line to 300 mVppd,
2. takes the complex response from each of the three lines to the slicer
   input (ac runs), superposes the victim's PRBS7 and both aggressors'
   streams through them, and corrects the code twice for the swing that this
   predicts; the same prediction gives the sampling delay with the widest eye,
3. finds each slicer's threshold at trim codes 32 and 40 with slow ramps at
   the front end's operating common mode, and picks the trims that null it,
4. runs the whole lane deck: 20 ns of idle input with rst_n asserted, then
   180 bits of PRBS7 at 60 mVppd with both aggressors switching half a UI
   from the victim, the clock timed to the sampling delay less the clock
   buffer's delay,
5. reads the words on clk250's rising edges and compares their bits with
   those sent at every offset. A best offset with a quarter of its bits or
   more wrong counts as no lock.

Steps 1 to 3 stand in for the logic's offset calibration and AGC training.
Once the logic is built, the lane takes its code and trims from the logic
closed around the model.

Every input reaches the lane through a source resistance: 50 ohm a side and
80 ps edges for the lines, 50 ohm and 50 ps edges for the clock phases, and
1 kohm for rst_n, the codes and the trims. Each lane output carries 10 fF.

The behavioural stand-ins in `bench/behavioural/` were used to prove the
bench before the blocks existed. They are never part of a signoff run; the
bench takes them only when `LANE_STANDINS` names them.

## Tree

| Path | Holds |
|---|---|
| `spice/` | leaf blocks, one subcircuit a file |
| `spice/top/` | the front end and the lane, instances only |
| `bench/` | the front_ac deck, block benches, the channel and behavioural stand-ins |
| `sabagc/` | lane bench, measurements, stimulus |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | block interfaces, design review, design notes, plots |
| `tests/` | unit tests |
