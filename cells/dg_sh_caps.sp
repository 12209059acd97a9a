* dg_sh_caps hold capacitors

* Each 0.5 pF hold capacitor is four units of 125 fF, placed in common centroid with the units
* of the other three, so that every capacitor sees the same plate parasitics.
.subckt dg_sh_caps lr_top lr_bot hr_top hr_bot hs_top hs_bot ls_top ls_bot vss

* LG reset
XLR1 lr_top lr_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ 125 fF unit, four make 0.5 pF for kT/C of 91 uV
XLR2 lr_top lr_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XLR3 lr_top lr_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XLR4 lr_top lr_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit

* HG reset
XHR1 hr_top hr_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XHR2 hr_top hr_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XHR3 hr_top hr_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XHR4 hr_top hr_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit

* HG signal
XHS1 hs_top hs_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XHS2 hs_top hs_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XHS3 hs_top hs_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XHS4 hs_top hs_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit

* LG signal
XLS1 ls_top ls_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XLS2 ls_top ls_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XLS3 ls_top ls_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit
XLS4 ls_top ls_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 $ unit

.ends dg_sh_caps
