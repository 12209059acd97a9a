* dg_trim_caps HDR trim capacitors

* Each bit swaps a square capacitor for a twin strip of the same perimeter, so its step is
* the MIM area capacitance times the area difference (side - 1)^2, whatever the edge bias,
* and the plate parasitics nearly cancel between the two.
.subckt dg_trim_caps hdr plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 vss

* bit 0, 1 % of 114 fF
XC0 hdr plate0 sky130_fd_pr__cap_mim_m3_1 W=1.765 L=1.765 MF=1 $ joined while t0 is 1
XCT0 hdr twin0 sky130_fd_pr__cap_mim_m3_1 W=2.53 L=1 MF=1 $ joined while t0 is 0, same perimeter as XC0

* bit 1, 2 % of 114 fF
XC1 hdr plate1 sky130_fd_pr__cap_mim_m3_1 W=2.075 L=2.075 MF=1 $ joined while t1 is 1
XCT1 hdr twin1 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=1 MF=1 $ joined while t1 is 0, same perimeter as XC1

* bit 2, 4 % of 114 fF
XC2 hdr plate2 sky130_fd_pr__cap_mim_m3_1 W=2.52 L=2.52 MF=1 $ joined while t2 is 1
XCT2 hdr twin2 sky130_fd_pr__cap_mim_m3_1 W=4.04 L=1 MF=1 $ joined while t2 is 0, same perimeter as XC2

* bit 3, 8 % of 114 fF
XC3 hdr plate3 sky130_fd_pr__cap_mim_m3_1 W=3.145 L=3.145 MF=1 $ joined while t3 is 1
XCT3 hdr twin3 sky130_fd_pr__cap_mim_m3_1 W=5.29 L=1 MF=1 $ joined while t3 is 0, same perimeter as XC3

* bit 4, 16 % of 114 fF
XC4 hdr plate4 sky130_fd_pr__cap_mim_m3_1 W=4.03 L=4.03 MF=1 $ joined while t4 is 1
XCT4 hdr twin4 sky130_fd_pr__cap_mim_m3_1 W=7.06 L=1 MF=1 $ joined while t4 is 0, same perimeter as XC4

.ends dg_trim_caps
