offset: dark frame, CDS outputs against the outside vref

.include bench/channel_tb.inc
.include bench/pd_frames.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param code=16 seq_start=1.3u seq_period=12u
.param packet1=0 packet2=0 packet3=0 packet4=0 packet5=0
.param packet6=0 packet7=0 packet8=0 packet9=0 packet10=0

.control
save v(out) v(az) v(valid_h) v(valid_l) v(vref)
tran 2n 12.9u

* out and X0 against vref
meas tran x0h find v(out) when v(az)=0.9 fall=1
meas tran outh find v(out) when v(valid_h)=0.9 fall=1
meas tran outl find v(out) when v(valid_l)=0.9 fall=1
meas tran vrefh find v(vref) when v(valid_h)=0.9 fall=1
let hg_offset = (outh - vrefh) * 1e3
let lg_offset = (outl - vrefh) * 1e3
let x0_offset = (x0h - vrefh) * 1e3
echo "hg_offset_mv = $&hg_offset"
echo "lg_offset_mv = $&lg_offset"
echo "x0_offset_mv = $&x0_offset"
.endc
.end
