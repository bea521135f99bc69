# sabagc

sabagc is one receive lane of a four-lane optical module on SKY130 at 1.8 V.
It takes 2 Gb/s NRZ from a separate TIA die over a short package trace, with
a swing anywhere from 60 to 800 mVppd, and regulates it to 300 mVppd at a
half-rate slicer pair. The gain comes from a dB-linear AGC amplifier: a
pseudo-folded Gilbert-cell VGA whose tail currents are set by a
three-transistor negative exponential generator (NEG), after the dB-linear
AGC paper cited in the datasheet, closed digitally through an 8-bit current
DAC. Two StrongARM slicers with 6-bit offset trim sample alternate bits, a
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

Figures come from schematic simulation (transistors with junction areas and
estimated wire loads, no layout yet). The run that made each is named.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors, 60 mVppd, both aggressors at 800 mVppd | see below | 0 | `make lane`, tt |

The lane at the other corners, the model, the logic, the flow and the layout
are not built yet. `signoff/pending` lists every row that is not met, with
its reason.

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

`make lane` takes about five CPU minutes. `make test` runs the lane and the
front-end bench at all four corners and takes longer; signoff spreads the
runs over the machine's cores.

## How the lane bench works

The lane bench (`sabagc/lane.py`) runs under signoff, which gives it the
corner's device models and the leaf cells. At each corner it first measures
the front end's gain against code at 100 MHz and picks the code that gives
300 mVppd at the slicer input for a 60 mVppd line. It finds each slicer's
threshold at three trim codes with slow ramps at the front end's operating
common mode and picks the trims that null it. It then times the sampling
clock to the peak of the front end's pulse response and runs the whole lane
deck: 20 ns of idle input with rst_n asserted, then 180 bits of PRBS7 at 60
mVppd with both aggressors switching half a UI from the victim. The bits
after the demux are compared with those sent at every offset.

These first runs stand in for the logic's offset calibration and AGC
training. Once the logic is built, the lane takes its code and trims from
the logic closed around the model.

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
