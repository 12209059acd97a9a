* The cells of bench noise
.subckt dg_sh_cell col top bot vb s b vdd vss
XC top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1
.ends dg_sh_cell
