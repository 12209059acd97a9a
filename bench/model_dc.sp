* Follower curve and amplifier output levels for the channel model

Vvdd vdd 0 {vdd}
Vlow low 0 0

* follower on the column sink with SN from a source, reset and gate off
Xpixel sn hdr col rst hdr_on vdd 0 dg_pixel
Xsink col vbcol 0 dg_colbias
Xbias vbn vbp vcn vcp vbcol vdd 0 dg_bias
XChold col 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
Vsn sn_source 0 1.2
Rsn sn_source sn 1k
Rrst low rst 1k
Rhdr_on low hdr_on 1k
Rhdr hdr vdd 1G

* amplifier in open loop on its own bias, az open, out on the next stage
Xbias_amp vbn_amp vbp_amp vcn_amp vcp_amp vbcol_amp vdd 0 dg_bias
Xcds x out vref low vbn_amp vbp_amp vcn_amp vcp_amp vdd 0 dg_cds
Vvref vref_source 0 1.22
Rvref vref_source vref 100
Vx x_source 0 1.2
Rx x_source x 1k
XCload out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

.control
set noaskquit

* sweep SN over the column's range
dc Vsn 0.6 1.85 5m
wrdata follower.txt v(col)

* drive x well past vref both ways
dc Vx 0.9 1.5 5m
let out_min = vecmin(v(out))
let out_max = vecmax(v(out))
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
.endc
