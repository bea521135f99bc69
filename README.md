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
digitally: a peak detector's comparator feeds a logic integrator that drives
an 8-bit current DAC at the NEG's control node. Two StrongARM slicers with
6-bit offset trim sample alternate bits, a transistor demux takes their
streams to 8 bits at 250 MHz, and the logic widens them to 16-bit words at
125 MHz. The logic also calibrates the slicers' offsets and checks PRBS7.
When the low gain range would settle within a margin of code 0 during
training, the logic switches the front end into a high gain range (range
legs beside every VGA tail, a bleed that holds the VGA's output common mode,
and a bypass of pa1's degeneration). In service a code pinned at an end
retrains once in the other range, and a loss-of-signal flag rises only when
the code pins there too, or when training times out at an end.

Every block of the data path is a hand-written SPICE subcircuit on the PDK's
devices, simulated in ngspice. The logic is SystemVerilog, and a Python model
of the lane, whose parameters come from transistor runs at each corner,
trains the logic in cocotb on Icarus and predicts the eye.

## Block diagram

```
 line, 60..800 mVppd ─► 10 nF ─► package trace (4 dB at 1 GHz, FEXT -42 dB x 2) ─► pads
   term (2 x 50 ohm, ESD, vcm from vcmref)
     ─► vga (NEG, level shifter, 2 Gilbert cells) ─► pa1 ─► pa2 ─┬─► slicer A (CLK) ─► retiming latch ─┐
          ▲ vctrl                         ▲ dcoc ◄─────────────────┤   slicer B (CLKB) ─────────────────┤
        idac ◄── agc_code[7:0]              pkdet ─► pdcomp ─► pd_high                                  ▼
 CLK/CLKB 1 GHz ─► clkbuf ─► slicers, divider (clk500, clk250) ─────────────────────────────► demux ─► data[7:0], clk250
 shape[1:0] ─► pa1, pa2 trim; rccal (RC replica on clk500, clk250) ─► pdcomp ─► rc_high                 │
                                                                                                        │
 logic (clk250): sequencer, offset_cal, agc_loop ─► agc_code, gain_range, trim_a, trim_b, pa_mute, los  │
                 gearbox ─► 16-bit words at 125 MHz, prbs7_check, regs  ◄───────────────────────────────┘
```

## Results

Every figure below comes from the clean-clone CI run of commit 0fc6aa2
(`.ci/run` with an empty HOME, whose `make test` runs the unit tests and
`signoff run` on `signoff/lane.toml` and `signoff/vga.toml`). The lane's
configuration ended in SIGNOFF OPEN and the drawn VGA's in SIGNOFF PASS. The
lane met 37 of its 38 rows at every corner where they apply, its goal, and
caught its three planted faults. The one row missed, regulation_low, is on
`signoff/pending`, so the lane is not signed off (Known limits below and in
the datasheet). The drawn VGA passed DRC, LVS and its own row.
In every transistor simulation the VGA with its NEG is the netlist that
signoff extracts from its layout (capacitance only), and every other block is
a schematic with junction areas and estimated wire loads. "Model" marks a
figure of the Python model, whose parameters come from transistor runs at the
same corner. "Extracted VGA" marks a transistor simulation. The corners are
tt (1.80 V, 27 C), ss_hot (1.71 V, 105 C), ss_cold (1.71 V, -20 C) and
ff_cold (1.89 V, -20 C), the slow and fast ones with their passives high and
low.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| PRBS7 errors, 60 mVppd, two aggressors at 800 mVppd | extracted VGA, lane | 0 | 0 | 0 | 0 | 0 |
| Bits compared after the demux | extracted VGA, lane | 180 | 180 | 180 | 180 | 127 or more |
| Shaping code that the calibration keeps | schematic, model bench | 1 | 0 | 0 | 3 |  |
| AGC code and trims that the logic found on the model | model, lane | 74; 34, 34 | 88; 33, 33 | 68; 35, 34 | 74; 33, 34 |  |
| Regulated swing S at that code (mVppd) | extracted VGA, lane | 306.8 | 304.6 | 294.3 | 300.9 | 270 to 330, own rows |
| Eye height at the slicer input (mV) | extracted VGA, lane | 158.4 | 152.5 | 152.5 | 151.6 |  |
| Model's eye for the same stimulus (mV) | model, lane | 159.3 | 153.7 | 153.9 | 151.9 |  |
| Eye agreement (%) | model against extracted VGA | 0.56 | 0.76 | 0.96 | 0.23 | 20 |
| Worst-case eye, peak distortion (% of S) | model | 28.4 | 26.0 | 28.1 | 28.9 | 25 |
| S and V + I + X at the sampling phase (mV) | model | 308.2, 319.2 | 308.7, 321.3 | 301.4, 313.2 | 300.1, 311.4 |  |
| V, I, X, O, N (mV) | model | 211.3, 25.0, 82.9, 4, 11.6 | 210.4, 31.1, 79.7, 4, 15.4 | 206.6, 26.1, 80.4, 4, 11.4 | 206.2, 24.9, 80.3, 4, 10.3 |  |
| Worst-case eye with N at fourteen sigma (% of S) | model | 24.7 | 21.0 | 24.3 | 25.4 | printed |
| Decision margin after the slicers' residual and noise (mV) | model | 66.1 | 58.9 | 63.5 | 65.1 |  |
| Slicer noise, integration-phase estimate (mV rms) | model | 0.88 | 0.95 | 0.77 | 0.83 |  |
| Noise at the slicer input (mV rms) | model (.noise, extracted VGA) | 1.66 | 2.20 | 1.62 | 1.48 |  |
| Eye width, 2 ps rms random jitter assumed (ps) | model | 263 | 242 | 255 | 269 |  |
| Training, worst of 40 swings from 60 to 800 mVppd (word clocks) | model with the logic | 1264 | 1263 | 1327 | 1264 | 4096 |
| Regulated swing over those 40 swings, least and largest (mVppd) | model with the logic | 243, 307 | 250, 309 | 233, 295 | 243, 310 | 270 to 330, own rows |
| Least line swing that trains, high range (mVppd) | model | 13.1 | 11.2 | 10.4 | 13.4 | printed |
| One code of lower gain: step (dB) and eye cost (% of S) | model | 0.18, 0.10 | 0.19, 0.14 | 0.23, 0.14 | 0.17, 0.09 |  |
| Below the range (mVppd) ends in agc_timeout | model with the logic | 6.5: yes | 5.6: yes | 5.2: yes | 6.7: yes | yes |
| Codes for 60 and 800 mVppd, both in the low range | model with the logic | 74, 164 | 88, 174 | 68, 128 | 74, 176 |  |
| Their least distance inside the +-1.5 dB window (dB) | model | 5.9 | 6.6 | 6.6 | 6.8 | 3, own row |
| RANGE_MARGIN of 61 codes in dB of the low range | model | 6.03 | 4.86 | 7.93 | 6.36 |  |
| NEG refit: predicted dB-linear span of the NEG (dB) | model | 29.9 | 28.1 | 30.3 | 32.0 | printed |
| Gain span through both cells: from the refit NEG, measured (dB) | model | 45.8, 43.0 | 40.8, 39.2 | 45.8, 43.3 | 44.3, 43.0 |  |
| Detector flip point, lane stimulus (mVppd) | extracted VGA, model bench | 305 | 305 | 291 | 304 |  |
| Energy (pJ/bit, every supply of the lane) | extracted VGA, lane | 7.21 | 6.42 | 5.10 | 8.60 | 28 at tt |
| dB-linear span within +-1.5 dB (dB) | extracted VGA, front_ac | 44.1 | 39.6 | 43.6 | 43.3 | 26, stretch 36 |
| Gain at code 0, low and high range (dB) | extracted VGA, front_ac | 20.46, 25.52 | 20.55, 26.09 | 20.89, 26.62 | 21.55, 26.24 |  |
| High range: dB-linear span (dB) and least bandwidth (GHz) | extracted VGA, front_ac | 43.9, 1.29 | 40.2, 1.27 | 44.3, 1.30 | 45.6, 1.26 | bandwidth 1.2, own row |
| Least -3 dB bandwidth over the codes, low range (GHz) | extracted VGA, front_ac | 1.48 | 1.42 | 1.48 | 1.45 | 1.2 |
| DCOC closed-loop lower corner, low and high range (kHz) | extracted VGA, front_ac | 128, 119 | 116, 106 | 96, 90 | 163, 149 | 200 |
| DCOC loop gain | extracted VGA, model bench | 527 | 541 | 265 | 554 |  |
| Least Vds - Vdsat of every tail and mirror output, every code, both ranges (mV) | extracted VGA, headroom | 100.5 | 53.1 | 57.0 | 113.3 | 50, own row |
| The same at codes 0 and 255 (mV) | extracted VGA, headroom | 100.5, 100.5 | 53.1, 83.0 | 57.0, 57.0 | 113.4, 113.3 |  |
| High range's move of the VGA's output common mode, worst code (mV) | extracted VGA, headroom | +4.4 | +19.8 | -14.1 | -9.6 | 30, own row |
| Stream transition to capturing clk500 edge (ps) | extracted VGA, lane | 422 | 412 | 401 | 437 | 150, own row |
| clk500 edge to the next stream transition (ps) | extracted VGA, lane | 326 | 267 | 261 | 363 | 150, own row |
| data[7:0], pd_high and rc_high change after clk250 rises (ns) | extracted VGA, lane | 2.03 to 2.14 | 2.04 to 2.22 | 1.99 to 2.15 | 2.01 to 2.10 | 1.0 to 3.0, own rows |
| Bias start-up from vdd at 90 % (us) | schematic, startup | 0.16 | 0.16 | 0.34 | 0.15 | 32.8, own row |
| Pad common mode settled from vdd at 90 % (us) | schematic, startup | 12.5 | 15.4 | 16.3 | 10.0 | 32.8, own row |
| CPU seconds of the model, lane and headroom benches | each bench | 229, 291, 222 | 203, 266, 226 | 237, 274, 237 | 246, 312, 253 |  |

The worst-case eye is the model's peak-distortion eye at 60 mVppd with both
aggressors at 800 mVppd, at the codes that the logic found, over the
regulated swing S: (V - I - X - O - N) / S. V is the victim's pulse height, I
the residual ISI over runs of up to 7 bits with the droop of the lane's lower
corner, X both aggressors' crosstalk, each over its own PRBS run limit (9 and
11 bits) at its own worst phase, O twice the front_offset row's limit and N
seven sigma of the front end's noise, peak to peak. A Gaussian passes 3.5
sigma on one side with a probability of about 2.3e-4, so the row stands for
an error rate of roughly 2.3e-4 on the worst pattern. The eye with N at
fourteen sigma is printed beside it and gates nothing. The decision margin
also takes off the slicers' trimmed residual (twice the offset_trimmed row's
10 mV) and adds their input-referred noise in power, which the model
estimates from the StrongARM's integration phase. The model's BER estimate
rests on that margin, the simulated noise and an assumed 2 ps rms of random
jitter. It is an estimate, not a measurement, and 180 bits a corner prove no
low error rate: they show that the data path works at each corner with the
stimulus of the specification.

