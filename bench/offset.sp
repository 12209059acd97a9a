offset: dark frame, CDS outputs against the outside vref

.include bench/channel_tb.inc
.include bench/pd_frame.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param seq_clocks=130 code=16 seq_start=1.3u seq_period=12u
.param packet1=0

.control
save v(out) v(az) v(valid_h) v(valid_l) v(vref) v(rx_h) v(rx_l)
+ v(xdut.lr_top) v(xdut.lr_bot) v(xdut.hr_top) v(xdut.hr_bot)
+ v(xdut.hs_top) v(xdut.hs_bot) v(xdut.ls_top) v(xdut.ls_bot)
tran 2n 12.9u 0 10n

* out and X0 against vref
meas tran x0h find v(out) when v(az)=0.9 fall=1
meas tran x0l find v(out) when v(az)=0.9 fall=2
meas tran outh find v(out) when v(valid_h)=0.9 fall=1
meas tran outl find v(out) when v(valid_l)=0.9 fall=1
meas tran vrefh find v(vref) when v(valid_h)=0.9 fall=1
let hg_offset = (outh - vrefh) * 1e3
let lg_offset = (outl - vrefh) * 1e3
let x0_offset = (x0h - vrefh) * 1e3
echo "hg_offset_mv = $&hg_offset"
echo "lg_offset_mv = $&lg_offset"
echo "x0_offset_mv = $&x0_offset"

* split each offset into the amplifier (X0), the held samples and the stack
* The held samples are taken as the pair's x-side gate closes, before any read gate touches it.
let hr = v(xdut.hr_top) - v(xdut.hr_bot)
let hs = v(xdut.hs_top) - v(xdut.hs_bot)
let lr = v(xdut.lr_top) - v(xdut.lr_bot)
let ls = v(xdut.ls_top) - v(xdut.ls_bot)
meas tran t_rxh when v(rx_h)=0.9 rise=1
meas tran t_rxl when v(rx_l)=0.9 rise=1
meas tran hr_held find hr at=t_rxh
meas tran hs_held find hs at=t_rxh
meas tran lr_held find lr at=t_rxl
meas tran ls_held find ls at=t_rxl
let hg_sample = (hs_held - hr_held) * 1e3
let lg_sample = (ls_held - lr_held) * 1e3
let hg_stack = (outh - x0h) * 1e3 - hg_sample
let lg_stack = (outl - x0l) * 1e3 - lg_sample
let lg_x0 = (x0l - vrefh) * 1e3
echo "hg_sample_mv = $&hg_sample"
echo "hg_stack_mv = $&hg_stack"
echo "lg_x0_mv = $&lg_x0"
echo "lg_sample_mv = $&lg_sample"
echo "lg_stack_mv = $&lg_stack"
.endc
.end
