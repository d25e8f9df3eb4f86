* Reference resistor stand-in

* Two 1.2 kOhm segments and a shorted dummy, named like the kit's res_high_po
.subckt ref_res rtop vss
xr1 rtop mid vss res_high_po_stand_in
xr2 mid vss vss res_high_po_stand_in
xrd vss vss vss res_high_po_stand_in
.ends ref_res

* Wrap the body and head as the kit's fixed-width resistors do
.subckt res_high_po_stand_in r0 r1 sub
x0 r0 r1 sub res_high_po_segment
.ends res_high_po_stand_in

.subckt res_high_po_segment r0 r1 sub
rhead r0 body 200
rbody body r1 1000
.ends res_high_po_segment