Mismatch, 20 fixed-seed samples at tt (extracted VGA where the bench holds it):

| Figure | Bench | Worst | Limit |
|---|---|---|---|
| Slicer offset after trim (mV) | slicer_offset | 1.99 | 10 |
| Slicer offset before trim (mV) | slicer_offset | 27.7 | printed |
| Front-end offset at the slicer input, DCOC settled, codes 0, 255, the lane's code and the high range's code 0 (mV) | front_offset | 1.03 | 2, own row (the model's O is twice it) |
| DCOC range left, least of the same codes (uA) | front_offset | 100 | 60, own row |
| Flip point spread for a steady input (sigma/mean) | front_offset | 0.0166 | 0.0167, own row |
| pa2's output offset in mute (mV) | pa_mute | 0.765 | 2, own row |

The flip point spread sits 1 % under its limit. The wider VGA redrew the
fixed-seed mismatch of every block, and with the earlier legs it read 0.0121
(doc/design_notes.rst, Range legs, output bleed and the step at ss_low_rc).

The logic bench passes its 46 cases, 35 on the typical plant and 11 on the
ss_low_rc plant, with no unknown output bit after reset (Icarus). Among them
are the range margin at training, a fade that retrains once into the high
range with no los, a step from 800 to 60 mVppd, a true loss in service and a
loss during training (both end with los), and blankings written as either
update period less one. Every case that trains fails if los rises or the lane
retrains. Over 40 swings from 60 to 800 mVppd the slowest settles in 1264
words on the typical plant and 3154 words on the ss_low_rc plant, where 12 of
the 40 take the high range (logic bench, CI run).

### Known limits

- regulation_low is not met. The detector's hold follows about the median of
  each cycle's peak, and crosstalk spreads those peaks at weak lines but not
  at strong ones, so S falls to 233 to 251 mVppd at the strong end of the
  input range (model, CI run). No sizing of pkdet closes it
  (doc/design_notes.rst, Peak detector). A loop that regulates on an
  amplitude slicer at the sampling instant is not built yet.
- The high range's eye is poor. pa1's bypass takes away part of its peaking,
  so at the crossings ff_hot and ss_low_rc, where the range margin sends 60
  mVppd to the high range, the model's eye is 17.9 and 16.4 % of S against
  the eye row's 25 %. At ff_high_rc the eye is 24.1 % in the low range, and
  800 mVppd lands 0.9 dB outside the dB-linear window. The lane carried PRBS7
  with no errors at all three crossings (`doc/crossings.rst`, make crossings
  on 0fc6aa2). These are listed in `signoff/pending`.
- At ss_low_rc pa1's tail is 1.8 mV under Vdsat at code 255 and several
  vbn-referred tails keep less than 50 mV, and at ff_hot vcmref's mirror keeps
  41 mV (headroom bench at the crossings). The bias current rises 1.59 times
  there as the poly falls.
- The drawn slicer is not built yet.

### Routed logic

The logic goes through the stock OpenROAD flow on sky130hd (`flow/run.sh`,
the flow bench), timed at 4.0 ns with a 5 % derate at the kit's ss 1.60 V
100 C and ff 1.95 V -40 C Liberty after the final extraction. data[7:0],
pd_high and rc_high carry the input delays 1.0 to 3.0 ns that the lane's
data_launch rows hold.

| Figure | Value | Limit |
|---|---|---|
| Setup slack, slow (ns) | 0.0412 | 0 |
| Hold slack, slow (ns) | 0.596 | 0 |
| Setup slack, fast (ns) | 0.923 | 0 |
| Hold slack, fast (ns) | 0.145 | 0 |
| Detailed-route DRC and antenna violations | 0 | 0 |
| Power at tt, activity of the logic in service (mW, flow estimate on a VCD of the routed netlist) | 17.6 | printed |
| Power at tt, the flow's default switching activity (mW, flow estimate) | 22.8 | |
| Lane energy at tt with the logic's power in service (pJ/bit) | 16.0 | 28 |

Closing the slow corner took the pipelining described in doc/design_notes.rst
(Logic timing). The slow corner's setup slack is thin, and it moves by about
0.1 ns with edits that leave the netlist's function alone.

### Drawn VGA

The VGA with its NEG (`layout/vga.py`, `make gds`) is the one drawn block.
`signoff/vga.toml` judges it alone, at the four corners:

| Figure | Value | Limit |
|---|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no violation | none |
| LVS, Magic's extraction against `spice/vga.spice` (Netgen) | 44 devices and 9 ports match | match |
| Size, with the range legs, their gate switches and the output bleed | 86.99 x 25.25 um, 2196 um2 | |
| Extracted wiring capacitance (`vga.wiring_fF`) | 331 fF | |
| dB-linear span of the extracted VGA alone, idac ahead, pa1 and the DCOC as its load (`vga_ac`) | 39.6 dB or more | 26 |
| Planted slip: the second cell's inputs crossed | caught by LVS | caught |

The other blocks (term, vcmref, bias, idac, pa, dcoc, pkdet, pdcomp,
slicer, clkbuf, divider, demux and rccal) are schematics with estimated wire
loads.
The layout puts each Gilbert quad on one centroid, interleaves the tail
mirrors and routes both cells' outputs as mirror images (doc/design_notes.rst,
Drawn VGA).

