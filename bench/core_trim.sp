Trim steps of the drawn HDR capacitor bank

* hdr carries the extracted pixel, whose C_HDR0, gate junctions and wiring add to the trim bank,
* with the HDR gate open (hdr_on low) and the reset off, as while the HG pair is read.
.param rjoin=10k ridle=100G

Vhdr hdrdrv 0 DC {vdd} AC 1
Rhdr hdrdrv hdr 100
Xpixel sn hdr col rst hdr_on vdd 0 dg_pixel
Xcaps hdr plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 dg_trim_caps

* Feed the pixel's supply, hold its controls low, SN at vdd and the column near its read level
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vctl ctl 0 0
Rrst ctl rst 1k
Rhdr_on ctl hdr_on 1k
Vsn sn_source 0 {vdd}
Rsn sn_source sn 1k
Vcol col_source 0 1.2
Rcol col_source col 10k

* Hold every plate at vdd through a large resistor
Vidle idle 0 {vdd}
Rip0 plate0 idle {ridle}
Rip1 plate1 idle {ridle}
Rip2 plate2 idle {ridle}
Rip3 plate3 idle {ridle}
Rip4 plate4 idle {ridle}
Rit0 twin0 idle {ridle}
Rit1 twin1 idle {ridle}
Rit2 twin2 idle {ridle}
Rit3 twin3 idle {ridle}
Rit4 twin4 idle {ridle}

* Ground the joined plates through the switch resistance; the loop opens the idle ones
Rgp0 plate0 0 {rjoin}
Rgp1 plate1 0 {rjoin}
Rgp2 plate2 0 {rjoin}
Rgp3 plate3 0 {rjoin}
Rgp4 plate4 0 {rjoin}
Rgt0 twin0 0 {rjoin}
Rgt1 twin1 0 {rjoin}
Rgt2 twin2 0 {rjoin}
Rgt3 twin3 0 {rjoin}
Rgt4 twin4 0 {rjoin}

.control
save i(vhdr)
let ctrim = vector(32)
let code = 0
while code < 32

  * Join the plate of every set bit and the twin of every clear one
  let bit = 0
  while bit < 5
    let weight = 2^bit
    let set = floor(code/weight) - 2*floor(code/(2*weight))
    if set > 0.5
      alter rgp$&bit = 10k
      alter rgt$&bit = 1e14
    else
      alter rgp$&bit = 1e14
      alter rgt$&bit = 10k
    end
    let bit = bit + 1
  end

  * Take the capacitance from the current of the 1 V drive at 1 MHz
  ac lin 1 1meg 1meg
  let cnow = -imag(i(vhdr))/(2*pi*1e6)
  set cvalue = "$&cnow"
  setplot const
  destroy all
  let ctrim[code] = $cvalue
  let code = code + 1
end

* Express the steps in percent of the capacitance at code 16
let c16 = ctrim[16]
let steps = 100*(ctrim[1,31] - ctrim[0,30])/c16
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let step_carry = steps[15]
let c0_ff = 1e15*ctrim[0]
let c16_ff = 1e15*c16
let c31_ff = 1e15*ctrim[31]
let lsb_ff = 1e15*(ctrim[31] - ctrim[0])/31
let index = 0
while index < 31
  let value = steps[index]
  echo "step $&index: $&value %"
  let index = index + 1
end
echo "c0_ff = $&c0_ff"
echo "c16_ff = $&c16_ff"
echo "c31_ff = $&c31_ff"
echo "lsb_ff = $&lsb_ff"
echo "step_carry_pct = $&step_carry"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
.endc
.end
