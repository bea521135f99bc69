* clocked half of the lane: clkbuf, slicers, divider and demux

* one supply per block so that each current can be read
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vddv vddv 0 {vdd}
vddm vddm 0 {vdd}

* bias for the trim DACs
ibn vdd vbn 50u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1 GHz phases, 50 ps edges through 50 ohm
vcp cps 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
vcn cns 0 pulse({vdd} 0 1n 50p 50p 450p 1n)
rcp cps clkp 50
rcn cns clkn 50

* reset released at 10.3 ns, not aligned to the clock
vrst rsts 0 pwl(0 0 10.3n 0 10.5n {vdd})
rrst rsts rst_n 1k

* trim code 32 on both slicers
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k

* PRBS7 at 2 Gb/s, 300 mVppd around 1.5 V, 80 ps edges through 50 ohm a side.
* Bit j is centred on 1.11 ns + j*0.5 ns, where cka (even j) or ckb (odd j) rises.
vdp dps 0 pwl(
+ 0.000n 1.575 4.320n 1.575 4.400n 1.425 7.320n 1.425 7.400n 1.575 7.820n 1.575
+ 7.900n 1.425 10.320n 1.425 10.400n 1.575 11.320n 1.575 11.400n 1.425 13.320n 1.425
+ 13.400n 1.575 13.820n 1.575 13.900n 1.425 14.320n 1.425 14.400n 1.575 14.820n 1.575
+ 14.900n 1.425 16.320n 1.425 16.400n 1.575 18.320n 1.575 18.400n 1.425 19.320n 1.425
+ 19.400n 1.575 19.820n 1.575 19.900n 1.425 21.320n 1.425 21.400n 1.575 21.820n 1.575
+ 21.900n 1.425 22.320n 1.425 22.400n 1.575 23.320n 1.575 23.400n 1.425 24.320n 1.425
+ 24.400n 1.575 25.820n 1.575 25.900n 1.425 26.320n 1.425 26.400n 1.575 26.820n 1.575
+ 26.900n 1.425 27.320n 1.425 27.400n 1.575 27.820n 1.575 27.900n 1.425 28.820n 1.425
+ 28.900n 1.575 31.320n 1.575 31.400n 1.425 31.820n 1.425 31.900n 1.575 32.320n 1.575
+ 32.400n 1.425 34.320n 1.425 34.400n 1.575 35.820n 1.575 35.900n 1.425 37.320n 1.425
+ 37.400n 1.575 37.820n 1.575 37.900n 1.425 38.820n 1.425 38.900n 1.575 39.320n 1.575
+ 39.400n 1.425 40.320n 1.425 40.400n 1.575 41.320n 1.575 41.400n 1.425 41.820n 1.425
+ 41.900n 1.575 42.820n 1.575 42.900n 1.425 43.320n 1.425 43.400n 1.575 43.820n 1.575
+ 43.900n 1.425 44.320n 1.425 44.400n 1.575 45.320n 1.575 45.400n 1.425 45.820n 1.425
+ 45.900n 1.575 47.820n 1.575 47.900n 1.425 48.320n 1.425 48.400n 1.575 49.320n 1.575
+ 49.400n 1.425 50.820n 1.425 50.900n 1.575 51.820n 1.575 51.900n 1.425 52.320n 1.425
+ 52.400n 1.575 52.820n 1.575 52.900n 1.425 53.820n 1.425 53.900n 1.575 54.320n 1.575
+ 54.400n 1.425 54.820n 1.425 54.900n 1.575 56.320n 1.575 56.400n 1.425 56.820n 1.425
+ 56.900n 1.575 58.320n 1.575 58.400n 1.425 59.320n 1.425 59.400n 1.575 60.320n 1.575
+ 60.400n 1.425 61.320n 1.425 61.400n 1.575 61.820n 1.575 61.900n 1.425 62.320n 1.425
+ 62.400n 1.575 62.820n 1.575 62.900n 1.425 63.320n 1.425 63.400n 1.575 63.820n 1.575
+ 63.900n 1.425 64.320n 1.425 64.400n 1.575 67.820n 1.575 67.900n 1.425 70.820n 1.425
+ 70.900n 1.575 71.320n 1.575 71.400n 1.425 73.820n 1.425 73.900n 1.575 74.820n 1.575
+ 74.900n 1.425 76.820n 1.425 76.900n 1.575 77.320n 1.575 77.400n 1.425 77.820n 1.425
+ 77.900n 1.575 78.320n 1.575 78.400n 1.425 79.820n 1.425 79.900n 1.575 81.820n 1.575
+ 81.900n 1.425 82.820n 1.425 82.900n 1.575 83.320n 1.575 83.400n 1.425 84.820n 1.425
+ 84.900n 1.575 85.320n 1.575 85.400n 1.425 85.820n 1.425 85.900n 1.575 86.820n 1.575
+ 86.900n 1.425 87.820n 1.425 87.900n 1.575 89.320n 1.575 89.400n 1.425 89.820n 1.425
+ 89.900n 1.575 90.320n 1.575 90.400n 1.425 90.820n 1.425 90.900n 1.575 91.320n 1.575
+ 91.400n 1.425 92.320n 1.425 92.400n 1.575 94.820n 1.575 94.900n 1.425 95.320n 1.425
+ 95.400n 1.575 95.820n 1.575 95.900n 1.425 97.820n 1.425 97.900n 1.575 99.320n 1.575
+ 99.400n 1.425 100.820n 1.425 100.900n 1.575 101.320n 1.575 101.400n 1.425 102.320n 1.425
+ 102.400n 1.575 102.820n 1.575 102.900n 1.425 103.820n 1.425 103.900n 1.575 104.820n 1.575
+ 104.900n 1.425 105.320n 1.425 105.400n 1.575 106.320n 1.575 106.400n 1.425 106.820n 1.425
+ 106.900n 1.575 107.320n 1.575 107.400n 1.425 107.820n 1.425 107.900n 1.575 108.820n 1.575
+ 108.900n 1.425 109.320n 1.425 109.400n 1.575 111.320n 1.575 111.400n 1.425 111.820n 1.425
+ 111.900n 1.575 112.820n 1.575 112.900n 1.425)
vdn dns 0 pwl(
+ 0.000n 1.425 4.320n 1.425 4.400n 1.575 7.320n 1.575 7.400n 1.425 7.820n 1.425
+ 7.900n 1.575 10.320n 1.575 10.400n 1.425 11.320n 1.425 11.400n 1.575 13.320n 1.575
+ 13.400n 1.425 13.820n 1.425 13.900n 1.575 14.320n 1.575 14.400n 1.425 14.820n 1.425
+ 14.900n 1.575 16.320n 1.575 16.400n 1.425 18.320n 1.425 18.400n 1.575 19.320n 1.575
+ 19.400n 1.425 19.820n 1.425 19.900n 1.575 21.320n 1.575 21.400n 1.425 21.820n 1.425
+ 21.900n 1.575 22.320n 1.575 22.400n 1.425 23.320n 1.425 23.400n 1.575 24.320n 1.575
+ 24.400n 1.425 25.820n 1.425 25.900n 1.575 26.320n 1.575 26.400n 1.425 26.820n 1.425
+ 26.900n 1.575 27.320n 1.575 27.400n 1.425 27.820n 1.425 27.900n 1.575 28.820n 1.575
+ 28.900n 1.425 31.320n 1.425 31.400n 1.575 31.820n 1.575 31.900n 1.425 32.320n 1.425
+ 32.400n 1.575 34.320n 1.575 34.400n 1.425 35.820n 1.425 35.900n 1.575 37.320n 1.575
+ 37.400n 1.425 37.820n 1.425 37.900n 1.575 38.820n 1.575 38.900n 1.425 39.320n 1.425
+ 39.400n 1.575 40.320n 1.575 40.400n 1.425 41.320n 1.425 41.400n 1.575 41.820n 1.575
+ 41.900n 1.425 42.820n 1.425 42.900n 1.575 43.320n 1.575 43.400n 1.425 43.820n 1.425
+ 43.900n 1.575 44.320n 1.575 44.400n 1.425 45.320n 1.425 45.400n 1.575 45.820n 1.575
+ 45.900n 1.425 47.820n 1.425 47.900n 1.575 48.320n 1.575 48.400n 1.425 49.320n 1.425
+ 49.400n 1.575 50.820n 1.575 50.900n 1.425 51.820n 1.425 51.900n 1.575 52.320n 1.575
+ 52.400n 1.425 52.820n 1.425 52.900n 1.575 53.820n 1.575 53.900n 1.425 54.320n 1.425
+ 54.400n 1.575 54.820n 1.575 54.900n 1.425 56.320n 1.425 56.400n 1.575 56.820n 1.575
+ 56.900n 1.425 58.320n 1.425 58.400n 1.575 59.320n 1.575 59.400n 1.425 60.320n 1.425
+ 60.400n 1.575 61.320n 1.575 61.400n 1.425 61.820n 1.425 61.900n 1.575 62.320n 1.575
+ 62.400n 1.425 62.820n 1.425 62.900n 1.575 63.320n 1.575 63.400n 1.425 63.820n 1.425
+ 63.900n 1.575 64.320n 1.575 64.400n 1.425 67.820n 1.425 67.900n 1.575 70.820n 1.575
+ 70.900n 1.425 71.320n 1.425 71.400n 1.575 73.820n 1.575 73.900n 1.425 74.820n 1.425
+ 74.900n 1.575 76.820n 1.575 76.900n 1.425 77.320n 1.425 77.400n 1.575 77.820n 1.575
+ 77.900n 1.425 78.320n 1.425 78.400n 1.575 79.820n 1.575 79.900n 1.425 81.820n 1.425
+ 81.900n 1.575 82.820n 1.575 82.900n 1.425 83.320n 1.425 83.400n 1.575 84.820n 1.575
+ 84.900n 1.425 85.320n 1.425 85.400n 1.575 85.820n 1.575 85.900n 1.425 86.820n 1.425
+ 86.900n 1.575 87.820n 1.575 87.900n 1.425 89.320n 1.425 89.400n 1.575 89.820n 1.575
+ 89.900n 1.425 90.320n 1.425 90.400n 1.575 90.820n 1.575 90.900n 1.425 91.320n 1.425
+ 91.400n 1.575 92.320n 1.575 92.400n 1.425 94.820n 1.425 94.900n 1.575 95.320n 1.575
+ 95.400n 1.425 95.820n 1.425 95.900n 1.575 97.820n 1.575 97.900n 1.425 99.320n 1.425
+ 99.400n 1.575 100.820n 1.575 100.900n 1.425 101.320n 1.425 101.400n 1.575 102.320n 1.575
+ 102.400n 1.425 102.820n 1.425 102.900n 1.575 103.820n 1.575 103.900n 1.425 104.820n 1.425
+ 104.900n 1.575 105.320n 1.575 105.400n 1.425 106.320n 1.425 106.400n 1.575 106.820n 1.575
+ 106.900n 1.425 107.320n 1.425 107.400n 1.575 107.820n 1.575 107.900n 1.425 108.820n 1.425
+ 108.900n 1.575 109.320n 1.575 109.400n 1.425 111.320n 1.425 111.400n 1.575 111.820n 1.575
+ 111.900n 1.425 112.820n 1.425 112.900n 1.575)
rdp dps inp 50
rdn dns inn 50

