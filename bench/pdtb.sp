Photodiode model transfer check
.include bench/pd_model.sp

.param csn=6f ctx=0.3f qe=1.602176634e-19
.param small=20000 large=60000

* Storage nodes: a 20 ke- packet that fits and a 60 ke- packet that stops at 0.8 V
Csn1 sn1 0 {csn}
Csn2 sn2 0 {csn}
Xpd1 sn1 tx 0 pd_model packet={small} ctx={ctx} drain=0
Xpd2 sn2 tx 0 pd_model packet={large} ctx={ctx} drain=0

* Precharge both nodes to vdd before each tx pulse
Vpre pre 0 {vdd}
Vrst rst 0 PWL(0 1.8 0.4u 1.8 0.402u 0 2.0u 0 2.002u 1.8 2.4u 1.8 2.402u 0)
Spre1 pre sn1 rst 0 precharge
Spre2 pre sn2 rst 0 precharge
.model precharge sw vt=0.9 vh=0.1 ron=100 roff=1e15

* Drive tx as a logic level through a source resistance
Vtx txdrv 0 PWL(0 0 1.0u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0 3.0u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0)
Rtx txdrv tx 1k

.control
save v(sn1) v(sn2) v(xpd2.collected) v(xpd2.moved)
tran 1n 4u 0 2n

* Sample before each pulse and after tx has fallen again, so the tx coupling cancels
meas tran sn1_before find v(sn1) at=0.95u > /dev/null
meas tran sn1_after find v(sn1) at=1.95u > /dev/null
meas tran sn2_before find v(sn2) at=0.95u > /dev/null
meas tran sn2_high find v(sn2) at=1.49u > /dev/null
meas tran sn2_after find v(sn2) at=1.95u > /dev/null
meas tran sn2_reset find v(sn2) at=2.95u > /dev/null
meas tran sn2_final find v(sn2) at=3.95u > /dev/null
meas tran collected2 find v(xpd2.collected) at=0.95u > /dev/null
meas tran moved2_first find v(xpd2.moved) at=1.95u > /dev/null
meas tran moved2_final find v(xpd2.moved) at=3.95u > /dev/null

* Compare with Q/C, where C holds csn and the tx coupling
let qe = 1.602176634e-19
let ctotal = 6.3e-15
let qc_small = 20000*qe/ctotal
let qc_err = 100*abs((sn1_before - sn1_after) - qc_small)/qc_small

* Convert the model's counters from 100 ke- per volt
let left_e = (collected2 - moved2_first)*1e5
let q_left = left_e/1000
let rest_expected = left_e*qe/ctotal
let rest_err = 100*abs((sn2_reset - sn2_final) - rest_expected)/rest_expected
let q_final = (collected2 - moved2_final)*100

* Check conservation from the two voltage steps on sn2
let landed_e = ((sn2_before - sn2_after) + (sn2_reset - sn2_final))*ctotal/qe
let charge_err = abs(landed_e - moved2_final*1e5)
let feedthrough = 1000*(sn2_high - sn2_after)

echo "qc_err_pct = $&qc_err"
echo "v_stop = $&sn2_high"
echo "q_left_ke = $&q_left"
echo "ft_mv = $&feedthrough"
echo "rest_err_pct = $&rest_err"
echo "q_final_ke = $&q_final"
echo "charge_err_e = $&charge_err"
.endc
.end
