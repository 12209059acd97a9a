* The hold capacitors of bench noise, as a drawn cell is extracted
.subckt dg_sh_caps lr_top lr_bot hr_top hr_bot hs_top hs_bot ls_top ls_bot
XLR1 lr_top lr_bot sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mf=1
X0 hr_top hr_bot sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
X1 hr_bot hr_top sky130_fd_pr__cap_mim_m3_1 l=7.76u w=7.76u
X2 hr_top hr_bot sky130_fd_pr__cap_mim_m3_1
+ w=7.76e-06 l=7.76e-06
X3 hr_top hr_bot sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mf=1
C0 hr_top VSUBS 2.1f
.ends
