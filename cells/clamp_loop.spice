* Clamp loop wrapper
.subckt clamp_loop vdd vss en sense ibias vref fb bl vg nbias dfuse dref sref
XA vdd vss en sense ibias vref fb vg nbias ota
XC vdd vss en sense nbias vg dfuse bl dref sref clamp_pair
XI vdd vss nbias dfuse vg limit
.ends clamp_loop
