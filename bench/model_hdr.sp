* HDR capacitance at every code for the channel model

.include bench/code_steps.inc

* hdr carries the pixel with its gate open and the trim bank on its own switches
Xpixel sn hdr col rst hdr_on vdd 0 dg_pixel
Xtrimcaps hdr plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 0 dg_trim_caps
Xtrim plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 t0 t1 t2 t3 t4 rst vdd 0
+ dg_trim

* supply, the gate open and the column near its read level
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vlow low 0 0
Rhdr_on low hdr_on 1k
Vcol col_source 0 1.2
Rcol col_source col 10k

.control
set noaskquit
save v(counted)
tran 1n 12.8u 0 5n

* take each code's capacitance from the charge of the 1 V step
let slot = 0.4u
let code = 0
while code < 32
  let t_from = code*slot + 190n
  let t_to = code*slot + 350n
  meas tran counted_from find v(counted) at=$&t_from > /dev/null
  meas tran counted_to find v(counted) at=$&t_to > /dev/null
  let cfemto = 1e15*(counted_to - counted_from)*1p
  echo "code $&code: $&cfemto fF"
  let code = code + 1
end
.endc
