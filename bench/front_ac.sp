* sabagc front end: gain, bandwidth and DCOC corner against code in both ranges, at the calibrated shaping code
* KLU takes the operating points after the calibration in half the sparse solver's time at ss_cold,
* for gains within 0.003 dB
.option klu
.include "spice/top/front_end.spice"

vdd vdd 0 {vdd}

* line AC-coupled as in the lane bench, 50 ohm a side at 0.9 V, so vcmref sets the pads' level
* The gains are read from the pads, so the coupling's high pass (about 160 kHz with the
* termination) divides out of them and of the DCOC's corner.
vinp linep 0 dc 0.9 ac 0.5
vinn linen 0 dc 0.9 ac -0.5
rinp linep linep_r 50
rinn linen linen_r 50
cinp linep_r inp 10n
cinn linen_r inn 10n

* codes and controls through 1 kohm
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
vc5 c5s 0 dc 0
vc6 c6s 0 dc 0
vc7 c7s 0 dc 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k
rc7 c7s c7 1k
vmute mutes 0 dc 0
rmute mutes pa_mute 1k
vrst rsts 0 dc {vdd}
rrst rsts rst_n 1k

* shaping code, set below to the one that the calibration keeps
vsh0 sh0s 0 dc 0
vsh1 sh1s 0 dc 0
rsh0 sh0s sh0 1k
rsh1 sh1s sh1 1k

* gain range, low first and then high
vrange ranges 0 dc 0
rrange ranges range_hi 1k

xfront inp inn outp outn c0 c1 c2 c3 c4 c5 c6 c7 pa_mute rst_n sh0 sh1 range_hi pk ref vbn vdd 0 front_end

* both slicers load pa2, clocks held low (reset phase)
vck ck 0 dc 0
xslicea outp outn ck ck 0 0 0 0 0 vdd outa vbn vdd 0 slicer
xsliceb outp outn ck 0 0 0 0 0 0 vdd outb vbn vdd 0 slicer
cwouta outa 0 10f
cwoutb outb 0 10f
* wire to both slicers, as in the lane
cwsp outp 0 20f
cwsn outn 0 20f

* shaping calibration as in the lane: divider from a 1 GHz ckd stand-in, rccal and its pdcomp
* Its own code sources step 3, 2, 1 and 0 for 20 ns each from 10 ns, and the control section
* applies the logic's rule to rc_high and sets vsh0 and vsh1 to the code kept. The replica is
* precharged every cycle and the simulation has no noise, so two decisions a code stand in for the
* logic's 16, which keeps the whole front end's transient short.
vckd ckds 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rckd ckds ckd 50
vcalrst calrsts 0 pwl(0 0 5.3n 0 5.5n {vdd})
rcalrst calrsts cal_rst_n 1k
xdivider ckd cal_rst_n clk500 clk250 vdd 0 divider
cl5 clk500 0 15f
cl2 clk250 0 25f
vcsh0 csh0s 0 pwl(0 {vdd} 29.95n {vdd} 30.05n 0 49.95n 0 50.05n {vdd} 69.95n {vdd} 70.05n 0)
vcsh1 csh1s 0 pwl(0 {vdd} 49.95n {vdd} 50.05n 0)
rcsh0 csh0s csh0 1k
rcsh1 csh1s csh1 1k
xrccal clk500 clk250 csh0 csh1 rep rref vdd 0 rccal
xrccmp rep rref clk250 rc_high vdd 0 pdcomp
crc rc_high 0 10f

.control
set wr_singlescale
set wr_vecnames

* calibration: the first code from 3 down whose two counted decisions are both low
tran 50p 96n
let supply = v(vdd)[0]
set supply = "$&supply"
let half = supply/2
meas tran first when v(clk250)=$&half rise=1
let kept = -1
foreach shape 3 2 1 0
  * the 3rd and 4th clk250 rising edges after the code is set
  let start = 10n + (3 - $shape)*20n
  let edge = first + 4n*ceil((start - first)/4n)
  let highs = 0
  let index = 2
  while index < 4
    let when = edge + index*4n
    meas tran sample find v(rc_high) at=$&when
    let highs = highs + (sample gt half)
    let index = index + 1
  end
  if kept < 0
    if highs < 1
      let kept = $shape
    end
  end
end
if kept < 0
  let kept = 0
end
echo "shape_code = $&kept"
* pads held by vcmref through the calibration, from the transient's own operating point
meas tran pad_start find v(inp) at=1n
meas tran pad_end find v(inp) at=95n
let drift = 1000*abs(pad_end - pad_start)
echo "pad_drift_mv = $&drift"
let level0 = supply*(kept - 2*floor(kept/2))
let level1 = supply*floor(kept/2)
alter vsh0 dc = $&level0
alter vsh1 dc = $&level1
destroy all
* The direct Newton try is skipped, because at ff_cold it overflowed the DCOC's xhigh_po bodies
* at code 20 and voided the run. gmin stepping reaches the same points (tt, identical figures).
option noopiter
* the low range's tables are front_ac_CODE.txt and the high range's front_hi_CODE.txt
foreach range 0 1
set tag = ac
if $range > 0
  set tag = hi
  alter vrange dc = $supply
end
foreach code 0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 64 68 72 76 80 84 88 92 96 100 104 108 112 116 120 124 128 132 136 140 144 148 152 156 160 164 168 172 176 180 184 188 192 196 200 204 208 212 216 220 224 228 232 236 240 244 248 252 255
* the high range every 8 codes, which its span and bandwidth need, to save CI time
let keep = 1
let eighth = $code - 8*floor($code/8)
if $range > 0
  if eighth > 0
    let keep = 0
  end
  if $code > 254
    let keep = 1
  end
end
if keep > 0
  let rest = $code
  let bit = rest - 2*floor(rest/2)
  let level = bit*$supply
  alter vc0 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*$supply
  alter vc1 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*$supply
  alter vc2 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*$supply
  alter vc3 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*$supply
  alter vc4 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*$supply
  alter vc5 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*$supply
  alter vc6 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = bit*$supply
  alter vc7 dc = $&level
  * pads and the first cell's tail drain at code 0
  * The extraction renumbers the VGA's devices, so their Vds - Vdsat cannot be read here. The
  * headroom bench finds them by their nets.
  if $code < 1
    op
    let tail = 1000*v(xfront.xvga.sa1)
    let pads = (v(inp) + v(inn))/2
    if $range > 0
      echo "tail1_drain_hi_mv = $&tail"
    else
      echo "tail1_drain_mv = $&tail"
      echo "pad_cm_v = $&pads"
    end
    destroy all
  end
  ac dec 20 1k 20g
  let gain = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
  wrdata front_{$tag}_{$code}.txt gain
  destroy all
end
end
end
shell python3 $ROOT/sabagc/deck_cpu.py
.endc
.end
