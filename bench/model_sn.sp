* SN capacitance and reset levels for the channel model

.include bench/pd_model.sp

.param packet=10000
.param t_rst=2u t_hdr=3u t_tx=4u t_pulse=0.5u t_edge=1.5n

* supply through its source resistance
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1

* pixel with the trim bank at code 16 on hdr
Xpixel sn hdr col rst hdr_on vdd 0 dg_pixel
Xtrimcaps hdr plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 0 dg_trim_caps
Xtrim plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 t0 t1 t2 t3 t4 rst vdd 0
+ dg_trim
Vcode_low code_low 0 0
Vcode_high code_high 0 {vdd}
Rt0 code_low t0 1k
Rt1 code_low t1 1k
Rt2 code_low t2 1k
Rt3 code_low t3 1k
Rt4 code_high t4 1k

* column sink on its bias, one hold capacitor and the column's wire load
Xsink col vbcol 0 dg_colbias
Xbias vbn vbp vcn vcp vbcol vdd 0 dg_bias
XChold col 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
Cw_col col 0 20f
Cw_vbcol vbcol 0 5f

* collect the packet well before the transfer
Xpd sn tx 0 pd_model packet={packet} t_exp0=0.2u t_exp1=1.2u

* release rst, then hdr_on, then pulse tx, as the sequencer does
Vrst rst_source 0 PWL(0 {vdd} {t_rst} {vdd} {t_rst+t_edge} 0)
Vhdr hdr_on_source 0 PWL(0 {vdd} {t_hdr} {vdd} {t_hdr+t_edge} 0)
Vtx tx_source 0 PWL(0 0 {t_tx} 0 {t_tx+t_edge} {vdd} {t_tx+t_pulse} {vdd} {t_tx+t_pulse+t_edge} 0)
Rrst rst_source rst 1k
Rhdr hdr_on_source hdr_on 1k
Rtx tx_source tx 1k

.control
set noaskquit
save v(sn) v(col) v(tx) v(xpd.moved)
tran 1n 5.5u

* take the joined level where the LG reset sample ends and the HG level before the pulse
meas tran sn_low find v(sn) at=2.8u
meas tran sn_drift_start find v(sn) at=3.4u
meas tran sn_before find v(sn) at=3.9u
meas tran sn_after find v(sn) at=5.1u
meas tran moved find v(xpd.moved) at=5.1u

* remove the leakage drift over the pulse, measured before it
let drift = (sn_before - sn_drift_start) * (5.1 - 3.9) / (3.9 - 3.4)
let step = sn_before - sn_after + drift
let moved_e = moved * 1e5
let c_sn = moved_e * 1.602176634e-19 / step
echo "c_sn = $&c_sn"
echo "sn_low_v = $&sn_low"
echo "sn_high_v = $&sn_before"
echo "sn_moved_e = $&moved_e"
.endc
