core_sn: SN capacitance of the pixel from a charge step, as the frame loads it

.include bench/pd_model.sp
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param packet=5000
.param t_rst=2u t_hdr=3u t_tx=4u t_pulse=0.5u t_edge=1.5n

* feed the supply through its source resistance
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1

* load col with the column sink, its bias and one hold capacitor
* hdr carries only C_HDR0 here. The HDR gate is open while SN is read, so the trim bank
* would change the coupling from SN by well under 1 %. The sink is the device of dg_colbias
* with the diode copy and 5 uA that dg_bias gives it, placed here as kit devices because
* those cells are not drawn.
Xdut sn hdr col rst hdr_on vdd 0 dg_pixel
XMsink col vbcol 0 0 sky130_fd_pr__nfet_01v8 W=100 L=8 ad=29 as=29 pd=200.58 ps=200.58
XMcopy vbcol vbcol 0 0 sky130_fd_pr__nfet_01v8 W=100 L=8 ad=29 as=29 pd=200.58 ps=200.58
Ibias vdd vbcol 5u
XChold col 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1

* collect the packet well before the transfer
Xpd sn tx 0 pd_model packet={packet} t_exp0=0.2u t_exp1=1.2u

* step through the reset as the sequencer does
* rst is released with hdr_on still asserted, and hdr_on is released 1 us later, so SN sits
* alone at the HG reset level when tx pulses.
Vrst rst_source 0 PWL(0 {vdd} {t_rst} {vdd} {t_rst+t_edge} 0)
Vhdr hdr_on_source 0 PWL(0 {vdd} {t_hdr} {vdd} {t_hdr+t_edge} 0)
Vtx tx_source 0 PWL(0 0 {t_tx} 0 {t_tx+t_edge} {vdd} {t_tx+t_pulse} {vdd} {t_tx+t_pulse+t_edge} 0)
Rrst rst_source rst 1k
Rhdr hdr_on_source hdr_on 1k
Rtx tx_source tx 1k

.control
save v(sn) v(col) v(tx) v(xpd.moved)
tran 1n 5.5u

* read SN before the pulse and once tx has fallen again, so the tx coupling cancels
meas tran sn_drift_start find v(sn) at=3.4u
meas tran sn_before find v(sn) at=3.9u
meas tran sn_after find v(sn) at=5.1u
meas tran moved find v(xpd.moved) at=5.1u

* take out the leakage drift over the same time, measured before the pulse
let drift = (sn_before - sn_drift_start) * (5.1 - 3.9) / (3.9 - 3.4)
let step = sn_before - sn_after + drift

* divide the charge that left the photodiode by the step
let moved_e = moved * 1e5
let c_sn = moved_e * 1.602176634e-19 / step * 1e15
let drift_mv = drift * 1e3
echo "c_sn_ff = $&c_sn"
echo "sn_reset_v = $&sn_before"
echo "sn_drift_mv = $&drift_mv"
echo "moved_e = $&moved_e"
.endc
.end
