dualgain low-gain linearity
.param packet1=100000
.param packet2=200000
.param packet3=300000
.param packet4=400000
.param packet5=500000
.param packet6=600000
.param packet7=700000
.param packet8=800000
.param packet9=900000
.param packet10=1000000
Xpixel sn hdr col rst hdr_on vdd vss
+ dg_pixel
Xsink col vbcol 0 dg_colbias m=1
.end
