* sabagc front end: in-use offset, DCOC range left and regulated-swing spread under mismatch
* KLU: a tenth less time than the sparse solver, for the same figures
.option klu
.include "spice/top/front_end.spice"

* code that the logic finds on the model at 60 mVppd (model bench, tt, extracted VGA, CI run of 0fc6aa2)
.param lane_code=74

vdd vdd 0 {vdd}

* line at the termination's common mode, 50 ohm a side
vinp linep 0 dc 1.2
vinn linen 0 dc 1.2
rinp linep inp 50
rinn linen inn 50

* codes and controls through 1 kohm, starting at the lane's code
vc0 cs0 0 dc {vdd*(lane_code - 2*floor(lane_code/2))}
vc1 cs1 0 dc {vdd*(floor(lane_code/2) - 2*floor(lane_code/4))}
vc2 cs2 0 dc {vdd*(floor(lane_code/4) - 2*floor(lane_code/8))}
vc3 cs3 0 dc {vdd*(floor(lane_code/8) - 2*floor(lane_code/16))}
vc4 cs4 0 dc {vdd*(floor(lane_code/16) - 2*floor(lane_code/32))}
vc5 cs5 0 dc {vdd*(floor(lane_code/32) - 2*floor(lane_code/64))}
vc6 cs6 0 dc {vdd*(floor(lane_code/64) - 2*floor(lane_code/128))}
vc7 cs7 0 dc {vdd*floor(lane_code/128)}
rc0 cs0 c0 1k
rc1 cs1 c1 1k
rc2 cs2 c2 1k
rc3 cs3 c3 1k
rc4 cs4 c4 1k
rc5 cs5 c5 1k
rc6 cs6 c6 1k
rc7 cs7 c7 1k
vmute mutes 0 dc 0
rmute mutes pa_mute 1k
vrst rsts 0 dc {vdd}
rrst rsts rst_n 1k

* shaping code that the calibration keeps at tt (rccal bench)
vsh0 sh0s 0 dc {vdd}
rsh0 sh0s sh0 1k
rsh1 sh1 0 1k

* gain range, low until the last of the codes below
vrange ranges 0 dc 0
rrange ranges range_hi 1k

xfront inp inn outp outn c0 c1 c2 c3 c4 c5 c6 c7 pa_mute rst_n sh0 sh1 range_hi pk ref vbn vdd 0 front_end

* both slicers load pa2, clocks held low (reset phase)
vck ck 0 dc 0
xslicea outp outn ck ck 0 0 0 0 0 vdd outa vbn vdd 0 slicer
xsliceb outp outn ck 0 0 0 0 0 0 vdd outb vbn vdd 0 slicer
cwouta outa 0 10f
cwoutb outb 0 10f

* pdcomp on pkdet, clk250 through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 50
xcmp pk ref clk pd_high vdd 0 pdcomp
cwout pd_high 0 10f

* extra VGA offset current for the range search
* A floating source of x/2 from vgap to vgan is an offset current x (side p less side n).
ioff xfront.vgap xfront.vgan dc 0

* pa2 output forcing for the detector runs
* Open (1 Tohm) in use. At 0.1 ohm against pa2's 212 ohm loads the bench sets the swing.
vfp fp 0 dc 1.5
vfn fn 0 dc 1.5
rfp fp outp 1e12
rfn fn outn 1e12

* hold-node forcing for the comparator threshold
* The detector settles with a time constant near 120 ns, so a swing ramp that it follows
* to 1 mVppd takes about 2 us of the whole front end, some 12 CPU minutes. The flip is
* found in two parts instead: the detector and replica at DC with pa2's output forced, and
* the gain stage and pdcomp with hp ramped from 2.5 mV below hr to 3.5 mV above it. The
* mean of both polarities stands for an alternating pattern. A 2 Gb/s 1010 at pa2's output
* flips 14.9 mVppd higher, within 0.4 mVppd sigma (pkdet and pdcomp alone, 6 samples).
vhpbase hpb 0 dc 0.83
vhpramp hpf hpb pwl(0 -2.5m 1n -2.5m 121n 3.5m)
rhp hpf xfront.xpkdet.hp 1e12

.control
* results live in the constants plot, each analysis is destroyed after use
setplot const
* The direct Newton try fails on this circuit and only doubles each op's time.
option noopiter

* The DCOC's range ends where the offset at the slicer input reaches range_edge, twice the
* in-use limit. The integrator holds the offset at its own until the limiter bounds the output
* pair's drive, near the end of its tail, and past that point each further uA adds about 1 mV.
let range_edge = 20e-3
let swing_low = 0.28
let swing_high = 0.32
let offsets = vector(4)
let ranges = vector(4)
let detector = vector(4)
let supply = 0
let code = 0
let cm = 0
let dir = 0
let low = 0
let high = 0
let middle = 0
let grown = 0
let hr0 = 0
let threshold = 0
let grown_low = 0
let grown_high = 0

