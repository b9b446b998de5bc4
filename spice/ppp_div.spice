* ppp_div: the feedback divider, gain 10. res_high_po units of 10 kOhm: w = 4 um,
* l = 121.8 um (head ~83 Ohm + body 325 Ohm/sq x 30.5 sq ~ 9.99 kOhm at typical).
* Nine units OUT-FB, one unit FB-REF, all alike and in one row, so that the ratio (the
* gain) rests on matching, not on the sheet value. Unit area 490 um2: body mismatch
* 2.06%/sqrt(w*l) = 0.09%, head 6.3%/sqrt(w) of 83 Ohm = 0.03%, so the gain's sigma
* ~ 0.95 x 0.1% ~ 0.1% (w = 1 um gave ~0.4%, too close to the +/-1% function row).
* A dummy unit at each end of the row with both terminals on VSS, carrying no current.
* Body b on VSS. 100 kOhm total: OUT at REF+0.5 V costs 5 uA.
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
