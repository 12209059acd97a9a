memory: dark, 520 ke-, dark and 20 ke- frames in one transient

.include bench/channel_tb.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param seq_clocks=490 code=16 seq_start=1.3u seq_period=12u

* The first frame follows power-up and the third follows a bright frame, so the two dark
* reads differ by whatever the hold path carries over. The fourth frame gives the HG gain,
* the second the LG gain. Only the first photodiode couples tx to SN.
Xpd1 sn tx 0 pd_model packet=0 t_exp0=1.5u t_exp1=3.5u
Xpd2 sn tx 0 pd_model packet=520000 t_exp0=13.5u t_exp1=15.5u ctx=1e-21
Xpd4 sn tx 0 pd_model packet=20000 t_exp0=37.5u t_exp1=39.5u ctx=1e-21

.control
save v(out) v(az) v(valid_h) v(valid_l)
tran 2n 48.9u 0 10n

* X0 at each az release and out at each valid fall
meas tran x0h1 find v(out) when v(az)=0.9 fall=1
meas tran outh1 find v(out) when v(valid_h)=0.9 fall=1
meas tran x0l1 find v(out) when v(az)=0.9 fall=2
meas tran outl1 find v(out) when v(valid_l)=0.9 fall=1
let hg1 = x0h1 - outh1
let lg1 = x0l1 - outl1
meas tran x0h2 find v(out) when v(az)=0.9 fall=3
meas tran outh2 find v(out) when v(valid_h)=0.9 fall=2
meas tran x0l2 find v(out) when v(az)=0.9 fall=4
meas tran outl2 find v(out) when v(valid_l)=0.9 fall=2
let hg2 = x0h2 - outh2
let lg2 = x0l2 - outl2
meas tran x0h3 find v(out) when v(az)=0.9 fall=5
meas tran outh3 find v(out) when v(valid_h)=0.9 fall=3
meas tran x0l3 find v(out) when v(az)=0.9 fall=6
meas tran outl3 find v(out) when v(valid_l)=0.9 fall=3
let hg3 = x0h3 - outh3
let lg3 = x0l3 - outl3
meas tran x0h4 find v(out) when v(az)=0.9 fall=7
meas tran outh4 find v(out) when v(valid_h)=0.9 fall=4
meas tran x0l4 find v(out) when v(az)=0.9 fall=8
meas tran outl4 find v(out) when v(valid_l)=0.9 fall=4
let hg4 = x0h4 - outh4
let lg4 = x0l4 - outl4
let dark_hg = (outh1 - x0h1)*1e3
let dark_lg = (outl1 - x0l1)*1e3

* gains from the bright frames, memory from the two dark ones
let hg_gain = (hg4 - hg3)/20000
let lg_gain = (lg2 - lg1)/520000
let hg_uv = hg_gain*1e6
let lg_uv = lg_gain*1e6
let memory_hg = (hg3 - hg1)/hg_gain
let memory_lg = (lg3 - lg1)/lg_gain
echo "hg_uv_per_e = $&hg_uv"
echo "lg_uv_per_e = $&lg_uv"
echo "dark_hg_mv = $&dark_hg"
echo "dark_lg_mv = $&dark_lg"
echo "memory_hg_e = $&memory_hg"
echo "memory_lg_e = $&memory_lg"
.endc
.end
