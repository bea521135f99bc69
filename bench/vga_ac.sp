* sabagc VGA in the front end: its own gain against code at 100 MHz
* KLU: half the sparse solver's time for the operating points at ss_cold, the same gains
.option klu
* The VGA is the drawn block. The idac drives it, pa1 and the DCOC load it, and the rest
* of the front end closes the DCOC loop, all as schematics.
.include "spice/top/front_end.spice"
.include "spice/bias.spice"
.include "spice/vcmref.spice"
.include "spice/term.spice"
.include "spice/idac.spice"
.include "spice/pa.spice"
.include "spice/dcoc.spice"
.include "spice/pkdet.spice"
.include "spice/slicer.spice"

vdd vdd 0 {vdd}

* line at the termination's common mode, 50 ohm a side
vinp linep 0 dc 1.2 ac 0.5
vinn linen 0 dc 1.2 ac -0.5
rinp linep inp 50
rinn linen inn 50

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

* shaping code 1, the one that the calibration keeps at tt; it loads only the post-amplifiers
vsh0 sh0s 0 dc {vdd}
rsh0 sh0s sh0 1k
rsh1 sh1 0 1k
* low gain range, the one that the row holds
rrange range_hi 0 1k

xfront inp inn outp outn c0 c1 c2 c3 c4 c5 c6 c7 pa_mute rst_n sh0 sh1 range_hi pk ref vbn vdd 0 front_end

* both slicers load pa2, clocks held low (reset phase)
vck ck 0 dc 0
xslicea outp outn ck ck 0 0 0 0 0 vdd outa vbn vdd 0 slicer
xsliceb outp outn ck 0 0 0 0 0 0 vdd outb vbn vdd 0 slicer
cwouta outa 0 10f
cwoutb outb 0 10f

.control
set wr_singlescale
set wr_vecnames
* The direct Newton try is skipped, as in front_ac, because at ss_cold it overflowed the DCOC's
* xhigh_po bodies and voided the run. gmin stepping reaches the operating points.
option noopiter
op
let supply = v(vdd)
set supply = "$&supply"
destroy all
foreach code 0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 64 68 72 76 80 84 88 92 96 100 104 108 112 116 120 124 128 132 136 140 144 148 152 156 160 164 168 172 176 180 184 188 192 196 200 204 208 212 216 220 224 228 232 236 240 244 248 252 255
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
  ac lin 3 90meg 110meg
  let gain = db(v(xfront.vgap) - v(xfront.vgan)) - db(v(inp) - v(inn))
  wrdata vga_ac_{$code}.txt gain
  destroy all
end
.endc
.end
