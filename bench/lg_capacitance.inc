* LG capacitance of the pixel at every trim code

.include bench/pd_model.sp

.param slot=0.4u

* count through the 32 codes, one code per slot
Vt0 t0drv 0 PULSE(0 {vdd} {slot} 1n 1n {slot-1n} {2*slot})
Vt1 t1drv 0 PULSE(0 {vdd} {2*slot} 1n 1n {2*slot-1n} {4*slot})
Vt2 t2drv 0 PULSE(0 {vdd} {4*slot} 1n 1n {4*slot-1n} {8*slot})
Vt3 t3drv 0 PULSE(0 {vdd} {8*slot} 1n 1n {8*slot-1n} {16*slot})
Vt4 t4drv 0 PULSE(0 {vdd} {16*slot} 1n 1n {16*slot-1n} {32*slot})
Rt0 t0drv t0 1k
Rt1 t1drv t1 1k
Rt2 t2drv t2 1k
Rt3 t3drv t3 1k
Rt4 t4drv t4 1k

* reset SN, HDR and the plates after each code change
Vrst rstdrv 0 PULSE(0 {vdd} 20n 1n 1n 100n {slot})
Rrst rstdrv rst 1k

* Step hdr down by 1 V with the gate joined, so the step spans the LG swing of SN from its
* reset level to the 0.8 V stop and the charge counts SN, the follower and the gate as well.
Vhdr hdrdrv 0 PULSE({vdd} {vdd-1} 200n 20n 20n 140n {slot})
Rhdr hdrdrv hdr 100
Vjoin hdr_on 0 {vdd}

Vdd vdd 0 {vdd}

* Count the charge that hdr draws on a 1 pF integrator. Integrating the current afterwards
* over the stored time points misses up to 4 % of it at the corners of the step. The 1 Gohm
* keeps the leakage's DC level small and decays by 0.02 % over one step.
Fcount 0 counted Vhdr 1
Ccount counted 0 1p
Rcount counted 0 1G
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
