CDS loop stability
* The loop is broken at x by Lbrk (closed at DC) and driven through Cinj (open at DC),
* so T = -v(x)/v(inn). A replica input stage on x restores the load of the gate that the
* break takes away.

* amplifier and switch as separate subcircuits
.include $ROOT/cells/dg_cds.sp

* read phase with out held at one level, both HG read gates closed
* The read gates' resistance follows the levels of the stack, so the read loop is broken at
* several output levels. Rhold and Rset (1 Gohm each, far below the loop's band) hold x at its
* autozero level and out at 2 X0 - v(set). Rm holds node m at its settled level X0 + vb - V_R,
* taken at 0.55 V, the top of what the frame's reads give (ss) and the weaker end for its nfet.
.subckt read_loop inj set vref_src vb_src col_src on_src off_src vdd
Rref vref_src vref 1k
Rvb vb_src vb 1k
Rcol col_src col 1k
Ron on_src on 1k
Roff off_src off 1k
Xbias vbn vbp vcn vcp vbcol vdd 0 dg_bias
Xsink col_sink vbcol 0 dg_colbias
Vcol col_sink 0 1.0
Xota inn vref out vbn vbp vcn vcp vdd 0 dg_cds_ota
Xsw out x off vdd 0 dg_cds_switch
Xsh col x out vb off off off off off off off off on on off off vdd 0
+ lr_top lr_bot hr_top hr_bot hs_top hs_bot ls_top ls_bot dg_sh
Xcaps lr_top lr_bot hr_top hr_bot hs_top hs_bot ls_top ls_bot 0 dg_sh_caps
XCL out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Xrep x vref rep vbn vbp vcn vcp vdd 0 dg_cds_ota
Rrep rep vref_src 1meg
Rhold x out 1G
Rset x set 1G
Vm m_level 0 0.55
Rm hr_bot m_level 1G
Lbrk x inn 1G
Cinj inj inn 1
.ends read_loop

* supply and references
* Each copy takes them through its own source resistance, so that no copy loads another.
Vdd vdd 0 {vdd}
Vref_src vref_src 0 1.22
Vvb_src vb_src 0 0.35
Vcol_src col_src 0 1.3
Von on_src 0 {vdd}
Voff off_src 0 0
Vinj inj 0 dc 0 ac 1

* autozero phase
* The HG pair's x-side gate closes one tick before autozero opens, so x carries the HG reset
* capacitor, whose bottom plate floats. Rm_az gives that plate its DC level, as Rm does in
* the read loop.
Rref_az vref_src vref_az 1k
Rvb_az vb_src vb_az 1k
Rcol_az col_src col_sh_az 1k
Ron_az on_src on_az 1k
Roff_az off_src off_az 1k
Xbias_az vbn_az vbp_az vcn_az vcp_az vbcol_az vdd 0 dg_bias
Xsink_az col_az vbcol_az 0 dg_colbias
Vcol_az col_az 0 1.0
Xota_az inn_az vref_az out_az vbn_az vbp_az vcn_az vcp_az vdd 0 dg_cds_ota
Xsw_az out_az x_az on_az vdd 0 dg_cds_switch
Xsh_az col_sh_az x_az out_az vb_az off_az off_az off_az off_az off_az off_az off_az off_az
+ on_az off_az off_az off_az vdd 0
+ lr_top_az lr_bot_az hr_top_az hr_bot_az hs_top_az hs_bot_az ls_top_az ls_bot_az dg_sh
Xcaps_az lr_top_az lr_bot_az hr_top_az hr_bot_az hs_top_az hs_bot_az ls_top_az ls_bot_az 0 dg_sh_caps
XCL_az out_az 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Xrep_az x_az vref_az rep_az vbn_az vbp_az vcn_az vcp_az vdd 0 dg_cds_ota
Rrep_az rep_az vref_src 1meg
Vm_az m_level_az 0 0.55
Rm_az hr_bot_az m_level_az 1G
Lbrk_az x_az inn_az 1G
Cinj_az inj inn_az 1

* read phase at out levels from 0.3 to 1.5 V in steps of 0.1 V
Vset1 set1 0 2.14
Vset2 set2 0 2.04
Vset3 set3 0 1.94
Vset4 set4 0 1.84
Vset5 set5 0 1.74
Vset6 set6 0 1.64
Vset7 set7 0 1.54
Vset8 set8 0 1.44
Vset9 set9 0 1.34
Vset10 set10 0 1.24
Vset11 set11 0 1.14
Vset12 set12 0 1.04
Vset13 set13 0 0.94
Xrd1 inj set1 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd2 inj set2 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd3 inj set3 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd4 inj set4 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd5 inj set5 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd6 inj set6 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd7 inj set7 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd8 inj set8 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd9 inj set9 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd10 inj set10 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd11 inj set11 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd12 inj set12 vref_src vb_src col_src on_src off_src vdd read_loop
Xrd13 inj set13 vref_src vb_src col_src on_src off_src vdd read_loop

.control
op
echo "x_az_v = $&v(x_az)"
let out_rd1 = v(xrd1.out)
let out_rd2 = v(xrd2.out)
let out_rd3 = v(xrd3.out)
let out_rd4 = v(xrd4.out)
let out_rd5 = v(xrd5.out)
let out_rd6 = v(xrd6.out)
let out_rd7 = v(xrd7.out)
let out_rd8 = v(xrd8.out)
let out_rd9 = v(xrd9.out)
let out_rd10 = v(xrd10.out)
let out_rd11 = v(xrd11.out)
let out_rd12 = v(xrd12.out)
let out_rd13 = v(xrd13.out)
echo "out_rd1_v = $&out_rd1"
echo "out_rd2_v = $&out_rd2"
echo "out_rd3_v = $&out_rd3"
echo "out_rd4_v = $&out_rd4"
echo "out_rd5_v = $&out_rd5"
echo "out_rd6_v = $&out_rd6"
echo "out_rd7_v = $&out_rd7"
echo "out_rd8_v = $&out_rd8"
echo "out_rd9_v = $&out_rd9"
echo "out_rd10_v = $&out_rd10"
echo "out_rd11_v = $&out_rd11"
echo "out_rd12_v = $&out_rd12"
echo "out_rd13_v = $&out_rd13"

ac dec 40 1k 1g

* loop gain of each copy
let mag_az = db(-v(x_az)/v(inn_az))
let ph_az = 180/pi*cph(-v(x_az)/v(inn_az))
let mag_rd1 = db(-v(xrd1.x)/v(xrd1.inn))
let ph_rd1 = 180/pi*cph(-v(xrd1.x)/v(xrd1.inn))
let mag_rd2 = db(-v(xrd2.x)/v(xrd2.inn))
let ph_rd2 = 180/pi*cph(-v(xrd2.x)/v(xrd2.inn))
let mag_rd3 = db(-v(xrd3.x)/v(xrd3.inn))
let ph_rd3 = 180/pi*cph(-v(xrd3.x)/v(xrd3.inn))
let mag_rd4 = db(-v(xrd4.x)/v(xrd4.inn))
let ph_rd4 = 180/pi*cph(-v(xrd4.x)/v(xrd4.inn))
let mag_rd5 = db(-v(xrd5.x)/v(xrd5.inn))
let ph_rd5 = 180/pi*cph(-v(xrd5.x)/v(xrd5.inn))
let mag_rd6 = db(-v(xrd6.x)/v(xrd6.inn))
let ph_rd6 = 180/pi*cph(-v(xrd6.x)/v(xrd6.inn))
let mag_rd7 = db(-v(xrd7.x)/v(xrd7.inn))
let ph_rd7 = 180/pi*cph(-v(xrd7.x)/v(xrd7.inn))
let mag_rd8 = db(-v(xrd8.x)/v(xrd8.inn))
let ph_rd8 = 180/pi*cph(-v(xrd8.x)/v(xrd8.inn))
let mag_rd9 = db(-v(xrd9.x)/v(xrd9.inn))
let ph_rd9 = 180/pi*cph(-v(xrd9.x)/v(xrd9.inn))
let mag_rd10 = db(-v(xrd10.x)/v(xrd10.inn))
let ph_rd10 = 180/pi*cph(-v(xrd10.x)/v(xrd10.inn))
let mag_rd11 = db(-v(xrd11.x)/v(xrd11.inn))
let ph_rd11 = 180/pi*cph(-v(xrd11.x)/v(xrd11.inn))
let mag_rd12 = db(-v(xrd12.x)/v(xrd12.inn))
let ph_rd12 = 180/pi*cph(-v(xrd12.x)/v(xrd12.inn))
let mag_rd13 = db(-v(xrd13.x)/v(xrd13.inn))
let ph_rd13 = 180/pi*cph(-v(xrd13.x)/v(xrd13.inn))

* unity-gain frequency and phase there
meas ac ugf_az when mag_az=0 fall=1 > /dev/null
meas ac phase_az find ph_az at=ugf_az > /dev/null
meas ac ugf_rd1 when mag_rd1=0 fall=1 > /dev/null
meas ac phase_rd1 find ph_rd1 at=ugf_rd1 > /dev/null
meas ac ugf_rd2 when mag_rd2=0 fall=1 > /dev/null
meas ac phase_rd2 find ph_rd2 at=ugf_rd2 > /dev/null
meas ac ugf_rd3 when mag_rd3=0 fall=1 > /dev/null
meas ac phase_rd3 find ph_rd3 at=ugf_rd3 > /dev/null
meas ac ugf_rd4 when mag_rd4=0 fall=1 > /dev/null
meas ac phase_rd4 find ph_rd4 at=ugf_rd4 > /dev/null
meas ac ugf_rd5 when mag_rd5=0 fall=1 > /dev/null
meas ac phase_rd5 find ph_rd5 at=ugf_rd5 > /dev/null
meas ac ugf_rd6 when mag_rd6=0 fall=1 > /dev/null
meas ac phase_rd6 find ph_rd6 at=ugf_rd6 > /dev/null
meas ac ugf_rd7 when mag_rd7=0 fall=1 > /dev/null
meas ac phase_rd7 find ph_rd7 at=ugf_rd7 > /dev/null
meas ac ugf_rd8 when mag_rd8=0 fall=1 > /dev/null
meas ac phase_rd8 find ph_rd8 at=ugf_rd8 > /dev/null
meas ac ugf_rd9 when mag_rd9=0 fall=1 > /dev/null
meas ac phase_rd9 find ph_rd9 at=ugf_rd9 > /dev/null
meas ac ugf_rd10 when mag_rd10=0 fall=1 > /dev/null
meas ac phase_rd10 find ph_rd10 at=ugf_rd10 > /dev/null
meas ac ugf_rd11 when mag_rd11=0 fall=1 > /dev/null
meas ac phase_rd11 find ph_rd11 at=ugf_rd11 > /dev/null
meas ac ugf_rd12 when mag_rd12=0 fall=1 > /dev/null
meas ac phase_rd12 find ph_rd12 at=ugf_rd12 > /dev/null
meas ac ugf_rd13 when mag_rd13=0 fall=1 > /dev/null
meas ac phase_rd13 find ph_rd13 at=ugf_rd13 > /dev/null

* margins, and the least of them
let pm_az = 180 + phase_az
let pm_rd1 = 180 + phase_rd1
let pm_rd2 = 180 + phase_rd2
let pm_rd3 = 180 + phase_rd3
let pm_rd4 = 180 + phase_rd4
let pm_rd5 = 180 + phase_rd5
let pm_rd6 = 180 + phase_rd6
let pm_rd7 = 180 + phase_rd7
let pm_rd8 = 180 + phase_rd8
let pm_rd9 = 180 + phase_rd9
let pm_rd10 = 180 + phase_rd10
let pm_rd11 = 180 + phase_rd11
let pm_rd12 = 180 + phase_rd12
let pm_rd13 = 180 + phase_rd13
compose reads values $&pm_rd1 $&pm_rd2 $&pm_rd3 $&pm_rd4 $&pm_rd5 $&pm_rd6 $&pm_rd7 $&pm_rd8 $&pm_rd9 $&pm_rd10 $&pm_rd11 $&pm_rd12 $&pm_rd13
let pm_rd = vecmin(reads)
let pm = min(pm_az, pm_rd)
let ugf_az_mhz = ugf_az/1e6
compose unity values $&ugf_rd1 $&ugf_rd2 $&ugf_rd3 $&ugf_rd4 $&ugf_rd5 $&ugf_rd6 $&ugf_rd7 $&ugf_rd8 $&ugf_rd9 $&ugf_rd10 $&ugf_rd11 $&ugf_rd12 $&ugf_rd13
let ugf_rd_min_mhz = vecmin(unity)/1e6
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "ugf_rd_min_mhz = $&ugf_rd_min_mhz"
echo "pm_az_deg = $&pm_az"
echo "pm_rd1_deg = $&pm_rd1"
echo "pm_rd2_deg = $&pm_rd2"
echo "pm_rd3_deg = $&pm_rd3"
echo "pm_rd4_deg = $&pm_rd4"
echo "pm_rd5_deg = $&pm_rd5"
echo "pm_rd6_deg = $&pm_rd6"
echo "pm_rd7_deg = $&pm_rd7"
echo "pm_rd8_deg = $&pm_rd8"
echo "pm_rd9_deg = $&pm_rd9"
echo "pm_rd10_deg = $&pm_rd10"
echo "pm_rd11_deg = $&pm_rd11"
echo "pm_rd12_deg = $&pm_rd12"
echo "pm_rd13_deg = $&pm_rd13"
echo "pm_rd_deg = $&pm_rd"
echo "pm_deg = $&pm"
.endc
.end