* lane's code, decoded from the code sources
op
let supply = v(vdd)
let n = 0
while n lt 8
  let code = code + 2^n*floor(v(cs$&n)/supply + 0.5)
  let n = n + 1
end
let cm = (v(outp) + v(outn))/2
destroy all
echo lane_code = $&code

* detector at DC, swing S as +-S/2 differential at pa2's output for each polarity
alter rfp = 0.1
alter rfn = 0.1
let j = 0
foreach polarity 1 -1
  foreach swing $&swing_low $&swing_high
    let leg = $polarity*$swing/4
    let vp = cm + leg
    let vn = cm - leg
    alter vfp dc = $&vp
    alter vfn dc = $&vn
    op
    let detector[j] = v(xfront.xpkdet.hp) - v(xfront.xpkdet.hr)
    destroy all
    let j = j + 1
  end
end

* comparator and gain stage threshold, hp ramped about hr with pa2's output at rest
alter vfp dc = $&cm
alter vfn dc = $&cm
op
let hr0 = v(xfront.xpkdet.hr)
destroy all
alter vhpbase dc = $&hr0
alter rhp = 1
tran 100p 121n
let held = v(xfront.xpkdet.hp) - v(xfront.xpkdet.hr)
meas tran t_up when v(pd_high)=0.9 rise=1 td=5n
* the threshold lies between the last decision before the flip and the one that flipped,
* taken at clk rise, 2.2 ns ahead of pd_high and one clk250 period apart
let t_up_mid = t_up - 4.2e-9
meas tran held_up find held at=$&t_up_mid
let threshold = held_up
let comparator_threshold_mv = 1000*threshold
print comparator_threshold_mv
destroy all
alter rhp = 1e12
alter rfp = 1e12
alter rfn = 1e12

* flip swing for each polarity, the mean for an alternating pattern
let flip_pos = swing_low + (swing_high - swing_low)*(threshold - detector[0])/(detector[1] - detector[0])
let flip_neg = swing_low + (swing_high - swing_low)*(threshold - detector[2])/(detector[3] - detector[2])
let flip_mvppd = 500*(flip_pos + flip_neg)
let flip_pos_mvppd = 1000*flip_pos
let flip_neg_mvppd = 1000*flip_neg
print flip_pos_mvppd flip_neg_mvppd flip_mvppd

* in-use offset and range left at the lane's code, code 0, code 255 and the high range's code 0
let k = 0
while k lt 4
  if k eq 1
    let n = 0
    while n lt 8
      alter vc$&n dc = 0
      let n = n + 1
    end
  end
  if k eq 2
    let n = 0
    while n lt 8
      alter vc$&n dc = $&supply
      let n = n + 1
    end
  end
  if k eq 3
    let n = 0
    while n lt 8
      alter vc$&n dc = 0
      let n = n + 1
    end
    alter vrange dc = $&supply
  end
  op
  let offsets[k] = 1000*(v(outp) - v(outn))
  let dir = 2*pos(v(xfront.xdcoc.ap) - v(xfront.xdcoc.an)) - 1
  destroy all

  * bisection on extra offset current in the direction that the DCOC already steers
  let low = 0
  let high = 300e-6
  let grown_low = dir*offsets[k]/1000
  let grown_high = 0
  let step = 0
  while step lt 5
    let middle = (low + high)/2
    let value = -dir*middle/2
    alter ioff dc = $&value
    op
    let grown = dir*(v(outp) - v(outn))
    destroy all
    if grown ge range_edge
      let high = middle
      let grown_high = grown
    else
      let low = middle
      let grown_low = grown
    end
    let step = step + 1
  end
  alter ioff dc = 0
  * straight line between the last two points, or the search's end if it never got there
  if grown_high ge range_edge
    let ranges[k] = 1e6*(low + (high - low)*(range_edge - grown_low)/(grown_high - grown_low))
  else
    let ranges[k] = 1e6*high
  end
  let k = k + 1
end

let offset_lane_code_mv = offsets[0]
let offset_code0_mv = offsets[1]
let offset_code255_mv = offsets[2]
let offset_code0_hi_mv = offsets[3]
let offset_inuse_mv = vecmax(abs(offsets))
let range_lane_code_ua = ranges[0]
let range_code0_ua = ranges[1]
let range_code255_ua = ranges[2]
let range_code0_hi_ua = ranges[3]
let dcoc_range_left_ua = vecmin(ranges)
print offset_lane_code_mv offset_code0_mv offset_code255_mv offset_code0_hi_mv offset_inuse_mv
print range_lane_code_ua range_code0_ua range_code255_ua range_code0_hi_ua dcoc_range_left_ua
shell python3 $ROOT/sabagc/deck_cpu.py
.endc
.end
