* slicer offset: trims found with pa2 muted, thresholds read with mute released
.param cm1=1.557 per=5n tr=100p ta=1.4n tb=1.9n

vdd vdd 0 {vdd}
xbias vbn vbp vneg vdd 0 bias

* pa1's output level through its 333 ohm loads, ramp sources in series
vcm cm 0 {cm1}
vrp p1s cm pwl(0 0 1 0)
vrn n1s cm pwl(0 0 1 0)
rp1 p1s p1 333
rn1 n1s n1 333

vmute mutes 0 {vdd}
rmute mutes pa_mute 1k

* shaping code that the calibration keeps at tt (rccal bench)
vsh0 sh0s 0 {vdd}
rsh0 sh0s sh0 1k
rsh1 sh1 0 1k

xpa2 p1 n1 sp sn pa_mute sh0 sh1 0 vbn vdd 0 pa

* 1 GHz phases, 50 ps edges through 50 ohm
vcp cps 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
vcn cns 0 pulse({vdd} 0 1n 50p 50p 450p 1n)
rcp cps clkp 50
rcn cns clkn 50
xclkbuf clkp clkn cka ckb ckd vdd 0 clkbuf

* slicers as in the lane
xslicea sp sn cka cka ta0 ta1 ta2 ta3 ta4 ta5 da vbn vdd 0 slicer
xsliceb sp sn ckb 0 tb0 tb1 tb2 tb3 tb4 tb5 db vbn vdd 0 slicer

* wire estimates of the lane
cwsp sp 0 20f
cwsn sn 0 20f
cwcka cka 0 15f
cwckb ckb 0 15f
cwckd ckd 0 10f
cwda da 0 10f
cwdb db 0 10f

* demux inputs
* Each stream drives two C2MOS latch inputs in the demux's first cell, about
* 4 fF. The demux itself (with the divider for its clocks) more than doubled
* the run time and left both thresholds where they were (tt, seed 1), so its
* inputs stand in.
cdxa da 0 4f
cdxb db 0 4f

* trim staircases, one code every 5 ns
* Each slicer's code steps 0.3 ns after its own decision. The DAC needs about
* 2.7 ns to settle within 0.2 LSB, so two decisions a code are dropped and
* three are counted.
vta0 ta0s 0 pulse(0 {vdd} {ta+1*per-tr/2} {tr} {tr} {1*per-tr} {2*per})
vta1 ta1s 0 pulse(0 {vdd} {ta+2*per-tr/2} {tr} {tr} {2*per-tr} {4*per})
vta2 ta2s 0 pulse(0 {vdd} {ta+4*per-tr/2} {tr} {tr} {4*per-tr} {8*per})
vta3 ta3s 0 pulse(0 {vdd} {ta+8*per-tr/2} {tr} {tr} {8*per-tr} {16*per})
vta4 ta4s 0 pulse(0 {vdd} {ta+16*per-tr/2} {tr} {tr} {16*per-tr} {32*per})
vta5 ta5s 0 pulse(0 {vdd} {ta+32*per-tr/2} {tr} {tr} {32*per-tr} {64*per})
vtb0 tb0s 0 pulse(0 {vdd} {tb+1*per-tr/2} {tr} {tr} {1*per-tr} {2*per})
vtb1 tb1s 0 pulse(0 {vdd} {tb+2*per-tr/2} {tr} {tr} {2*per-tr} {4*per})
vtb2 tb2s 0 pulse(0 {vdd} {tb+4*per-tr/2} {tr} {tr} {4*per-tr} {8*per})
vtb3 tb3s 0 pulse(0 {vdd} {tb+8*per-tr/2} {tr} {tr} {8*per-tr} {16*per})
vtb4 tb4s 0 pulse(0 {vdd} {tb+16*per-tr/2} {tr} {tr} {16*per-tr} {32*per})
vtb5 tb5s 0 pulse(0 {vdd} {tb+32*per-tr/2} {tr} {tr} {32*per-tr} {64*per})
rta0 ta0s ta0 1k
rta1 ta1s ta1 1k
rta2 ta2s ta2 1k
rta3 ta3s ta3 1k
rta4 ta4s ta4 1k
rta5 ta5s ta5 1k
rtb0 tb0s tb0 1k
rtb1 tb1s tb1 1k
rtb2 tb2s tb2 1k
rtb3 tb3s tb3 1k
rtb4 tb4s tb4 1k
rtb5 tb5s tb5 1k

