Amplifier open-loop check
* Three copies of the amplifier, each on its own bias: one in unity gain for the offset,
* current and loop gain, one at a gain of -1 through resistors for the output range,
* and one as the subtractor with 0.5 pF capacitors for the step response.

.include $ROOT/cells/dg_cds.sp

* supply and references
Vdd vdd 0 {vdd}
Vref_src vref_src 0 1.22
Rref vref_src vref 1k

* unity gain
* Vamp carries the amplifier current alone. Lbrk closes the loop at DC and Cinj
* drives the input above a few hertz.
Xbias_u vbn_u vbp_u vcn_u vcp_u vbcol_u vdd 0 dg_bias
Vamp vdd vdd_amp 0
Xota_u inn_u vref out_u vbn_u vbp_u vcn_u vcp_u vdd_amp 0 dg_cds_ota
XCL_u out_u 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
Lbrk out_u inn_u 1G
Cinj inj inn_u 1
Vinj inj 0 dc 0 ac 1

* gain of -1
* The 1 Gohm resistors barely load the cascode output.
Xbias_r vbn_r vbp_r vcn_r vcp_r vbcol_r vdd 0 dg_bias
Xota_r x_r vref out_r vbn_r vbp_r vcn_r vcp_r vdd 0 dg_cds_ota
Vin_r in_r 0 1.2
Rin_r in_r x_r 1G
Rfb_r x_r out_r 1G

* subtractor step
* az holds out and x at the reference until 1 us, and the input then steps up by
* 0.8 V, so out falls by 0.8 V as in a bright read.
Xbias_s vbn_s vbp_s vcn_s vcp_s vbcol_s vdd 0 dg_bias
Xcds_s x_s out_s vref az_s vbn_s vbp_s vcn_s vcp_s vdd 0 dg_cds
Vaz az_src 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Raz az_src az_s 1k
Vin_s in_src 0 pwl(0 0.5 1.5u 0.5 1.505u 1.3)
Rin_s in_src in_s 1k
XCin in_s x_s sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCfb x_s out_s sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCL_s out_s 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

.control
* offset and current
op
let vos = (v(out_u) - v(vref))*1e3
let i_amp = i(vamp)*1e6
echo "vos_mv = $&vos"
echo "i_ota_ua = $&i_amp"

* open-loop gain and unity-gain frequency into 1 pF
ac dec 40 10 1g
let gain = db(v(out_u)/v(inn_u))
meas ac dc_gain find gain at=100 > /dev/null
meas ac unity when gain=0 fall=1 > /dev/null
let gain_db = dc_gain
let gbw_mhz = unity/1e6
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"

* output range with an open-loop gain above 60 dB
dc Vin_r 0.6 2.3 0.005
let gain_inc = abs(deriv(v(out_r))/deriv(v(x_r)))
let linear = gain_inc ge 1000
let out_lo = vecmin(v(out_r) + 10*(1 - linear))
let out_hi = vecmax(v(out_r) - 10*(1 - linear))
echo "swing_lo_v = $&out_lo"
echo "swing_hi_v = $&out_hi"

* step response
tran 1n 5u 0 5n
let out_final = v(out_s)[length(v(out_s)) - 1]
let high = out_final + 0.8*0.8
let low = out_final + 0.2*0.8
meas tran t_high when v(out_s)=high fall=1 td=1.5u > /dev/null
meas tran t_low when v(out_s)=low fall=1 td=1.5u > /dev/null
let slew = 0.6*0.8/(t_low - t_high)/1e6
echo "slew_v_per_us = $&slew"
let outside = (time ge 1.505u) * (abs(v(out_s) - out_final) gt 0.8e-3)
let settle = (vecmax(outside*time) - 1.505u)*1e6
echo "step_settle_us = $&settle"
let x_peak = vecmax(v(x_s))
let x_az = v(x_s)[0]
echo "x peak $&x_peak V, x held at $&x_az V, out final $&out_final V"
.endc
.end
