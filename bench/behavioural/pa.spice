* pa stand-in: 5 dB, one pole at 3 GHz, mute zeroes the output
.subckt pa inp inn outp outn mute vbn vdd vss
b1 x vss v = (1 - u(v(mute) - 0.9)) * 0.5*tanh(1.78 * (v(inp) - v(inn)) / 0.5)
r1 x y 53
c1 y vss 1p
b2 outp vss v = 1.55 + v(y)/2
b3 outn vss v = 1.55 - v(y)/2
.ends pa