### CI cost

The clean-clone CI run of 0fc6aa2 took 23 minutes 34 seconds of wall time on
the 8-core machine, with `make crossings` running beside it for most of that
time, and its processes took 128.2 CPU minutes of user time and 2.6 of
system time. The benches share no runs, so the lane bench at each corner
makes its own plant. Each command bench prints its CPU seconds (table above),
and every deck prints `deck_cpu_s`. The headroom sweep over every code is
about 220 to 250 CPU seconds a corner. A wall time on a shared machine is no
design figure, so the CI time is not a row. The clean-clone CI run of the
final code and documents (a4558c0, which adds the logic bench's
step_800_below_low case and front_offset at tt's code 74) ended the same way,
in 19 minutes 26 seconds on an otherwise idle machine and 122.4 CPU minutes
(119.8 user, 2.6 system).

Crossed corners beyond the locked ones are in `doc/crossings.rst`
(`make crossings` on 0fc6aa2, outside CI, extracted VGA). The lane carried
180 bits of PRBS7 with no errors at ff_hot, ss_low_rc and ff_high_rc, with
S from 274 to 304 mVppd. At ss_low_rc the high range now reaches 60 mVppd
3.65 dB inside its dB-linear window (model), where the step over the former
design's code 0 is 8.2 dB (front_ac). The headroom, eye and window misses
there are under Known limits.

`doc/datasheet.rst` is the datasheet: pins, registers, operating conditions,
every row at each corner with the run that made it, the changes from the
published design and a comparison with published AGC amplifiers.

## Plots

| Plot | Made by |
|---|---|
| `doc/plots/channel_loss.png` | the channel's loss and crosstalk (`make plots`) |
| `doc/plots/eye_tt.png` | the slicer input at 60 mVppd with crosstalk at tt, transistors with the VGA extracted and the model overlaid (lane bench, CI run of 0fc6aa2) |
| `doc/plots/margin_tt.png` | the model's worst-case eye against sampling phase at tt (model bench, CI run of 0fc6aa2) |
| `doc/plots/training_tt.png` | the logic's training on the model at 60 mVppd, tt (lane bench, CI run of 0fc6aa2) |
| `doc/plots/vga_layout.png` | the drawn VGA (`make layout-plot`) |

`make lane` and `make model` write the same plots from a run at tt.

## Getting started

The two commands below assume that the machine already has ngspice 45,
Icarus Verilog (iverilog and vvp), the SKY130 PDK under `$PDK_ROOT`
(sky130A), Python 3.11 with pip, OpenROAD-flow-scripts under `$FLOW_HOME`
with its OpenROAD, Yosys and KLayout, and `signoff`, the project's sign-off
tool, which brings Magic and Netgen for the layout checks. signoff runs the
benches at every corner and holds each figure to the specification. Only a
run that ends in SIGNOFF PASS is signed off. Today the VGA's configuration
ends in SIGNOFF PASS and the lane's in SIGNOFF OPEN, with every open item
listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. Each installs the Python
packages of `requirements.txt` (NumPy, SciPy, Matplotlib, pytest, cocotb and
KLayout's Python module) before it runs:

```
make lane    # the model, the logic's training and the whole lane at tt: figures and plots
make test    # unit tests and signoff run on each configuration in signoff/, side by side
```

`make lane` fails when the lane bench does. `make test` runs every bench at
all four corners, with the mismatch samples and the planted faults, and
prints each log and `signoff/pending` at its end. `.ci/run` is CI: it
installs ngspice, make and Icarus from Debian's packages where they are
missing, fails when signoff or OpenROAD-flow-scripts is absent, installs the
Python packages and runs `make test`. It passes with an empty HOME.

One bench at one corner, while designing:

```
signoff sim signoff/lane.toml front_ac --corner ss_hot
signoff sim signoff/lane.toml model --corner tt,ff_cold --out build/work/model
```

`--corner` takes any corner of the configuration, or a crossing from
`bench/crossings/crossings.toml` with that file in place of
`signoff/lane.toml`.

| Target | What it does |
|---|---|
| `make lane` | the lane bench at tt, and the eye and training plots in `doc/plots/` |
| `make test` | unit tests and every sign-off configuration, as CI runs them |
| `make unit` | unit tests alone |
| `make signoff` | every sign-off configuration, one after another |
| `make model` | the model bench at tt, and the margin plot |
| `make plant` | regenerates `tests/cases/plant_tt.toml`, the typical plant that the logic bench runs on, after any circuit change (the own row typical_plant fails while it is stale) |
| `make plants` | regenerates both plants of the logic bench, the typical one and `tests/cases/plant_ss_low_rc.toml` from the model at the ss_low_rc crossing (`make plant-ss-low-rc` alone) |
| `make logic` | the logic bench |
| `make flow` | the logic through the stock flow (11 to 13 minutes on four threads among the CI run's other benches) |
| `make gds` | draws the VGA into `build/gds/vga.gds`, which every signoff run takes and which is never committed |
| `make layout-plot` | the VGA layout plot |
| `make plots` | the channel's loss and crosstalk plot |
| `make channel` | regenerates the channel netlist |
| `make shaping` | the shaping probe at the four locked corners and ss_low_rc, and `doc/shaping.rst` (about 30 minutes on three cores) |
| `make shaping-variant` | one set of post-amplifier sizes through the probe (`SHAPING_VARIANT`) |
| `make crossings` | the crossed corners outside CI, and `doc/crossings.rst` |

## How the model and the lane bench work

The model bench (`sabagc/model.py`) runs under signoff, which gives it the
corner's device models and the leaf cells. `sabagc/runs.py` holds its
transistor runs and the figures read from them, `sabagc/model.py` the
superposition, the plant, training and the eye, and `sabagc/plant.py` the
plant that the logic trains on and its comparison with the kept typical
plant. At each corner it first runs the shaping calibration (`rccal`, its
pdcomp and the divider) and keeps the shaping code by the logic's own rule
(`sabagc/rccal.py`), so every front-end run below is at the code that the lane
would keep there. The plant carries the replica's decisions, and the logic's
search on it must keep the same code. The model then takes, from short
transistor runs:

1. the front end's gain against code at 100 MHz in the low range, the high
   range's step over it at every 32nd code, and the complex response from
   each of the three lines to the slicer input,
2. S against code at 60, 120, 250, 500 and 800 mVppd: the lane's stimulus
   superposed through the responses, scaled by the compression that one
   transient of the front end shows at each swing (the transient plays only
   the stretches of the stimulus where superposition puts each swing's
   largest and smallest values),
3. the peak detector and its comparator driven by the lane's own stimulus on
   a rising staircase of swing: the S at which pd_high is high half the time,
   the hold node's attack, droop and small-signal time constant,
4. the NEG's control curve and the idac's code to Vctrl, each slicer's
   threshold at two trim codes with slicer A's integration time and input gm,
   the clock buffer's delay, the DCOC's loop gain and closed-loop corner, and
   the noise at the slicer input (.noise).

It then refits the NEG's dual Taylor-series coefficients and carries them
through both Gilbert cells (`neg_gain_span_db` beside the measured
`gain_table_span_db`), closes the real logic around a plant built from these
figures in cocotb on Icarus (training at 40 swings log-spaced from 60 to 800
mVppd, and at half the least swing that the high range can regulate), prints
the least and largest regulated swing over those 40, the least line swing
that trains (`input_floor_mvppd`), how far the codes that it found at 60 and
800 mVppd lie inside the +-1.5 dB window of the range in use
(`window_margin_db`) and what one code of lower gain costs the eye
(`one_code_eye_cost_pct`), and does peak-distortion
analysis of the victim and aggressor pulses at the code that the logic found.
The eye is read against S, the regulated swing that superposition gives for
the lane's stimulus at that code. Each aggressor's runs are bounded by its own
PRBS order (9 and 11). O is twice the front_offset row's limit, and
`decision_mv` takes off the slicers' trimmed residual (the offset_trimmed
row's limit) and adds their noise, estimated from the StrongARM's integration
phase as sigma^2 = 4 k T / (gm T_int) with slicer A's input gm and
integration time. It prints V, I, X, O, N, S, `eye_pct`, the eye width with
an assumed 2 ps rms random jitter, and a BER estimate.

In the model bench, runs that need nothing of each other go side by side,
three at a time, each ngspice on one thread, and the gain table's operating
points are split in three parts.

The lane bench (`sabagc/lane.py`) first runs its own model
(`model.run_for_lane`), one run after another, because it starts while
signoff fills every core. It takes only what its deck needs: the shaping
calibration, the gain tables of both ranges up to code 160 in one run each,
the responses, S at 60 mVppd alone, the detector, the DCOC, the noise, the
slicer thresholds and the logic's training at 60 mVppd on that plant. The
plant at 60 mVppd reads only the first row of the swing table, and at that
swing the logic walks down from its start code (128), so it reaches the same
code, trims and range as on the model bench's whole plant. Should the
training visit a code above 160, the bench measures the whole gain tables
and trains again. The bench then runs the whole transistor lane deck at the
logic's code, trims and shaping code: 20 ns of idle input with rst_n
asserted, then 180 bits of PRBS7 at 60 mVppd with both aggressors at 800
mVppd switching half a UI from the victim, the clock timed to the model's
best sampling delay less the clock buffer's delay. It reads the words on
clk250's rising edges, compares their bits with those sent at every offset,
and prints the eye at the slicer input beside the model's prediction for the
same stimulus (without offset or noise, which the transistor run does not
have), so `eye_agreement_pct` compares like with like.

The lane's stimulus is defined once, as `LANE` in `sabagc/stimulus.py`: the
victim's PRBS7 on line 2 from 20 ns, and the aggressors' PRBS9 and PRBS11
(start states 0x1A5 and 0x5C3) on lines 1 and 3 from time 0, their edges
half a UI after the victim's. The lane deck, the model's superposition, the
detector's drive, the swing run and the peak-distortion analysis all read it
there, and `tests/test_stimulus.py` fails when any of them plays other edges
than the lane deck.

Every run simulates its own deck in its own folder, which is emptied first.
Nothing is kept for a later run, for the other bench or for a planted
fault's copy, so the model and lane benches each pay for their own plant.
Each corner's `cpu_seconds.txt` lists every run's CPU seconds. The model
bench prints `model_cpu_s` and the lane bench `lane_bench_cpu_s`, the CPU
seconds of the whole bench (the Python itself, every ngspice run and Icarus
under cocotb), and the lane bench prints its deck's own `lane_cpu_s` beside
it. Any other command bench on `bench.Corner` prints `bench_cpu_s` (headroom
does), and the decks front_ac, slicer_offset, front_offset, startup and pa_mute print
`deck_cpu_s` for their own ngspice run through `sabagc/deck_cpu.py`.

What the two benches cost at tt (commit e08a38a, extracted VGA, `signoff sim`
one after the other on a shared machine):

| Bench | Whole bench (CPU s) | Of which | Wall |
|---|---|---|---|
| model | 183 | ngspice 155, training on Icarus 24 | 1 min 31 s |
| lane | 226 | its model 101 (training 1.4), lane deck 123 | 3 min 48 s |

A run's CPU seconds rise by up to two fifths when the machine is loaded. Run
side by side with f86bfb5's lane bench, which had no store to read from, this
branch's took 249 against 312 CPU seconds (doc/design_notes.rst, Bench cost
without a run store).

Every input reaches the lane through a source resistance: 50 ohm a side and
80 ps edges for the lines, 50 ohm and 50 ps edges for the clock phases, and
1 kohm for rst_n, the codes and the trims. Each lane output carries 10 fF.
The model and lane benches stop when `LANE_STANDINS` is set, the switch that
once swapped behavioural stand-ins in for blocks, so no stand-in can reach a
sign-off figure.

## Logic

`rtl/` holds the sequencer (bias wait, offset calibration, AGC training,
ready, each with a time-out and a flag), offset_cal, shape_cal, agc_loop,
range_ctl (the gain range), los_detect (loss of signal), gearbox,
prbs7_check, regs and the top, on one clock (clk250). `doc/logic.rst`
describes the sequence, the registers and the loop's rates. The logic bench
(`bench/logic/bench.py`) closes it around the typical plant in
`tests/cases/plant_tt.toml` and the ss_low_rc plant in
`tests/cases/plant_ss_low_rc.toml` and checks 46 cases, with a reset test that
counts unknown output bits. `flow/run.sh` takes it through the stock
OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`), and the flow bench
(`bench/flow/bench.py`) reads its slack at each corner, its routing
violations and its power from the flow's reports. For the power it also
simulates the routed netlist in service in Icarus and reads the VCD back into
OpenSTA (doc/logic.rst, Power).

## Tree

| Path | Holds |
|---|---|
| `spice/` | leaf blocks, one subcircuit a file |
| `spice/top/` | the front end and the lane, instances only |
| `rtl/` | the logic |
| `layout/` | the VGA's layout script and its plot |
| `flow/` | the logic's flow: configuration, constraints, run script and per-corner slack report |
| `bench/` | decks (front_ac, slicer_offset, front_offset, startup, block benches), the channel, the logic and flow benches, the crossed corners |
| `sabagc/` | model and lane benches, plant, training, measurements, the flow report reader, stimulus |
| `signoff/` | sign-off configurations (the lane, the drawn VGA), locked limits and the pending list |
| `doc/` | datasheet, block interfaces, logic, design review, design notes, crossed corners, plots |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
