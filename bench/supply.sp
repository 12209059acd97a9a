supply: 20 mV supply steps into the HG and the LG read against a plain frame

.include bench/channel_tb.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param seq_clocks=370 code=16 seq_start=1.3u seq_period=12u

* supply steps
* A frame starts on the clock edge 50 ns after its start pulse, and a tick is 100 ns. rd_h
* rises at tick 74 and rd_l at tick 98, so each step starts one tick after its read gate. Both
* return before the next frame starts.
.param supply_step=20m supply_hold=1.5u
.param supply_first={seq_start+50n+seq_period+7.5u}
.param supply_second={seq_start+50n+2*seq_period+9.9u}

* one 20 ke- packet a frame
Xpd1 sn tx 0 pd_model packet=20000 t_exp0=1.5u t_exp1=3.5u
Xpd2 sn tx 0 pd_model packet=20000 t_exp0=13.5u t_exp1=15.5u ctx=1e-21
Xpd3 sn tx 0 pd_model packet=20000 t_exp0=25.5u t_exp1=27.5u ctx=1e-21

.control
save v(out) v(valid_h) v(valid_l) v(rd_h) v(rd_l) v(vdd_source)
tran 2n 36.9u 0 10n

* out at each valid fall
meas tran outh1 find v(out) when v(valid_h)=0.9 fall=1
meas tran outh2 find v(out) when v(valid_h)=0.9 fall=2
meas tran outl1 find v(out) when v(valid_l)=0.9 fall=1
meas tran outl3 find v(out) when v(valid_l)=0.9 fall=3

* where the steps landed
meas tran vdd_plain find v(vdd_source) at=1u
let supply_rise = v(vdd_source) - vdd_plain
meas tran rd_h2 when v(rd_h)=0.9 rise=2
meas tran step_h when supply_rise=10m rise=1
meas tran rd_l3 when v(rd_l)=0.9 rise=3
meas tran step_l when supply_rise=10m rise=2
let hg_step_delay = (step_h - rd_h2)*1e6
let lg_step_delay = (step_l - rd_l3)*1e6

* stepped frames against the plain one
let supply_hg = (outh2 - outh1)*1e3
let supply_lg = (outl3 - outl1)*1e3
let supply_read = max(abs(supply_hg), abs(supply_lg))
echo "hg_step_delay_us = $&hg_step_delay"
echo "lg_step_delay_us = $&lg_step_delay"
echo "supply_hg_mv = $&supply_hg"
echo "supply_lg_mv = $&supply_lg"
echo "supply_read_mv = $&supply_read"
.endc
.end
