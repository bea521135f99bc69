* vga gain and bandwidth against the idac code
xbias bias_vbn bias_vbp vneg vddr 0 bias
xidac c0 c1 c2 c3 c4 c5 c6 c7 vctrl vneg vddr 0 idac
xvga inp inn outp outn vctrl vneg range_hi vddv 0 vga
* low gain range
rrange range_hi 0 1k
vdd vdd 0 {vdd}
vsensev vdd vddv 0
vsenser vdd vddr 0

* only vneg is taken from the bias block, pa1 has its own vbn below

* input at the termination common mode, 25 ohm per side behind the pads
vinp srcp 0 dc 1.2 ac 0.5
vinn srcn 0 dc 1.2 ac -0.5
rsp srcp inp 25
rsn srcn inn 25

* code bits, each through 1 kohm
vc0 cd0 0 0
vc1 cd1 0 0
vc2 cd2 0 0
vc3 cd3 0 0
vc4 cd4 0 0
vc5 cd5 0 0
vc6 cd6 0 0
vc7 cd7 0 0
rc0 cd0 c0 1k
rc1 cd1 c1 1k
rc2 cd2 c2 1k
rc3 cd3 c3 1k
rc4 cd4 c4 1k
rc5 cd5 c5 1k
rc6 cd6 c6 1k
rc7 cd7 c7 1k

* load, pa1 with its mute at vss and the DCOC
ibn vdd vbn 50u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* shaping code 1, the one that the calibration keeps at tt; it only loads pa1's output
vsh0 sh0s 0 {vdd}
rsh0 sh0s sh0 1k
rsh1 sh1 0 1k
xpa1 outp outn pa1p pa1n 0 sh0 sh1 0 vbn vdd 0 pa wi=16 nfi=4 ntail=30 lload=10.46 ldeg=4.1 wcs=60 wcst=21.6 wcl=6.7 wtr=11.5 wm=2 weq=4 wsw=160 nfsw=32
* The DCOC senses pa1's outputs, because pa2 is only its input capacitance here. Its loop
* sets the same balanced point, and its corner sits far below the 10 MHz where the sweep starts.
xdc pa1p pa1n outp outn hold pre_n vbn vdd 0 dcoc
vhold hold_src 0 dc 0
rhold hold_src hold 1k
vpre pre_src 0 dc {vdd}
rpre pre_src pre_n 1k
* wire estimate, 100 um of met1 from the vga to pa1
cwoutp outp 0 10f
cwoutn outn 0 10f
* pa2 input and wire, estimated
cpa2p pa1p 0 70f
cpa2n pa1n 0 70f

.control
* results live in the constants plot, each analysis is destroyed after use
setplot const
let vdd_level = 0
let bias_idac_idd_ma = 0
let gains = vector(65)
let bands = vector(65)
let codes = vector(65)*4
let codes[64] = 255
let vga_idd_max = 0
let vga_idd_ma_code0 = 0
let cm_min = 10
let cm_max = 0

op
let vdd_level = v(vdd)
let bias_idac_idd_ma = i(vsenser)*1e3
destroy all

let n = 0
while n lt 65
  let code = codes[n]
  let rest = code
  let bit = 0
  while bit lt 8
    let level = vdd_level*(rest - 2*floor(rest/2))
    alter vc$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  op
  let idd = i(vsensev)*1e3
  let cm = (v(outp) + v(outn))/2
  if idd gt vga_idd_max
    let vga_idd_max = idd
  end
  if cm lt cm_min
    let cm_min = cm
  end
  if cm gt cm_max
    let cm_max = cm
  end
  if code eq 0
    let vga_idd_ma_code0 = idd
  end

  ac dec 40 10e6 30e9
  let response = db(v(outp,outn)/v(inp,inn))
  let f = real(frequency)
  * gain at 200 MHz, then the first -3 dB crossing above it
  let k = 0
  while f[k] lt 200e6
    let k = k + 1
  end
  let gain = response[k-1] + (response[k] - response[k-1])*(log10(200e6) - log10(f[k-1]))/(log10(f[k]) - log10(f[k-1]))
  let limit = gain - 3
  let band = 0
  while k lt length(f)
    if response[k] lt limit
      let band = 10^(log10(f[k-1]) + (log10(f[k]) - log10(f[k-1]))*(limit - response[k-1])/(response[k] - response[k-1]))
      break
    end
    let k = k + 1
  end
  let bw = band/1e9
  let gains[n] = gain
  let bands[n] = bw
  echo gain_db_code$&code = $&gain
  echo bw_ghz_code$&code = $&bw
  let n = n + 1
  destroy all
end

let bw_min_ghz = vecmin(bands)
let vga_idd_ma_max = vga_idd_max
let total_idd_ma_code0 = vga_idd_ma_code0 + bias_idac_idd_ma
let out_cm_min = cm_min
let out_cm_max = cm_max
print bw_min_ghz
print vga_idd_ma_code0 vga_idd_ma_max bias_idac_idd_ma total_idd_ma_code0
print out_cm_min out_cm_max

* widest span of gain within 1.5 dB of a straight line against code
let best = 0
let first = 0
let last = 0
let i = 0
while i lt 63
  let j = 64
  while j gt i + 1
    let span = abs(gains[j] - gains[i])
    if span le best
      break
    end
    let x = codes[i,j]
    let y = gains[i,j]
    let slope = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))*(x - mean(x)))
    let residual = y - mean(y) - slope*(x - mean(x))
    if (vecmax(residual) - vecmin(residual))/2 le 1.5
      let best = span
      let first = codes[i]
      let last = codes[j]
      break
    end
    let j = j - 1
  end
  let i = i + 1
end
let window_db = best
let window_first_code = first
let window_last_code = last
print window_db window_first_code window_last_code
.endc
.end
