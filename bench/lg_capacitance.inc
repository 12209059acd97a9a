* LG capacitance of the pixel at every trim code

.include bench/pd_model.sp

.include bench/code_steps.inc

* Hold the gate joined, so the step on hdr spans the LG swing of SN from its reset level to
* the 0.8 V stop and the charge counts SN, the follower and the gate as well.
Vjoin hdr_on 0 {vdd}
Vdd vdd 0 {vdd}

Xpixel sn hdr col rst hdr_on vdd 0 dg_pixel
Xcaps hdr plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 0 dg_trim_caps
Xtrim plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 t0 t1 t2 t3 t4 rst vdd 0
+ dg_trim

* load col with the column sink, its bias and one hold capacitor, as the frame does
* The sink takes its 5 uA from a diode copy, as in the SN testbench of the drawn pixel, so
* the operating point never meets the reference's zero-current state.
Xcolbias col vbcol 0 dg_colbias
XMcopy vbcol vbcol 0 0 sky130_fd_pr__nfet_01v8 W=100 L=8 ad=29 as=29 pd=200.58 ps=200.58
Ibias vdd vbcol 5u
XChold col 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1

* hold tx low with the photodiode's coupling on SN
Xpd sn 0 0 pd_model packet=0

.control
set noaskquit
save v(counted)
tran 1n 12.8u 0 5n

* Take each code's capacitance from the charge drawn by the 1 V step
let slot = 0.4u
let code = 0
while code < 32
  let t_from = code*slot + 190n
  let t_to = code*slot + 350n
  meas tran counted_from find v(counted) at=$&t_from > /dev/null
  meas tran counted_to find v(counted) at=$&t_to > /dev/null
  let charge = (counted_to - counted_from)*1p
  let cfemto = 1e15*charge
  echo "c_lg_$&code = $&cfemto"
  let code = code + 1
end
.endc
