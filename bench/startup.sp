Bias start-up under supply ramps
* The beta multiplier also rests at zero current, and a dead copy settles at once. Every
* final current is therefore compared with a live operating point that the nodesets force,
* and a miss, or a current that could not be checked, is printed as a start-up
* time of 1000 us.

* bias with its loads
* Vref_branch and Vtail read replicas of the reference pfet and of the amplifier tail,
* Vamp the whole amplifier supply and Vsink the column sink.
.subckt biased_channel vdd vbn vbp
Xbias vbn vbp vcn vcp vbcol vdd 0 dg_bias
Vamp vdd vdd_amp 0
Vref vref_src 0 1.22
Rref vref_src vref 1k
Raz vdd az 1k
Xcds x out vref az vbn vbp vcn vcp vdd_amp 0 dg_cds
Cout out 0 1p
Vsink col 0 1.0
Xsink col vbcol 0 dg_colbias
XMref ref_d vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.66 L=4 ad=2.511 as=2.511 pd=17.9 ps=17.9
Vref_branch ref_d 0 0
XMtail tail_d vbn 0 0 sky130_fd_pr__nfet_01v8 W=3.6 L=4 ad=1.044 as=1.044 pd=7.78 ps=7.78
Vtail vdd tail_d 0
.ends biased_channel

* Integrate with gear because trapezoidal ringing on the probe sources alone
* exceeds the 2 % band.
.options method=gear

* supplies
Vfast vdd_fast 0 pwl(0 0 1u {vdd})
Vslow vdd_slow 0 pwl(0 0 100u {vdd})
Vlive vdd_live 0 {vdd}

Xfast vdd_fast vbn_fast vbp_fast biased_channel
Xslow vdd_slow vbn_slow vbp_slow biased_channel
Xlive vdd_live vbn_live vbp_live biased_channel
.nodeset v(vbn_live)=0.75 v(vbp_live)=0.6

.control
* take the live reference
op
let value = i(v.xlive.vref_branch)
set live_0 = "$&value"
let value = i(v.xlive.vtail)
set live_1 = "$&value"
let value = i(v.xlive.vamp)
set live_2 = "$&value"
let value = -i(v.xlive.vsink)
set live_3 = "$&value"
echo "live reference (A): branch $live_0, tail $live_1, amplifier $live_2, column $live_3"

* ramp both supplies
tran 10n 130u 0 20n
let passed = 0
let worst = 0
let live = vector(4)
let live[0] = $live_0
let live[1] = $live_1
let live[2] = $live_2
let live[3] = $live_3

* settle time of each current after its ramp
foreach copy fast slow
  let supply = v(vdd_{$copy})
  let reached = supply ge 0.9995*supply[length(supply) - 1]
  let ramp_end = vecmin(time + 1 - reached)
  let ramp_end_us = ramp_end*1e6
  echo "$copy ramp ends at $&ramp_end_us us"
  let index = 0
  while index < 4
    if index = 0
      let wave = i(v.x{$copy}.vref_branch)
    end
    if index = 1
      let wave = i(v.x{$copy}.vtail)
    end
    if index = 2
      let wave = i(v.x{$copy}.vamp)
    end
    if index = 3
      let wave = -i(v.x{$copy}.vsink)
    end
    let final = wave[length(wave) - 1]
    let final_ua = final*1e6
    let off_live = abs(final - live[index])/abs(live[index])
    if off_live < 0.05
      let passed = passed + 1
    else
      echo "start-up failed: $copy ramp, current $&index ends at $&final_ua uA, more than 5 % from live"
    end
    let outside = (time ge ramp_end) * (abs(wave - final) gt 0.02*abs(final))
    let last = vecmax(outside*time)
    let settle = last - ramp_end
    if settle < 0
      let settle = 0
    end
    if settle > worst
      let worst = settle
    end
    let settle_us = settle*1e6
    echo "$copy ramp, current $&index at $&final_ua uA, settled $&settle_us us after the ramp"
    let index = index + 1
  end
end

* report
let t_start = worst*1e6
if passed < 8
  let t_start = 1000
  echo "start-up failed: a bias current never reached its live value"
end
echo "t_start_us = $&t_start"
.endc
.end
