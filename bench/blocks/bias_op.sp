* bias operating point and unit device currents
xbias vbn vbp vneg vddb 0 bias
vdd vdd 0 {vdd}
vsense vdd vddb 0

* unit devices at the edge and middle of their range
vn03 dn03 0 0.3
vn09 dn09 0 0.9
vp03 dp03 0 {vdd-0.3}
vp09 dp09 0 {vdd-0.9}
xun03 dn03 vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xun09 dn09 vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xup03 dp03 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xup09 dp09 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* copy of the NEG's M1, saturated
vm1 dm1 0 0.5
xm1 dm1 vneg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.op
.control
run
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vneg_v = v(vneg)
let unit_n_ua_vds03 = -i(vn03)*1e6
let unit_n_ua_vds09 = -i(vn09)*1e6
let unit_p_ua_vsd03 = i(vp03)*1e6
let unit_p_ua_vsd09 = i(vp09)*1e6
let neg_m1_ua = -i(vm1)*1e6
let bias_idd_ua = i(vsense)*1e6
print vbn_v vbp_v vneg_v
print unit_n_ua_vds03 unit_n_ua_vds09 unit_p_ua_vsd03 unit_p_ua_vsd09
print neg_m1_ua bias_idd_ua
.endc
.end
