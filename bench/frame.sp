frame: one whole-channel frame at mid code with a 20 ke- packet

.include bench/channel_tb.inc
.include bench/pd_frame.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param seq_clocks=130 code=16 seq_start=1.3u seq_period=12u
.param packet1=20000

.control
save v(out) v(az) v(valid_h) v(valid_l) v(sn) v(xdut.hdr) v(xdut.col) v(xdut.x) v(rst) v(hdr) v(tx)
+ v(rx_h) v(rd_h) v(rx_l) v(rd_l)
tran 2n 12.9u 0 10n

* CDS outputs of the frame
meas tran x0h find v(out) when v(az)=0.9 fall=1
meas tran outh find v(out) when v(valid_h)=0.9 fall=1
meas tran x0l find v(out) when v(az)=0.9 fall=2
meas tran outl find v(out) when v(valid_l)=0.9 fall=1
let hg_mv = (x0h - outh) * 1e3
let lg_mv = (x0l - outl) * 1e3
echo "hg_mv = $&hg_mv"
echo "lg_mv = $&lg_mv"

* waveforms for the plot
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(sn) v(xdut.hdr) v(xdut.col) v(xdut.x) v(out) v(rst) v(hdr) v(tx) v(az) v(rx_h) v(rd_h)
+ v(rx_l) v(rd_l)
.endc
.end
