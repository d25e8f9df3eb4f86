* Reference resistor

.subckt ref_res rtop vss

* Draw four series segments
* 2.85 x 4.01 segments give 2.4 kOhm with heads and about 0.4 % sigma
XR1 rtop n1 vss sky130_fd_pr__res_high_po w=2.85 l=4.01
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=2.85 l=4.01
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=2.85 l=4.01
XR4 n3 vss vss sky130_fd_pr__res_high_po w=2.85 l=4.01

* Place end dummies
* Dummies are shorted to vss so that they carry no current and add no load to rtop.
XRD1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=4.01
XRD2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=4.01

.ends ref_res
