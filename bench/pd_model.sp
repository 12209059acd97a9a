* Pinned photodiode bench model

* The packet is tracked in units of 100 ke- per volt. collected follows the exposure as an
* exact function of time, and moved holds the charge that has left for sn. The transfer is a
* single current branch from sn to moved, so every electron that leaves the photodiode lands
* on sn and the charge is conserved exactly.
.subckt pd_model sn tx vss packet=20000 t_exp0=0.05u t_exp1=0.25u t_soft=2n
+ tau=50n vpin=0.6 vmargin=0.2 vedge=10m gback=30u ctx=0.3f vtx={vdd/2} vtxhigh={0.95*vdd} wtx=20m
+ drain=1 drain_area=0.1218 drain_perimeter=1.42 cwire=0.15f
.param qe=1.602176634e-19
.param cunit={qe*1e5}
.param vpacket={packet*1e-5}
.param tspan={t_exp1-t_exp0}
.param ksoft={t_soft/(t_exp1-t_exp0)}
.param gflow={cunit/tau*1e6}
.param vstop={vpin+vmargin}

* Use only precomputed parameters, in parentheses, inside B expressions. This ngspice pastes
* a brace expression there as text, so -{vpin+vmargin} would read as -0.6+0.2.
.func softplus(u) {max((u),0)+({ksoft})*ln(1+exp(-abs(u)/({ksoft})))}
.func headroom(x) {0.5*((x)+sqrt((x)*(x)+1e-10))}

* Collect at a fixed current between t_exp0 and t_exp1
Bcollected collected vss V = ({vpacket})*(softplus((time-({t_exp0}))/({tspan}))
+ - softplus((time-({t_exp0}))/({tspan})-1))

* Count the charge that has left
Cmoved moved vss {cunit}

* Anchor moved at the operating point only
Banchor moved vss I = v(moved,vss)*1n*exp(-time/100p)

* Transfer while tx is high and sn has headroom above the pinning voltage
Btransfer sn moved I = v(flow,vss)*1e-6

* Set the flow in uA. A small back-flow returns charge while tx is fully high and sn sits
* below the stop level, because a trapezoidal step can carry a fast transfer past the stop
* and nothing else would bring sn back.
Bflow flow vss V = (v(collected,vss)-v(moved,vss))*({gflow})
+ * 0.5*(1+tanh((v(tx,vss)-({vtx}))/({wtx})))
+ * headroom(v(sn,vss)-({vstop})) / (headroom(v(sn,vss)-({vstop})) + ({vedge}))
+ - ({gback*1e6})*headroom(({vstop})-v(sn,vss))
+ * 0.5*(1+tanh((v(tx,vss)-({vtxhigh}))/({wtx})))
+ * max(v(moved,vss),0)/(max(v(moved,vss),0)+1e-3)

* Couple tx to sn
Ctx tx sn {ctx}

* Load sn with the transfer gate's drain
* The junction is the kit's n+ to p-well diode at the size of a minimum drain (0.42 um by
* 0.29 um), and cwire is the wire from it to the pixel. Together they fill the 0.3 fF budget
* for the load beyond the drawn pixel at the HG reset level, so that C_SN and the trim codes
* include it. Both scale with ctx, because the drain belongs to the gate that ctx couples
* through: a later packet of a multi-frame deck, which sets ctx to nothing, adds no second
* drain. Set drain to 0 for a transfer into a known capacitor alone.
.param drain_share={drain*ctx/0.3f}
Xdrain vss sn sky130_fd_pr__diode_pw2nd_05v5 area={drain_area*drain_share}
+ perim={drain_perimeter*drain_share}
Cwire sn vss {cwire*drain_share}
.ends pd_model