.control
* Decision m of slicer A is taken at 1.09 + m ns and read on da at 1.98 + m ns,
* B's half a period later. The tables below are linearized at 20 ps, so the
* input before decision m sits at index 51 + 50m (A) or 76 + 50m (B).

* The state lives in the const plot, which stays visible from every plot that
* the runs and linearize add.
setplot const
let vsup = 0
let found_a = -1
let found_b = -1
let code = 0
let next = 0
let ones_a = 0
let ones_b = 0
let k = 0
let m = 0
let h = 0
let npts = 0
let mv = 0
let thr = vector(4)
let gap = vector(4)
let first = 0
let bit = 0
let sl = 0
let ph = 0
let mend = 0
let mstart = 0
let done = 0
let tcheck = 0

* offset_cal's search with pa_mute set
* Both trims walk up from code 0 together, and each slicer's trim is the first
* code with half of its decisions or fewer at one. ngspice's devices are
* silent in transient, so three decisions a code stand in for the logic's 64.
* The run pauses every two codes and ends once both slicers have crossed.
save v(sp) v(sn) v(da) v(db)
let next = 2
let tcheck = 5n*next + 2.6n
stop when time > $&tcheck
tran 20p 323n 0 30p
while done < 0.5
  linearize v(da) v(db)
  let da = v(da)
  let db = v(db)
  while code < next
    let ones_a = 0
    let ones_b = 0
    let k = 0
    while k < 3
      let m = 5*code+3+k
      let ones_a = ones_a + (da[99+50*m] gt 0.9)
      let ones_b = ones_b + (db[124+50*m] gt 0.9)
      let k = k + 1
    end
    if found_a < 0
      if ones_a < 1.5
        let found_a = code
      end
    end
    if found_b < 0
      if ones_b < 1.5
        let found_b = code
      end
    end
    let code = code + 1
  end
  if found_a >= 0
    if found_b >= 0
      let done = 1
    end
  end
  if code > 63
    let done = 1
  end
  if done < 0.5
    setplot tran1
    delete all
    let next = next + 2
    let tcheck = 5n*next + 2.6n
    stop when time > $&tcheck
    resume
  end
end
delete all
setplot const
echo "search walked $&code codes"
* No crossing is offset_cal's cal_fail, which leaves the trim at the end of the search, 0 or 63.
* The residual is still read there, so a failed calibration shows as a large offset.
let cal_fail_a = 0
let cal_fail_b = 0
if found_a < 0.5
  echo "slicer A: no trim crossing (at half or fewer ones from code 0, or above half up to 63)"
  let cal_fail_a = 1
  if found_a < 0
    let found_a = 63
  end
end
if found_b < 0.5
  echo "slicer B: no trim crossing (at half or fewer ones from code 0, or above half up to 63)"
  let cal_fail_b = 1
  if found_b < 0
    let found_b = 63
  end
end

* pa2's own output offset and gain with mute released
alter vmute dc = 0
alter @vrp[pwl] = [ 0 2m 1 2m ]
alter @vrn[pwl] = [ 0 -2m 1 -2m ]
op
let xop = v(sp) - v(sn)
set xhi = "$&xop"
let xop = v(vdd)
set vddop = "$&xop"
alter @vrp[pwl] = [ 0 -2m 1 -2m ]
alter @vrn[pwl] = [ 0 2m 1 2m ]
op
let xop = v(sp) - v(sn)
set xlo = "$&xop"
setplot const
let vsup = $vddop
let gain = ($xhi - $xlo)/8m
let vos = ($xhi + $xlo)/2

* threshold ramps at pa2's input, mute released
* The ramp is set by the differential input x that it gives at the slicers.
* At trim 32 it runs from -80 to +80 mV at 5.2 mV/ns, wide enough for a slicer
* whose trim is miswired at its middle code. At the found trims it runs
* from -61 to +61 mV, at 1 mV/ns between -11 and +11 mV and at 4 mV/ns
* outside, so a threshold beyond the limit never reads inside it and a failed
* calibration's residual is still read.
let tx = vector(10)
let xx = vector(10)
let tx[0] = 0
let xx[0] = -80m
let tx[1] = 2n
let xx[1] = -80m
let tx[2] = 32.67n
let xx[2] = 80m
let tx[3] = 33.5n
let xx[3] = 80m
let tx[4] = 34n
let xx[4] = -61m
let tx[5] = 36.5n
let xx[5] = -61m
let tx[6] = 49n
let xx[6] = -11m
let tx[7] = 71n
let xx[7] = 11m
let tx[8] = 83.5n
let xx[8] = 61m
let tx[9] = 85n
let xx[9] = 61m
let vx = (xx - vos)/gain/2
let npts = 0
set pts = ( )
set mpts = ( )
while npts < 10
  let h = tx[npts]
  let mv = vx[npts]
  set pts = ( $pts $&h $&mv )
  let mv = -vx[npts]
  set mpts = ( $mpts $&h $&mv )
  let npts = npts + 1
