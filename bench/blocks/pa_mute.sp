* pa2 output offset with mute asserted and both inputs equal
vdd vdd 0 {vdd}

xbias vbn vbp vneg vdd 0 bias

* both inputs from one 1.55 V source, as from pa1 loads
vin vcm 0 1.55
rinp vcm in_p 333
rinn vcm in_n 333

* mute from a logic driver
vmute mute_src 0 {vdd}
rmute mute_src mute 1k

* shaping code that the calibration keeps at tt (rccal bench)
vsh0 sh0s 0 {vdd}
rsh0 sh0s sh0 1k
rsh1 sh1 0 1k

vsup vdd vdd_pa 0
xpa2 in_p in_n out_p out_n mute sh0 sh1 0 vbn vdd_pa 0 pa

* both slicers as in the lane, clocks held low (reset phase), trim code 32
vck cks 0 dc 0
rck cks ck 50
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
xslicea out_p out_n ck ck t0 t1 t2 t3 t4 t5 outa vbn vdd 0 slicer
xsliceb out_p out_n ck 0 t0 t1 t2 t3 t4 t5 outb vbn vdd 0 slicer
cwouta outa 0 10f
cwoutb outb 0 10f
cwp out_p 0 20f
cwn out_n 0 20f

.control
op
let mute_offset_mv = 1000*v(out_p,out_n)
let mute_offset_abs_mv = abs(mute_offset_mv)
let mute_cm = (v(out_p)+v(out_n))/2
let pa2_current_ma = 1000*i(vsup)
print mute_offset_mv mute_offset_abs_mv mute_cm pa2_current_ma

* same part with mute released
alter vmute dc = 0
op
let run_cm = (v(out_p)+v(out_n))/2
let run_offset_mv = 1000*v(out_p,out_n)
let cm_shift_mv = 1000*(op1.mute_cm - run_cm)
print run_cm cm_shift_mv run_offset_mv
shell python3 $ROOT/sabagc/deck_cpu.py
.endc
.end
