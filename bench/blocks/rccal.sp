* rccal: replica against reference at each shape code, and the code that the calibration keeps
vdd vdd 0 {vdd}
* rccal's own supply, to read its current
vddr vddr 0 {vdd}

* ckd stand-in, 1 GHz, rising at 1.025 ns + k ns
vck cks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rck cks ck 50

* reset released at 5.3 ns
vrst rsts 0 pwl(0 0 5.3n 0 5.5n {vdd})
rrst rsts rst_n 1k

xdiv ck rst_n clk500 clk250 vdd 0 divider
* demux and 50 um of wire on each clock
cl5 clk500 0 15f
cl2 clk250 0 25f

* shape code through 1 kohm: 3, 2, 1 and 0 for 96 ns each from 10 ns, as the logic steps it
vsh0 sh0s 0 pwl(0 {vdd} 105.95n {vdd} 106.05n 0 201.95n 0 202.05n {vdd} 297.95n {vdd} 298.05n 0)
vsh1 sh1s 0 pwl(0 {vdd} 201.95n {vdd} 202.05n 0)
rsh0 sh0s sh0 1k
rsh1 sh1s sh1 1k

xcal clk500 clk250 sh0 sh1 rep ref vddr 0 rccal
xcmp rep ref clk250 rc_high vdd 0 pdcomp
* logic input and 20 um of wire
crc rc_high 0 10f

.tran 50p 400n
.control
run
let supply = v(vdd)[0]
let half = supply/2
meas tran first when v(clk250)=$&half rise=1
let margins = vector(4)
let kept = -1
foreach code 3 2 1 0
  * the 9th to 24th clk250 rising edges after the code is set, where the logic counts
  let start = 10n + (3 - $code)*96n
  let edge = first + 4n*ceil((start - first)/4n)
  let highs = 0
  let index = 8
  while index < 24
    let when = edge + index*4n
    meas tran sample find v(rc_high) at=$&when
    let highs = highs + (sample gt half)
    let index = index + 1
  end

  * rep and ref 20 ps ahead of the window's last decision, rc where its discharge began
  let when = edge + 23*4n - 20p
  meas tran vrep find v(rep) at=$&when
  meas tran vref find v(ref) at=$&when
  let when = edge + 23*4n - 2.3n
  meas tran vtop find v(xcal.rc) at=$&when
  let margin = 1000*(vrep - vref)
  * The same margin as a share of R times C, for an exponential from vtop: positive is slow.
  let margins[$code] = 100*(ln(vref/vtop)/ln(vrep/vtop) - 1)
  let rc_margin = margins[$code]
  echo "highs_code{$code} = $&highs"
  echo "margin_code{$code}_mv = $&margin"
  echo "rc_margin_code{$code}_pct = $&rc_margin"
  echo "precharge_code{$code}_v = $&vtop"
  if kept < 0
    if highs < 8
      let kept = $code
    end
  end
end
if kept < 0
  let kept = 0
end
echo "shape_code = $&kept"

* distance to the thresholds on either side of the code kept; 100 where there is none
let fast_side = 100
let slow_side = 100
if kept > 0
  let fast_side = -margins[kept]
end
if kept < 3
  let slow_side = margins[kept + 1]
end
let kept_margin_pct = fast_side
if slow_side < fast_side
  let kept_margin_pct = slow_side
end
print kept_margin_pct
meas tran rccal_supply avg i(vddr) from=20n to=100n
let rccal_current_ua = -1e6*rccal_supply
print rccal_current_ua
.endc
.end
