* Column current sink
.subckt dg_colbias col vbcol vss
XM1 col vbcol vss vss sky130_fd_pr__nfet_01v8 W=100 L=8 ad=29 as=29 pd=200.58 ps=200.58 $ deep in weak inversion, so 2 ID/gm stays under 0.12 V up to ff and 85 C; L=8 for output resistance
.ends dg_colbias
