* ------------------------------------------------------------------------------
* ppp_div.spice  feedback divider, gain 10
* ------------------------------------------------------------------------------
* Nine units from OUT to FB and one from FB to REF, all alike (10 kOhm, w = 4 um) and in
* one row with a dummy at each end, so that the gain rests on matching and not on the
* sheet value. The gain's sigma is about 0.1% (w = 1 um gave about 0.4%, too close to
* the 1% limit).
.subckt ppp_div out fb ref VSS
XRd0 VSS VSS VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR1 out n1 VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR5 n4 n5 VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR6 n5 n6 VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR7 n6 n7 VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR8 n7 n8 VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR9 n8 fb VSS sky130_fd_pr__res_high_po w=4 l=121.8
XR10 fb ref VSS sky130_fd_pr__res_high_po w=4 l=121.8
XRd1 VSS VSS VSS sky130_fd_pr__res_high_po w=4 l=121.8
.ends ppp_div
