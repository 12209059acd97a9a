droop: held differences over 100 us after a read

.include bench/channel_tb.inc
.include bench/pd_frame.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param seq_clocks=140 code=16 seq_start=1.3u seq_period=120u
.param packet1=20000

.control
save v(xdut.lr_top) v(xdut.lr_bot) v(xdut.hr_top) v(xdut.hr_bot)
+ v(xdut.hs_top) v(xdut.hs_bot) v(xdut.ls_top) v(xdut.ls_bot)
tran 5n 113.5u 0 10n

* held pair differences
let hg = v(xdut.hr_top) - v(xdut.hr_bot) - v(xdut.hs_top) + v(xdut.hs_bot)
let lg = v(xdut.lr_top) - v(xdut.lr_bot) - v(xdut.ls_top) + v(xdut.ls_bot)

* 100 us from just after the read
meas tran hg_start find hg at=13u
meas tran hg_end find hg at=113u
meas tran lg_start find lg at=13u
meas tran lg_end find lg at=113u
let hg_droop = abs(hg_end - hg_start) * 1e3
let lg_droop = abs(lg_end - lg_start) * 1e3
echo "hg_droop_mv = $&hg_droop"
echo "lg_droop_mv = $&lg_droop"
compose droops values $&hg_droop $&lg_droop
let droop = vecmax(droops)
echo "droop_mv = $&droop"
.endc
.end
