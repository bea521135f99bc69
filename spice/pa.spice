* pa: CML post-amplifier with RC source degeneration
* The defaults are pa2 (2.5 mA). pa1 (1.5 mA, mute at vss) takes
* wi=16 nfi=4 ntail=30 lload=10.46 ldeg=4.1 wcs=70 wcl=33 wm=2 weq=4.
.subckt pa inp inn outp outn mute vbn vdd vss
+ params: wi=70 nfi=14 ntail=50 lload=6.19 ldeg=1.3 wcs=39 wcl=24 wm=24 weq=40

* mute inverter
xinvn muteb mute vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp muteb mute vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads
* pa2: 212 ohm a side, 256 mV drop, output at 1.544 V. pa1: 333 ohm, 1.560 V for pa2's input.
xrl1a vdd outp vss sky130_fd_pr__res_high_po_5p73 l={lload}
xrl1b vdd outp vss sky130_fd_pr__res_high_po_5p73 l={lload}
xrl2a vdd outn vss sky130_fd_pr__res_high_po_5p73 l={lload}
xrl2b vdd outn vss sky130_fd_pr__res_high_po_5p73 l={lload}

* load capacitors
* About 0.3 pF a side roll the pair off at 1.6 GHz (pa_ac, tt), which keeps the neighbours'
* far-end crosstalk, rising with frequency, away from the slicers. They are NMOS gates held in
* inversion by the output level, because their capacitance moves under 1 % over the corners.
* MIM capacitors follow the poly loads (both high at ss) and gave 1.9 to 1 in bandwidth between
* ff_cold and ss_hot, these give 1.6 to 1 (front_ac). L = 1 um keeps the channel's resistance
* out of the way. pa1's are a little smaller (wcl=33 against 37) to pay for the drawn VGA's
* wiring, which took the worst bandwidth from 1.24 to 1.20 GHz (front_ac, ss_hot). In pa2
* the peak detector's gates make up about 0.12 pF of the 0.3 pF, so its own are wcl=24.
xclp vss outp vss vss sky130_fd_pr__nfet_01v8 w={wcl} l=1 nf=8
+ ad={4*wcl/8*0.29} as={5*wcl/8*0.29} pd={8*(wcl/8+0.29)} ps={10*(wcl/8+0.29)}
xcln vss outn vss vss sky130_fd_pr__nfet_01v8 w={wcl} l=1 nf=8
+ ad={4*wcl/8*0.29} as={5*wcl/8*0.29} pd={8*(wcl/8+0.29)} ps={10*(wcl/8+0.29)}

* input pair
* gm/Id 12.5 at 1.21 mA in pa2, 7.8 at 0.72 mA in pa1 (pa_ac, tt). pa1's pair is narrow and
* heavily degenerated on purpose. The pair then gives 7 dB instead of 10 dB, so the VGA works at
* higher-gain codes, where its own noise and the DCOC's weigh less against the signal.
xm1 outn inp sa vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 nf={nfi}
+ ad={int((nfi+1)/2)*wi/nfi*0.29} as={int((nfi+2)/2)*wi/nfi*0.29}
+ pd={2*int((nfi+1)/2)*(wi/nfi+0.29)} ps={2*int((nfi+2)/2)*(wi/nfi+0.29)}
xm2 outp inn sb vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 nf={nfi}
+ ad={int((nfi+1)/2)*wi/nfi*0.29} as={int((nfi+2)/2)*wi/nfi*0.29}
+ pd={2*int((nfi+1)/2)*(wi/nfi+0.29)} ps={2*int((nfi+2)/2)*(wi/nfi+0.29)}

* degeneration
* 76 ohm a leg with 9.8 pF in pa1 and 37 ohm with 3.1 pF in pa2. pa1's shelf starts near
* 100 MHz against the line's skin-effect tail, and pa2's near 0.7 GHz against its own load pole,
* so the pair peaks by only 1.5 dB, at 0.4 GHz (pa_ac, tt). A boost at 1 GHz raises the
* crosstalk more than it removes ISI.
* Each leg is four resistors in parallel because one 5.73 um head alone is 59 ohm.
xrs1a sa ta vss sky130_fd_pr__res_high_po_5p73 l={ldeg}
xrs1b sa ta vss sky130_fd_pr__res_high_po_5p73 l={ldeg}
xrs1c sa ta vss sky130_fd_pr__res_high_po_5p73 l={ldeg}
xrs1d sa ta vss sky130_fd_pr__res_high_po_5p73 l={ldeg}
xrs2a sb ta vss sky130_fd_pr__res_high_po_5p73 l={ldeg}
xrs2b sb ta vss sky130_fd_pr__res_high_po_5p73 l={ldeg}
xrs2c sb ta vss sky130_fd_pr__res_high_po_5p73 l={ldeg}
xrs2d sb ta vss sky130_fd_pr__res_high_po_5p73 l={ldeg}
xcs sa sb sky130_fd_pr__cap_mim_m3_1 w={wcs} l={wcs}

* tail and steering switch
* One tail for both pairs, so tail mismatch never reaches the mute offset.
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={ntail} mult={ntail}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsw ta muteb tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* mute pair
* Sized so the tail sits at 0.47 V in mute as in use (0.51 V), which keeps the output
* common mode within 5 mV of its operating value (pa_mute, 20 samples, tt).
xm3 outn mute sm1 vss sky130_fd_pr__nfet_01v8 w={wm} l=0.5 nf=4
+ ad={0.145*wm} as={0.2175*wm} pd={4*(wm/4+0.29)} ps={6*(wm/4+0.29)}
xm4 outp mute sm2 vss sky130_fd_pr__nfet_01v8 w={wm} l=0.5 nf=4
+ ad={0.145*wm} as={0.2175*wm} pd={4*(wm/4+0.29)} ps={6*(wm/4+0.29)}

* mute pair degeneration, 112 ohm a side
* Four long resistors in parallel, because the head mismatch of a single short one
* gave more offset than the pair it degenerates.
xrm1a sm1 tail vss sky130_fd_pr__res_high_po_5p73 l=6.6
xrm1b sm1 tail vss sky130_fd_pr__res_high_po_5p73 l=6.6
xrm1c sm1 tail vss sky130_fd_pr__res_high_po_5p73 l=6.6
xrm1d sm1 tail vss sky130_fd_pr__res_high_po_5p73 l=6.6
xrm2a sm2 tail vss sky130_fd_pr__res_high_po_5p73 l=6.6
xrm2b sm2 tail vss sky130_fd_pr__res_high_po_5p73 l=6.6
xrm2c sm2 tail vss sky130_fd_pr__res_high_po_5p73 l=6.6
xrm2d sm2 tail vss sky130_fd_pr__res_high_po_5p73 l=6.6

* output equaliser
* In mute the outputs are tied through about 120 ohm. Load and mute-pair mismatch alone
* give 1.2 mV sigma at the output, and the equaliser brings it to 0.32 mV with the bias block's
* mismatch in (pa_mute, 20 samples, tt).
xmeq outp muteb outn vdd sky130_fd_pr__pfet_01v8 w={weq} l=0.15 nf=8
+ ad={0.145*weq} as={0.18125*weq} pd={8*(weq/8+0.29)} ps={10*(weq/8+0.29)}
.ends pa
