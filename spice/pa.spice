* pa: CML post-amplifier with RC source degeneration and a shaping trim
* The defaults are pa2 (2.5 mA). pa1 (1.5 mA, mute at vss) takes
* wi=16 nfi=4 ntail=30 lload=10.46 ldeg=4.1 wcs=60 wcst=21.6 wcl=6.7 wtr=11.5 wm=2 weq=4 wsw=160 nfsw=32.
.subckt pa inp inn outp outn mute sh0 sh1 range_hi vbn vdd vss
+ params: wi=70 nfi=14 ntail=50 lload=6.19 ldeg=1.3 wcs=39 wcst=12.8 wcl=6.7 wtr=11.5 wm=24 weq=40
+ wsw=40 nfsw=8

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
* The load capacitance rolls the pair off, which keeps the neighbours' far-end crosstalk, rising
* with frequency, away from the slicers. They are NMOS gates held in inversion by the output
* level, because their capacitance moves under 1 % over the corners, while MIM capacitors follow
* the poly loads (both high at ss). L = 1 um keeps the channel's resistance out of the way. The
* fixed part is small because the shaping code adds the rest (below). In pa2 the peak detector's
* gates add about 0.12 pF a side.
xclp vss outp vss vss sky130_fd_pr__nfet_01v8 w={wcl} l=1 nf=8
+ ad={4*wcl/8*0.29} as={5*wcl/8*0.29} pd={8*(wcl/8+0.29)} ps={10*(wcl/8+0.29)}
xcln vss outn vss vss sky130_fd_pr__nfet_01v8 w={wcl} l=1 nf=8
+ ad={4*wcl/8*0.29} as={5*wcl/8*0.29} pd={8*(wcl/8+0.29)} ps={10*(wcl/8+0.29)}

* switched load capacitors
* Binary weighted, wtr for sh0 and twice that for sh1 in units of the same finger width, each side
* through its own NMOS switch to vss (a switch shared by both sides would leave the pair's
* midpoint a virtual ground). An open switch leaves the gate in series with its channel node's
* junction and depletion capacitance, about 0.28 of the closed value, so code 0 still carries
* 0.28 of 3*wtr. With wcl=6.7 and wtr=11.5 code 0 loads an output about like a fixed W=16 gate
* and code 3 like W=40. The switches are a quarter of the capacitor's width, about 190 ohm in
* series with 125 fF for a W=16 unit at tt.
xct0p ct0p outp ct0p vss sky130_fd_pr__nfet_01v8 w={wtr} l=1 nf=8
+ ad={4*wtr/8*0.29} as={5*wtr/8*0.29} pd={8*(wtr/8+0.29)} ps={10*(wtr/8+0.29)}
xct0n ct0n outn ct0n vss sky130_fd_pr__nfet_01v8 w={wtr} l=1 nf=8
+ ad={4*wtr/8*0.29} as={5*wtr/8*0.29} pd={8*(wtr/8+0.29)} ps={10*(wtr/8+0.29)}
xst0p ct0p sh0 vss vss sky130_fd_pr__nfet_01v8 w={wtr/4} l=0.15
+ ad={wtr/4*0.29} as={wtr/4*0.29} pd={2*(wtr/4+0.29)} ps={2*(wtr/4+0.29)}
xst0n ct0n sh0 vss vss sky130_fd_pr__nfet_01v8 w={wtr/4} l=0.15
+ ad={wtr/4*0.29} as={wtr/4*0.29} pd={2*(wtr/4+0.29)} ps={2*(wtr/4+0.29)}
xct1p ct1p outp ct1p vss sky130_fd_pr__nfet_01v8 w={2*wtr} l=1 nf=16
+ ad={wtr*0.29} as={9*wtr/8*0.29} pd={16*(wtr/8+0.29)} ps={18*(wtr/8+0.29)}
xct1n ct1n outn ct1n vss sky130_fd_pr__nfet_01v8 w={2*wtr} l=1 nf=16
+ ad={wtr*0.29} as={9*wtr/8*0.29} pd={16*(wtr/8+0.29)} ps={18*(wtr/8+0.29)}
xst1p ct1p sh1 vss vss sky130_fd_pr__nfet_01v8 w={wtr/2} l=0.15
+ ad={wtr/2*0.29} as={wtr/2*0.29} pd={2*(wtr/2+0.29)} ps={2*(wtr/2+0.29)}
xst1n ct1n sh1 vss vss sky130_fd_pr__nfet_01v8 w={wtr/2} l=0.15
+ ad={wtr/2*0.29} as={wtr/2*0.29} pd={2*(wtr/2+0.29)} ps={2*(wtr/2+0.29)}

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
* 76 ohm a leg in pa1 and 37 ohm in pa2, with 7.2 pF (pa1) and 3.0 pF (pa2) at code 0 and
* 12.8 pF and 5.0 pF at code 3. pa1's shelf starts near 100 MHz against the line's skin-effect
* tail, and pa2's near 0.7 GHz against its own load pole. More capacitance at the higher codes
* moves both shelves down with the load poles, so the pair's gain at 100 MHz rises by 0.85 dB
* from code 0 to 3 while its bandwidth falls from 2.3 to 1.2 GHz (pa_ac, tt).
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

* range bypass
* range_hi closes a switch beside each degeneration leg, 13 to 22 ohm against the leg's 76, so the
* degeneration and its DC drop fall to about a fifth. The zero moves up with it and the shelf
* flattens, so pa1 gives 1.4 to 2.1 dB more at 100 MHz and peaks less above it. pa2 ties
* range_hi to vss.
xbya sa range_hi ta vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xbyb sb range_hi ta vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* switched degeneration capacitors
* Each bit is two MIM capacitors of side wcst (sqrt(2)*wcst for sh1), each from one source
* through an NMOS switch to the other, so a closed bit adds 2*wcst^2 (4*wcst^2) of area across
* the sources and blocks DC either way. The switches sit near 0.5 V, so they are wide for
* their gate drive.
xcd0a sa cd0a sky130_fd_pr__cap_mim_m3_1 w={wcst} l={wcst}
xsd0a cd0a sh0 sb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcd0b sb cd0b sky130_fd_pr__cap_mim_m3_1 w={wcst} l={wcst}
xsd0b cd0b sh0 sa vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcd1a sa cd1a sky130_fd_pr__cap_mim_m3_1 w={1.4142*wcst} l={1.4142*wcst}
xsd1a cd1a sh1 sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcd1b sb cd1b sky130_fd_pr__cap_mim_m3_1 w={1.4142*wcst} l={1.4142*wcst}
xsd1b cd1b sh1 sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* tail and steering switch
* One tail for both pairs, so tail mismatch never reaches the mute offset. pa1 takes a switch
* four times as wide (wsw=160), whose drop at ss_low_rc left its tail 10 mV over Vdsat.
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={ntail} mult={ntail}
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsw ta muteb tail vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf={nfsw}
+ ad={nfsw/2*wsw/nfsw*0.29} as={(nfsw/2+1)*wsw/nfsw*0.29} pd={nfsw*(wsw/nfsw+0.29)} ps={(nfsw+2)*(wsw/nfsw+0.29)}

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