xcb clkp clkn cka ckb ckd vddc 0 clkbuf
xsa inp inn cka cka t0 t1 t2 t3 t4 t5 da vbn vdds 0 slicer
xsb inp inn ckb 0 t0 t1 t2 t3 t4 t5 db vbn vdds 0 slicer
xdv ckd rst_n clk500 clk250 vddv 0 divider
xdm da db clk500 clk250 rst_n d0 d1 d2 d3 d4 d5 d6 d7 clko vddm 0 demux

* wire estimates, 50 um of met1 for each clock and stream, 100 um for the slicer inputs
cwa cka 0 5f
cwb ckb 0 5f
cwd ckd 0 5f
cwsa da 0 5f
cwsb db 0 5f
cw5 clk500 0 5f
cw2 clk250 0 5f
cwp inp 0 10f
cwn inn 0 10f

* logic inputs and their wires
cl0 d0 0 10f
cl1 d1 0 10f
cl2 d2 0 10f
cl3 d3 0 10f
cl4 d4 0 10f
cl5 d5 0 10f
cl6 d6 0 10f
cl7 d7 0 10f
clo clko 0 10f

.control
tran 10p 110n

* bits as sent
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0

* words as the logic reads them, on the rising edges of clko
meas tran tword when v(clko)=0.9 rise=1 td=26n
let nw = floor((108n - tword)/4n) + 1
let dout = vector(8*nw)
let w = 0
while w < nw
  let tsamp = tword + w*4n
  foreach i 0 1 2 3 4 5 6 7
    meas tran sample find v(d$i) at=$&tsamp
    let idx = 8*w + $i
    let dout[idx] = sample gt 0.9
  end
  let w = w + 1
