* vga stand-in: 8 dB down to -40 dB, dB-linear in vctrl, one pole at 3 GHz
.subckt vga inp inn outp outn vctrl vneg vdd vss
b1 x vss v = 0.5*tanh(pow(10, (8 - 48*v(vctrl))/20) * (v(inp) - v(inn)) / 0.5)
r1 x y 53
c1 y vss 1p
b2 outp vss v = 1.55 + v(y)/2
b3 outn vss v = 1.55 - v(y)/2
.ends vga
