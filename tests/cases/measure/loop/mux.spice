* Fuse select stand-in

.subckt mux vdd vss en a0 a1 a2 a3 bl sref rtop fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7
+ fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
rfuse bl fuse0 100
rref sref rtop 100
.ends mux
