* dcoc stand-in: no offset to cancel in the stand-in chain
.subckt dcoc inp inn outp outn hold pre_n vbn vdd vss
r1 outp vss 1g
r2 outn vss 1g
.ends dcoc
