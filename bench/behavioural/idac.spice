* idac stand-in: vctrl is the code over 255, in volts
.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 vctrl vneg vdd vss
b1 vctrl vss v = (u(v(c0)-0.9) + 2*u(v(c1)-0.9) + 4*u(v(c2)-0.9) + 8*u(v(c3)-0.9)
+ + 16*u(v(c4)-0.9) + 32*u(v(c5)-0.9) + 64*u(v(c6)-0.9) + 128*u(v(c7)-0.9)) / 255
.ends idac
