* whole channel with its supplies, trim pins and load

.include cells/dg_channel.sp

* supply and references through their source resistance
* A deck can raise vdd by supply_step twice, at supply_first and supply_second, each time for
* supply_hold. The defaults put both steps past the end of every run and make them zero, so
* the source adds no breakpoint to a deck that does not set them.
.param supply_step=0 supply_first=1 supply_second=2 supply_hold=1u supply_edge=3n
Vvdd vdd_source 0 PWL(0 {vdd}
+ {supply_first} {vdd} {supply_first+supply_edge} {vdd+supply_step}
+ {supply_first+supply_hold} {vdd+supply_step} {supply_first+supply_hold+supply_edge} {vdd}
+ {supply_second} {vdd} {supply_second+supply_edge} {vdd+supply_step}
+ {supply_second+supply_hold} {vdd+supply_step} {supply_second+supply_hold+supply_edge} {vdd})
Rvdd vdd_source vdd 1
Vvref vref_source 0 1.22
Rvref vref_source vref 100
Vvb vb_source 0 0.35
Rvb vb_source vb 100

* trim code pins, bit i of the parameter code
Vt0 t0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
Rt0 t0_source t0 1k
Rt1 t1_source t1 1k
Rt2 t2_source t2 1k
Rt3 t3_source t3 1k
Rt4 t4_source t4 1k

Xdut sn out vref vb rst hdr s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls az rx_h rd_h rx_l rd_l
+ t0 t1 t2 t3 t4 vdd 0 dg_channel

* next stage, a 1 pF sampling input
XCload out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
