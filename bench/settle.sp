settle: CDS output settling of the largest HG and LG steps

.include bench/channel_dut.inc
.include bench/pd_model.sp
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param code=16

* photodiode, one packet for each frame, collected before its first transfer
* 33 ke- is the largest HG packet that stays linear. 850 ke- is near the LG full scale at code
* 16, so frame B reads the largest LG step (and a clipped HG pair before it).
Xpd_hg sn tx 0 pd_model packet=33000 t_exp0=1.5u t_exp1=3.5u
Xpd_lg sn tx 0 pd_model packet=850000 t_exp0=16.6u t_exp1=18.6u ctx=1e-21

* controls from a table with held reads
* The sequencer's read lengths are fixed in its RTL, so the testbench plays its table with one
* read of each frame held 4.5 us, through the same bridge edges and source resistance.
Acontrols [rst_d hdr_d tx_d b_lr_d s_lr_d b_hr_d s_hr_d b_hs_d s_hs_d b_ls_d s_ls_d az_d rx_h_d rd_h_d
+ rx_l_d rd_l_d] controls
.model controls d_source(input_file="$ROOT/bench/settle_controls.txt")
Abridge [rst_d hdr_d tx_d b_lr_d s_lr_d b_hr_d s_hr_d b_hs_d s_hs_d b_ls_d s_ls_d az_d rx_h_d rd_h_d
+ rx_l_d rd_l_d]
+ [rst_o hdr_o tx_o b_lr_o s_lr_o b_hr_o s_hr_o b_hs_o s_hs_o b_ls_o s_ls_o az_o rx_h_o rd_h_o
+ rx_l_o rd_l_o] bridge
.model bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1.5n t_fall=1.5n

* source resistance of the sequencer outputs
Rrst rst_o rst 1k
Rhdr hdr_o hdr 1k
Rtx tx_o tx 1k
Rb_lr b_lr_o b_lr 1k
Rs_lr s_lr_o s_lr 1k
Rb_hr b_hr_o b_hr 1k
Rs_hr s_hr_o s_hr 1k
Rb_hs b_hs_o b_hs 1k
Rs_hs s_hs_o s_hs 1k
Rb_ls b_ls_o b_ls 1k
Rs_ls s_ls_o s_ls 1k
Raz az_o az 1k
Rrx_h rx_h_o rx_h 1k
Rrd_h rd_h_o rd_h 1k
Rrx_l rx_l_o rx_l 1k
Rrd_l rd_l_o rd_l 1k

.control
save v(out) v(az) v(rx_h) v(rd_h) v(rx_l) v(rd_l) v(xdut.x) v(xdut.hr_bot) v(vdd_source)
tran 1n 30.9u 0 10n
set wr_singlescale
wrdata settle.txt v(out) v(az) v(rx_h) v(rd_h) v(rx_l) v(rd_l) v(xdut.x) v(xdut.hr_bot) v(vdd_source)
.endc
.end
