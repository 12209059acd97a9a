Trim capacitance at every code

.include bench/code_steps.inc
.param cwire=0.2f

Vdd vdd 0 {vdd}
Xcaps hdr plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 0 dg_trim_caps
Xdut plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 t0 t1 t2 t3 t4 rst vdd 0
+ dg_trim

* Add the estimated wiring of each bottom plate
Cw0 plate0 0 {cwire}
Cw1 plate1 0 {cwire}
Cw2 plate2 0 {cwire}
Cw3 plate3 0 {cwire}
Cw4 plate4 0 {cwire}
Cwt0 twin0 0 {cwire}
Cwt1 twin1 0 {cwire}
Cwt2 twin2 0 {cwire}
Cwt3 twin3 0 {cwire}
Cwt4 twin4 0 {cwire}

.control
save v(counted) v(plate0) v(plate1) v(plate2) v(plate3) v(plate4)
+ v(twin0) v(twin1) v(twin2) v(twin3) v(twin4)
tran 1n 12.8u 0 5n

* Take each code's capacitance from the charge drawn by the 1 V step
let slot = 0.4u
let ctrim = vector(32)
let plate_low = 2
let code = 0
while code < 32
  let t_from = code*slot + 190n
  let t_to = code*slot + 350n
  meas tran counted_from find v(counted) at=$&t_from > /dev/null
  meas tran counted_to find v(counted) at=$&t_to > /dev/null
  let charge = (counted_to - counted_from)*1p
  let ctrim[code] = charge/1
  let cfemto = 1e15*charge
  let bit = 0
  while bit < 5
    let weight = 2^bit
    let set = floor(code/weight) - 2*floor(code/(2*weight))
    if set > 0.5
      meas tran low min v(twin$&bit) from=$&t_from to=$&t_to > /dev/null
    else
      meas tran low min v(plate$&bit) from=$&t_from to=$&t_to > /dev/null
    end
    if low < plate_low
      let plate_low = low
    end
    let bit = bit + 1
  end
  echo "code $&code: $&cfemto fF"
  let code = code + 1
end

* Express the steps in percent of 114 fF
let steps = 100*(ctrim[1,31] - ctrim[0,30])/114f
let lsb = 1e15*(ctrim[31] - ctrim[0])/31
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let span = 100*(ctrim[31] - ctrim[0])/114f
let c0 = 1e15*ctrim[0]
let c16 = 1e15*ctrim[16]
echo "lsb_ff = $&lsb"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "span_pct = $&span"
echo "c0_ff = $&c0"
echo "c16_ff = $&c16"
echo "plate_min_v = $&plate_low"
.endc
.end
