CDS loop stability
* The loop is broken at x by Lbrk (closed at DC) and driven through Cinj (open at DC),
* so T = -v(x_fb)/v(inn). A replica input stage on x_fb restores the load of the gate
* that the break takes away.

* amplifier and switch as separate subcircuits
.include $ROOT/cells/dg_cds.sp

* supply and references
Vdd vdd 0 {vdd}
Vref_src vref_src 0 1.2
Rref vref_src vref 1k
Vvb_src vb_src 0 0.35
Rvb vb_src vb 1k
Vcol_src col_src 0 1.3
Rcol col_src col 1k
Von on_src 0 {vdd}
Ron on_src on 1k
Voff off_src 0 0
Roff off_src off 1k

* autozero phase
Xbias_az vbn_az vbp_az vcn_az vcp_az vbcol_az vdd 0 dg_bias
Xsink_az col_az vbcol_az 0 dg_colbias
Vcol_az col_az 0 1.0
Xota_az inn_az vref out_az vbn_az vbp_az vcn_az vcp_az vdd 0 dg_cds_ota
Xsw_az out_az x_az on vdd 0 dg_cds_switch
Xsh_az col x_az out_az vb off off off off off off off off off off vdd 0
+ lr_top_az lr_bot_az hr_top_az hr_bot_az hs_top_az hs_bot_az ls_top_az ls_bot_az dg_sh
Xcaps_az lr_top_az lr_bot_az hr_top_az hr_bot_az hs_top_az hs_bot_az ls_top_az ls_bot_az 0 dg_sh_caps
XCL_az out_az 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Xrep_az x_az vref rep_az vbn_az vbp_az vcn_az vcp_az vdd 0 dg_cds_ota
Rrep_az rep_az vref_src 1meg
Lbrk_az x_az inn_az 1G
Cinj_az inj_az inn_az 1
Vinj_az inj_az 0 dc 0 ac 1

* read phase
* Rhold gives the floating x its autozero level at DC and is far below the loop's band.
Xbias_rd vbn_rd vbp_rd vcn_rd vcp_rd vbcol_rd vdd 0 dg_bias
Xsink_rd col_rd vbcol_rd 0 dg_colbias
Vcol_rd col_rd 0 1.0
Xota_rd inn_rd vref out_rd vbn_rd vbp_rd vcn_rd vcp_rd vdd 0 dg_cds_ota
Xsw_rd out_rd x_rd off vdd 0 dg_cds_switch
Xsh_rd col x_rd out_rd vb off off off off off off off off on off vdd 0
+ lr_top_rd lr_bot_rd hr_top_rd hr_bot_rd hs_top_rd hs_bot_rd ls_top_rd ls_bot_rd dg_sh
Xcaps_rd lr_top_rd lr_bot_rd hr_top_rd hr_bot_rd hs_top_rd hs_bot_rd ls_top_rd ls_bot_rd 0 dg_sh_caps
XCL_rd out_rd 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Xrep_rd x_rd vref rep_rd vbn_rd vbp_rd vcn_rd vcp_rd vdd 0 dg_cds_ota
Rrep_rd rep_rd vref_src 1meg
Rhold x_rd out_rd 1G
Lbrk_rd x_rd inn_rd 1G
Cinj_rd inj_rd inn_rd 1
Vinj_rd inj_rd 0 dc 0 ac 1

.control
op
echo "x_az_v: $&v(x_az)  x_rd_v: $&v(x_rd)  out_rd_v: $&v(out_rd)"

ac dec 40 1k 1g

* loop gain of each phase
let t_az = -v(x_az)/v(inn_az)
let t_rd = -v(x_rd)/v(inn_rd)
let mag_az = db(t_az)
let mag_rd = db(t_rd)
let ph_az = 180/pi*cph(t_az)
let ph_rd = 180/pi*cph(t_rd)

* unity-gain frequency and phase there
meas ac ugf_az when mag_az=0 fall=1 > /dev/null
meas ac ugf_rd when mag_rd=0 fall=1 > /dev/null
meas ac phase_az find ph_az at=ugf_az > /dev/null
meas ac phase_rd find ph_rd at=ugf_rd > /dev/null
meas ac dc_gain_az find mag_az at=1k > /dev/null

* report the least margin
let pm_az = 180 + phase_az
let pm_rd = 180 + phase_rd
let pm = min(pm_az, pm_rd)
let ugf_az_mhz = ugf_az/1e6
let ugf_rd_mhz = ugf_rd/1e6
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "ugf_rd_mhz = $&ugf_rd_mhz"
echo "pm_az_deg = $&pm_az"
echo "pm_rd_deg = $&pm_rd"
echo "pm_deg = $&pm"
.endc
.end
