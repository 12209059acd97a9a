power: supply current averaged over one whole frame

.include bench/channel_tb.inc
.include bench/pd_frame.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param seq_clocks=135 code=16 seq_start=1.3u seq_period=12u
.param packet1=20000

.control
save i(vvdd) v(vdd_source)
tran 2n 13.4u 0 10n

* one frame period from the start pulse
let drawn = -i(vvdd) * v(vdd_source)
meas tran supply avg drawn from=1.3u to=13.3u
let p_mw = supply * 1e3
echo "p_mw = $&p_mw"
.endc
.end
