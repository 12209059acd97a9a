settle: largest linear HG step at the CDS output

.include bench/channel_tb.inc
.include bench/pd_frames.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param code=16 seq_start=1.3u seq_period=12u
.param packet1=33000 packet2=0 packet3=0 packet4=0 packet5=0
.param packet6=0 packet7=0 packet8=0 packet9=0 packet10=0

.control
save v(vdd_source) v(out) v(az) v(rd_h) v(valid_h) v(xdut.x) v(xdut.hr_bot)
tran 1n 12.9u

* step and its final value
meas tran x0h find v(out) when v(az)=0.9 fall=1
meas tran t_read when v(rd_h)=0.9 rise=1
meas tran t_valid when v(valid_h)=0.9 fall=1
meas tran final find v(out) at=t_valid
let step = x0h - final
let band = 1e-3 * abs(step)
let outside = abs(v(out) - final) - band
meas tran t_last when outside=0 cross=last from=t_read to=t_valid
let t_settle = (t_last - t_read) * 1e6
echo "step_v = $&step"
echo "t_settle_us = $&t_settle"

* peaks of x and m while the pair is read
meas tran x_peak max v(xdut.x) from=t_read to=t_valid
meas tran m_peak max v(xdut.hr_bot) from=t_read to=t_valid
meas tran m_low min v(xdut.hr_bot) from=t_read to=t_valid
meas tran supply find v(vdd_source) at=t_read
let x_over = x_peak - supply
echo "x_peak_v = $&x_peak"
echo "x_over_vdd_v = $&x_over"
echo "m_peak_v = $&m_peak"
echo "m_min_v = $&m_low"
.endc
.end