end

* offset into the sent bits with the longest run of matching words, d0 oldest
let words_passed = 0
let bit_offset = -1
let off = 0
while off <= length(pat) - 8*nw
  let good = 0
  let w = 0
  while w < nw
    let bad = 0
    let i = 0
    while i < 8
      if dout[8*w + i] ne pat[off + 8*w + i]
        let bad = 1
        break
      end
      let i = i + 1
    end
    if bad eq 1
      break
    end
    let good = good + 1
    let w = w + 1
  end
  if good gt words_passed
    let words_passed = good
    let bit_offset = off
  end
  let off = off + 1
end
let latency_ns = 1e9*(tword - 1.11n - 0.5n*bit_offset)

* stream transitions against the clk500 edges around them
* A changes after cka falls, B after its own decision, so each search starts
* just before the transition that bit j can cause.
let setup_min = 1
let hold_min = 1
let j = 28
while j < 206
  if pat[j] ne pat[j - 2]
    let tsj = 1.11n + 0.5n*j
    if j - 2*floor(j/2) eq 0
      let tlook = tsj + 0.3n
      meas tran ttr when v(da)=0.9 cross=1 td=$&tlook
    else
      let tlook = tsj + 0.1n
      meas tran ttr when v(db)=0.9 cross=1 td=$&tlook
    end
    let tback = ttr - 1n
    meas tran tnext when v(clk500)=0.9 cross=1 td=$&ttr
    meas tran tprev when v(clk500)=0.9 cross=1 td=$&tback
    let setup_min = min(setup_min, tnext - ttr)
    let hold_min = min(hold_min, ttr - tprev)
  end
  let j = j + 1
