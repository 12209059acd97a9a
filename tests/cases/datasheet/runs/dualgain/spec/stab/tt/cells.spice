* The cells of bench lginl
* dg_pixel, extracted by Magic
.subckt dg_pixel sn hdr col rst hdr_on vdd vss
C0 sn vss 6f
.ends
* dg_colbias
.subckt dg_colbias col vbcol vss
.ends
