chain: whole channel at mid code, exposures of 0, 20 and 400 ke-

.include bench/channel_tb.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param seq_clocks=370 code=16 seq_start=1.3u seq_period=12u

* Collect each packet early in its own frame, before the first transfer. Only the first
* photodiode couples tx to SN, so the coupling is counted once.
Xpd1 sn tx 0 pd_model packet=0 t_exp0=1.5u t_exp1=3.5u
Xpd2 sn tx 0 pd_model packet=20000 t_exp0=13.5u t_exp1=15.5u ctx=1e-21
Xpd3 sn tx 0 pd_model packet=400000 t_exp0=25.5u t_exp1=27.5u ctx=1e-21

.control
save v(out) v(az) v(valid_h) v(valid_l) v(sn) v(xdut.col)
tran 2n 36.9u 0 10n

* sample X0 at each az release and out at each valid fall
meas tran x0h1 find v(out) when v(az)=0.9 fall=1
meas tran outh1 find v(out) when v(valid_h)=0.9 fall=1
meas tran x0l1 find v(out) when v(az)=0.9 fall=2
meas tran outl1 find v(out) when v(valid_l)=0.9 fall=1
meas tran x0h2 find v(out) when v(az)=0.9 fall=3
meas tran outh2 find v(out) when v(valid_h)=0.9 fall=2
meas tran x0l2 find v(out) when v(az)=0.9 fall=4
meas tran outl2 find v(out) when v(valid_l)=0.9 fall=2
meas tran x0h3 find v(out) when v(az)=0.9 fall=5
meas tran outh3 find v(out) when v(valid_h)=0.9 fall=3
meas tran x0l3 find v(out) when v(az)=0.9 fall=6
meas tran outl3 find v(out) when v(valid_l)=0.9 fall=3

* slopes and ratio
let hg_dark = x0h1 - outh1
let lg_dark = x0l1 - outl1
let hg_slope = (x0h2 - outh2 - hg_dark) / 20000
let lg_slope = (x0l3 - outl3 - lg_dark) / 400000
let hg_uv = hg_slope * 1e6
let lg_uv = lg_slope * 1e6
let ratio = hg_slope / lg_slope
echo "hg_uv_per_e = $&hg_uv"
echo "lg_uv_per_e = $&lg_uv"
echo "ratio = $&ratio"
.endc
.end
