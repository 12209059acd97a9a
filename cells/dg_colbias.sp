* Column current sink
.subckt dg_colbias col vbcol vss
XM1 col vbcol vss vss sky130_fd_pr__nfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 19 at ss -20 C, so 2 ID/gm is 0.10 V; L=8 for output resistance
.ends dg_colbias
