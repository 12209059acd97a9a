* HDR capacitance at every code for the channel model

.param slot=0.25u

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

* count through the 32 codes, one code per slot
Vt0 t0_source 0 PULSE(0 {vdd} {slot} 1.5n 1.5n {slot-1.5n} {2*slot})
Vt1 t1_source 0 PULSE(0 {vdd} {2*slot} 1.5n 1.5n {2*slot-1.5n} {4*slot})
Vt2 t2_source 0 PULSE(0 {vdd} {4*slot} 1.5n 1.5n {4*slot-1.5n} {8*slot})
Vt3 t3_source 0 PULSE(0 {vdd} {8*slot} 1.5n 1.5n {8*slot-1.5n} {16*slot})
Vt4 t4_source 0 PULSE(0 {vdd} {16*slot} 1.5n 1.5n {16*slot-1.5n} {32*slot})
Rt0 t0_source t0 1k
Rt1 t1_source t1 1k
Rt2 t2_source t2 1k
Rt3 t3_source t3 1k
Rt4 t4_source t4 1k

* reset the plates after each code change, with hdr at vdd
Vrst rst_source 0 PULSE(0 {vdd} 10n 1.5n 1.5n 60n {slot})
Rrst rst_source rst 1k

* step hdr down by 1 V after reset and back before the next code
Vhdr hdr_source 0 PULSE({vdd} {vdd-1} 110n 40n 40n 70n {slot})
Rhdr hdr_source hdr 100

.control
set noaskquit
save i(vhdr)
tran 1n 8u 0 1n

* take each code's capacitance from the charge of the 1 V step
let code = 0
while code < 32
  let t_from = code*0.25u + 100n
  let t_to = code*0.25u + 215n
  meas tran charge integ i(vhdr) from=$&t_from to=$&t_to > /dev/null
  let cfemto = 1e15*charge
  echo "code $&code: $&cfemto fF"
  let code = code + 1
end
.endc
