loop
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=7.2 L=4 ad=2.088 as=2.088 pd=14.98 ps=14.98
.end
