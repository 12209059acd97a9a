* channel held by static controls

.include cells/dg_channel.sp

* supply and references
Vvdd vdd 0 {vdd}
Vvref vref_s 0 dc 1.22 ac 1
Rvref vref_s vref 100
Vvb vb_s 0 0.35
Rvb vb_s vb 100

* trim code 16
Vcode_low code_low 0 0
Vcode_high code_high 0 {vdd}
Rt0 code_low t0 1k
Rt1 code_low t1 1k
Rt2 code_low t2 1k
Rt3 code_low t3 1k
Rt4 code_high t4 1k

* logic levels through the sequencer's source resistance
Vlow low 0 0
Vhigh high 0 {vdd}

Xdut sn out vref vb rst hdr s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls az rx_h rd_h rx_l rd_l
+ t0 t1 t2 t3 t4 vdd 0 dg_channel

* next stage
XCload out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* SN held at its HG reset level from the frame; 1e15 ohm on 6 fF puts its own noise below 0.1 Hz
Rsn sn sn_level 1e15
Vsn sn_level 0 dc {sn_level} ac 1