end
alter @vrp[pwl] = [ $pts ]
alter @vrn[pwl] = [ $mpts ]

* trims: 32 until 33.5 ns, then the codes found
let h = vsup*(floor(found_a/1) - 2*floor(found_a/2))
alter @vta0[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_a/2) - 2*floor(found_a/4))
alter @vta1[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_a/4) - 2*floor(found_a/8))
alter @vta2[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_a/8) - 2*floor(found_a/16))
alter @vta3[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_a/16) - 2*floor(found_a/32))
alter @vta4[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_a/32) - 2*floor(found_a/64))
alter @vta5[pulse] = [ $&vsup $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_b/1) - 2*floor(found_b/2))
alter @vtb0[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_b/2) - 2*floor(found_b/4))
alter @vtb1[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_b/4) - 2*floor(found_b/8))
alter @vtb2[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_b/8) - 2*floor(found_b/16))
alter @vtb3[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_b/16) - 2*floor(found_b/32))
alter @vtb4[pulse] = [ 0 $&h 33.45n 100p 100p 1u 2u ]
let h = vsup*(floor(found_b/32) - 2*floor(found_b/64))
alter @vtb5[pulse] = [ $&vsup $&h 33.45n 100p 100p 1u 2u ]

tran 20p 85n 0 30p
linearize v(sp) v(sn) v(da) v(db)
let xs = v(sp) - v(sn)
let da = v(da)
let db = v(db)

* flips: A and B at trim 32 (decisions 0 to 31), then at the found trims
* (36 to 82, the first 2.7 ns after the trim change dropped). The threshold
* is the mean of x at the last zero and the first one, and the first decision
* of each ramp must be a zero. x is read at the slicers, so pa2's own output
* offset (pa2_offset_mv, removed by the DCOC in use) is not in it.
foreach case 0 1 2 3
  let sl = $case - 2*floor($case/2)
  let ph = floor($case/2)
  let mstart = 36*ph
  let mend = 31 + 51*ph
  let first = -1
  let m = mstart
  while m <= mend
    if first < 0
      let bit = (da[99+50*m]*(1-sl) + db[124+50*m]*sl) gt 0.9
      if bit > 0.5
        let first = m
      end
    end
    let m = m + 1
  end
  if first < 0
    echo "no flip on ramp $case (slicer $&sl): threshold above the ramp"
    quit 1
  end
  if first < mstart + 0.5
    echo "no flip on ramp $case (slicer $&sl): threshold below the ramp"
    quit 1
  end
  let h = 51 + 25*sl + 50*first
  let thr[$case] = (xs[h] + xs[h-50])/2
  let gap[$case] = xs[h] - xs[h-50]
end

let offset_untrimmed_mv = 1000*vecmax(abs(thr[0,1]))
let offset_trimmed_mv = 1000*vecmax(abs(thr[2,3]))
let untrimmed_a_mv = 1000*thr[0]
let untrimmed_b_mv = 1000*thr[1]
let threshold_a_mv = 1000*thr[2]
let threshold_b_mv = 1000*thr[3]
let ramp_step_mv = 1000*vecmax(gap[2,3])
let pa2_offset_mv = 1000*vos
echo "trim_a = $&found_a"
echo "trim_b = $&found_b"
echo "untrimmed_a_mv = $&untrimmed_a_mv"
echo "untrimmed_b_mv = $&untrimmed_b_mv"
echo "threshold_a_mv = $&threshold_a_mv"
echo "threshold_b_mv = $&threshold_b_mv"
echo "ramp_step_mv = $&ramp_step_mv"
echo "pa2_offset_mv = $&pa2_offset_mv"
echo "pa2_gain = $&gain"
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "cal_fail_a = $&cal_fail_a"
echo "cal_fail_b = $&cal_fail_b"
shell python3 $ROOT/sabagc/deck_cpu.py
.endc
.end
