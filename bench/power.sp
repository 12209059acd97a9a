power: supply current averaged over one whole frame

.include bench/channel_tb.inc
.include bench/pd_frames.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param code=16 seq_start=1.3u seq_period=12u
.param packet1=20000 packet2=0 packet3=0 packet4=0 packet5=0
.param packet6=0 packet7=0 packet8=0 packet9=0 packet10=0

.control
save i(vvdd) v(vdd_source)
tran 2n 13.4u

* one frame period from the start pulse
let drawn = -i(vvdd) * v(vdd_source)
meas tran supply avg drawn from=1.3u to=13.3u
let p_mw = supply * 1e3
echo "p_mw = $&p_mw"
.endc
.end
