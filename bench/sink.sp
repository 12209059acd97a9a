sink: column sink saturation and drain margin

.include $ROOT/cells/dg_pixel.sp

* supply and levels
Vdd vdd 0 {vdd}
Vlow low 0 0
Vsn_src sn_src 0 0.8
Vcol col_source 0 1.0

* follower on its sink with SN held at 0.8 V, as in the channel
Xbias vbn vbp vcn vcp vbcol vdd 0 dg_bias
Xsink col vbcol 0 dg_colbias
Xpixel sn hdr col rst hdr_on vdd 0 dg_pixel
Rsn sn_src sn 1k
Rrst low rst 1k
Rhdr_on low hdr_on 1k
Rhdr hdr vdd 1G

* sink alone on its own bias, col swept through 1 kohm
Xbias_sweep vbn_sweep vbp_sweep vcn_sweep vcp_sweep vbcol_sweep vdd 0 dg_bias
Xsink_sweep col_sweep vbcol_sweep 0 dg_colbias
Rcol col_source col_sweep 1k

.control
op

* saturation voltage, taken as 2 ID/gm of the sink at that operating point
let id = @m.xsink.xm1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xsink.xm1.msky130_fd_pr__nfet_01v8[gm]
let vdsat = 2*id/gm
let margin = v(col) - vdsat
let id_ua = id*1e6
echo "id_ua = $&id_ua"
echo "col_v = $&v(col)"
echo "vdsat_v = $&vdsat"
echo "margin_v = $&margin"

* knee of the sink's output curve, for reference
* The col level at which the current falls 1 % below the straight line through its values at
* 0.8 and 1.0 V. It lies above 2 ID/gm, because the output conductance grows toward the knee.
dc Vcol 0 1.2 1m
let current = -i(Vcol)
meas dc at_high find current when v(col_sweep)=1.0
meas dc at_low find current when v(col_sweep)=0.8
let slope = (at_high - at_low)/0.2
let shortfall = 0.99*(at_low + slope*(v(col_sweep) - 0.8)) - current
meas dc knee find v(col_sweep) when shortfall=0 cross=last
echo "knee_v = $&knee"
.endc
.end
