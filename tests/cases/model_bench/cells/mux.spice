* Fuse select stand-in

* Fuse 0 is always selected, through 100 Ohm, and the replica switch is replica_ohm.
* Both switches are behavioural, so they make no noise.
.subckt mux vdd vss en a0 a1 a2 a3 bl sref rtop fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7
+ fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
bfuse bl fuse0 i = v(bl,fuse0)/100
breplica sref rtop i = v(sref,rtop)/replica_ohm
.ends mux
