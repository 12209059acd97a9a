lginl: low-gain linearity at code 0 from 5 to 95 % of 500 ke-

.include bench/channel_tb.inc
.include bench/pd_frames.inc
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

.param code=0 seq_start=1.3u seq_period=12u
.param packet1=25000 packet2=75000 packet3=125000 packet4=175000 packet5=225000
.param packet6=275000 packet7=325000 packet8=375000 packet9=425000 packet10=475000

.control
save v(out) v(az) v(valid_l) v(xdut.plate0) v(xdut.plate1) v(xdut.plate2) v(xdut.plate3) v(xdut.plate4)
tran 2n 120.9u

* LG signal of each frame
meas tran x0l1 find v(out) when v(az)=0.9 fall=2
meas tran outl1 find v(out) when v(valid_l)=0.9 fall=1
let lg1 = x0l1 - outl1
echo "lg1 = $&lg1"
meas tran x0l2 find v(out) when v(az)=0.9 fall=4
meas tran outl2 find v(out) when v(valid_l)=0.9 fall=2
let lg2 = x0l2 - outl2
echo "lg2 = $&lg2"
meas tran x0l3 find v(out) when v(az)=0.9 fall=6
meas tran outl3 find v(out) when v(valid_l)=0.9 fall=3
let lg3 = x0l3 - outl3
echo "lg3 = $&lg3"
meas tran x0l4 find v(out) when v(az)=0.9 fall=8
meas tran outl4 find v(out) when v(valid_l)=0.9 fall=4
let lg4 = x0l4 - outl4
echo "lg4 = $&lg4"
meas tran x0l5 find v(out) when v(az)=0.9 fall=10
meas tran outl5 find v(out) when v(valid_l)=0.9 fall=5
let lg5 = x0l5 - outl5
echo "lg5 = $&lg5"
meas tran x0l6 find v(out) when v(az)=0.9 fall=12
meas tran outl6 find v(out) when v(valid_l)=0.9 fall=6
let lg6 = x0l6 - outl6
echo "lg6 = $&lg6"
meas tran x0l7 find v(out) when v(az)=0.9 fall=14
meas tran outl7 find v(out) when v(valid_l)=0.9 fall=7
let lg7 = x0l7 - outl7
echo "lg7 = $&lg7"
meas tran x0l8 find v(out) when v(az)=0.9 fall=16
meas tran outl8 find v(out) when v(valid_l)=0.9 fall=8
let lg8 = x0l8 - outl8
echo "lg8 = $&lg8"
meas tran x0l9 find v(out) when v(az)=0.9 fall=18
meas tran outl9 find v(out) when v(valid_l)=0.9 fall=9
let lg9 = x0l9 - outl9
echo "lg9 = $&lg9"
meas tran x0l10 find v(out) when v(az)=0.9 fall=20
meas tran outl10 find v(out) when v(valid_l)=0.9 fall=10
let lg10 = x0l10 - outl10
echo "lg10 = $&lg10"

* lowest inactive plate in the 475 ke- frame
meas tran plate0_min min v(xdut.plate0) from=109.3u to=120.9u
meas tran plate1_min min v(xdut.plate1) from=109.3u to=120.9u
meas tran plate2_min min v(xdut.plate2) from=109.3u to=120.9u
meas tran plate3_min min v(xdut.plate3) from=109.3u to=120.9u
meas tran plate4_min min v(xdut.plate4) from=109.3u to=120.9u
compose plates values $&plate0_min $&plate1_min $&plate2_min $&plate3_min $&plate4_min
let plate_min = vecmin(plates)
echo "plate_min_v = $&plate_min"
.endc
.end