end

* data changes after each falling edge of clko, the lane's clk250
let dmin = 1
let dmax = -1
let w = 1
while w < nw
  let tlook = tword + w*4n - 2.6n
  meas tran tfall when v(clko)=0.9 fall=1 td=$&tlook
  let tlook = tfall - 1n
  foreach i 0 1 2 3 4 5 6 7
    let idx = 8*w + $i
    let idx0 = idx - 8
    if dout[idx] ne dout[idx0]
      meas tran tchange when v(d$i)=0.9 cross=1 td=$&tlook
      let dmin = min(dmin, tchange - tfall)
      let dmax = max(dmax, tchange - tfall)
    end
  end
  let w = w + 1
end

* supply currents
meas tran iclkbuf avg i(vddc) from=30n to=108n
meas tran islicers avg i(vdds) from=30n to=108n
meas tran idivider avg i(vddv) from=30n to=108n
meas tran idemux avg i(vddm) from=30n to=108n

let stream_to_clk500_min_ps = 1e12*setup_min
let clk500_to_stream_min_ps = 1e12*hold_min
let clk250_fall_to_data_min_ps = 1e12*dmin
let clk250_fall_to_data_max_ps = 1e12*dmax
let clkbuf_ua = -1e6*iclkbuf
let slicers_ua = -1e6*islicers
let divider_ua = -1e6*idivider
let demux_ua = -1e6*idemux
let supply_current_ma = (clkbuf_ua + slicers_ua + divider_ua + demux_ua)/1000
echo "words_checked = $&nw"
echo "words_passed = $&words_passed"
echo "bit_offset = $&bit_offset"
echo "latency_ns = $&latency_ns"
echo "stream_to_clk500_min_ps = $&stream_to_clk500_min_ps"
echo "clk500_to_stream_min_ps = $&clk500_to_stream_min_ps"
echo "clk250_fall_to_data_min_ps = $&clk250_fall_to_data_min_ps"
echo "clk250_fall_to_data_max_ps = $&clk250_fall_to_data_max_ps"
echo "clkbuf_ua = $&clkbuf_ua"
echo "slicers_ua = $&slicers_ua"
echo "divider_ua = $&divider_ua"
echo "demux_ua = $&demux_ua"
echo "supply_current_ma = $&supply_current_ma"
.endc
.end
