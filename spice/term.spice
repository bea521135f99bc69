* Line termination, 100 ohm differential with a centre tap
.subckt term inp inn vcm vdd vss

* 50 ohm a side, four 200 ohm legs in parallel
* The head of a 5.73 um leg is 59 ohm by itself, so one leg cannot reach 50 ohm.
xrp1 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrp2 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrp3 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrp4 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrn1 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrn2 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrn3 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrn4 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25

* ESD diodes, 2 x 20 um each
xdpp inp vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=40 perim=44
xdpn vss inp sky130_fd_pr__diode_pw2nd_05v5_esd area=40 perim=44
xdnp inn vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=40 perim=44
xdnn vss inn sky130_fd_pr__diode_pw2nd_05v5_esd area=40 perim=44

* Pad metal
* wire estimate, pad and its route, sized so each side totals 200 fF at 1.2 V (term_rc, tt)
cwpadp inp vss 99f
cwpadn inn vss 99f

.ends term
