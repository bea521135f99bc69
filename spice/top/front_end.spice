* sabagc front end: termination to slicer inputs, with the gain control and offset loops
.subckt front_end inp inn outp outn c0 c1 c2 c3 c4 c5 c6 c7 pa_mute rst_n sh0 sh1 range_hi pk ref vbn vdd vss

* references
xbias vbn vbp vneg vdd vss bias
xvcm vcm vbn vdd vss vcmref
xterm inp inn vcm vdd vss term

* gain
xidac c0 c1 c2 c3 c4 c5 c6 c7 vctrl vneg vdd vss idac
xvga inp inn vgap vgan vctrl vneg range_hi vdd vss vga
xpa1 vgap vgan pa1p pa1n vss sh0 sh1 range_hi vbn vdd vss pa wi=16 nfi=4 ntail=30 lload=10.46 ldeg=4.1 wcs=60 wcst=21.6 wcl=6.7 wtr=11.5 wm=2 weq=4 wsw=160 nfsw=32
xpa2 pa1p pa1n outp outn pa_mute sh0 sh1 vss vbn vdd vss pa

* loops on pa2's output
xdcoc outp outn vgap vgan pa_mute rst_n vbn vdd vss dcoc
xpkdet outp outn pk ref vbn vdd vss pkdet

* wire estimates between blocks
cwinp inp vss 8f
cwinn inn vss 8f
cwvgap vgap vss 10f
cwvgan vgan vss 10f
cwpa1p pa1p vss 8f
cwpa1n pa1n vss 8f
cwctrl vctrl vss 15f
.ends front_end
