* dg_sh sample-and-hold switches

* switch driver
.subckt dg_sh_drv in on onb vdd vss
XMN1 onb in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on the sequencer line
XMP1 onb in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
XMN2 on onb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one or three switch gates
XMP2 on onb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
.ends dg_sh_drv

* sampling gate
* The column sits near mid-rail, where both halves are weak at ss and -20 C, so this gate
* is much wider than the read gate, and the signal samples track through their transfer pulse.
.subckt dg_sh_sample a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, the column near 1 V leaves it a little overdrive at ss and -20 C; L 0.35 for leakage at 85 C
XMP a onb b vdd sky130_fd_pr__pfet_01v8 W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the nfet, about 0.1 us on 0.5 pF at ss and -20 C; lvt would leak into the stack at 85 C
.ends dg_sh_sample

* read gate
.subckt dg_sh_tg a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ L 0.35 cuts the leakage at 85 C; W 2.5 keeps the loop damped with out near 1 V at ss
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, so the gate conducts through mid-rail at ss, -20 C and 1.71 V, where a standard pfet with its body effect is off; L 0.5 keeps its leakage at pA at 85 C
.ends dg_sh_tg

* sample switches of one hold capacitor
.subckt dg_sh_cell col top bot vb s b vdd vss
Xds s son sonb vdd vss dg_sh_drv
Xdb b bon bonb vdd vss dg_sh_drv
Xts col top son sonb vdd vss dg_sh_sample
XMB bot bon vb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bottom plate at 0.35 V, an nfet alone passes it; L 0.35 for leakage
.ends dg_sh_cell

* sampling gate of a reset plate
* In a read the reset plate sits on the x side of the stack, where the well junction and the
* gate overlap of an off pfet carry a supply step onto it. An lvt pfet a tenth as wide as the
* signal plates' keeps them small and still tracks the column at its reset level, where a
* standard pfet is barely on at ss and -20 C. While it holds, its gate sits at vdd, about
* 0.6 V above the plate.
.subckt dg_sh_sample_reset a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as in the signal plates' gate
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so a tenth of the width tracks the reset level at ss and -20 C
.ends dg_sh_sample_reset

* sample switches of one reset plate
.subckt dg_sh_cell_reset col top bot vb s b vdd vss
Xds s son sonb vdd vss dg_sh_drv
Xdb b bon bonb vdd vss dg_sh_drv
Xts col top son sonb vdd vss dg_sh_sample_reset
XMB bot bon vb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in the signal plates' cell
.ends dg_sh_cell_reset

* x-side read gate
* A pfet alone in its own n-well on x, whose driver runs from x, so that neither its well nor
* its gate sits on vdd while x is read. x stays between X0 and its read peak, so the pfet
* conducts without the nfet half. Off, its gate sits at x, so a held reset plate that differs
* from x creeps toward it through the shut channel: a standard pfet keeps that within 0.7 mV over
* the 100 us hold at ff and 85 C.
.subckt dg_sh_xgate top x on vss
XMN onb on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5, it leaks from x while the other pair is read
XMP onb on x x sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the gate at x while the pair is off
XMS top onb x x sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ no body effect on its own well; L 0.5 for leakage at 85 C
.ends dg_sh_xgate

* one read pair, reset on the x side and signal on the out side
* The x-side gate has its own control, which closes while autozero still holds x, so the
* amplifier supplies that gate's channel charge and the reset top plate's parasitic charge.
* The m-side gate and its dummies run from the filtered vread, because node m floats during
* the read. The out-side gate sits on the amplifier's output and runs from vdd.
.subckt dg_sh_read x out rtop rbot stop sbot rx rd vdd vread vss
Xdr rd ron ronb vread vss dg_sh_drv
Xdo rd oon oonb vdd vss dg_sh_drv
Xtx rtop x rx vss dg_sh_xgate
Xtm rbot sbot ron ronb vread vss dg_sh_tg
Xto stop out oon oonb vdd vss dg_sh_tg

* m-side charge cancellation
* Node m floats, so the channel that the m-side gate draws from it as the read starts would
* stay on it as an offset of about -13 mV. Half-size dummies on each plate, switched the other
* way, give that charge back.
XMDNR rbot ronb rbot vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half the m-side nfet, on the reset plate
XMDNS sbot ronb sbot vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half the m-side nfet, on the signal plate
XMDPR rbot ron rbot vread sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the m-side pfet, on the reset plate
XMDPS sbot ron sbot vread sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the m-side pfet, on the signal plate
.ends dg_sh_read

.subckt dg_sh col x out vb s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls rx_h rd_h rx_l rd_l vdd vss
+ lr_top lr_bot hr_top hr_bot hs_top hs_bot ls_top ls_bot
Xlr col lr_top lr_bot vb s_lr b_lr vdd vss dg_sh_cell_reset
Xhr col hr_top hr_bot vb s_hr b_hr vdd vss dg_sh_cell_reset
Xhs col hs_top hs_bot vb s_hs b_hs vdd vss dg_sh_cell
Xls col ls_top ls_bot vb s_ls b_ls vdd vss dg_sh_cell

* read-gate supply
* The m-side gate conducts with its nfet gate on the driver's supply, and its pfets' wells sit
* on it, so a supply step during a read reaches node m through them. That driver, the gate and
* its dummies run from vdd through a low-pass of about 7 us, which passes about a seventh of
* a step within the 1 us to valid. The LG gain above the HG clip moves by about 0.005 % for
* each mV that the filtered level loses, so the capacitor is large enough that a read's gate
* charge takes only about 5 mV and the resistor small enough that the average draw takes about
* as much.
XRF vdd vread vss sky130_fd_pr__res_high_po w=0.35 l=322 $ about 330 kohm
XCF1 vss vread vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF of gate, inverted at vdd
XCF2 vss vread vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XCF1
XCF3 vss vread vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XCF1
XCF4 vss vread vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XCF1
XCF5 vss vread vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XCF1
XCF6 vss vread vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XCF1, 20 pF in all
Xrh x out hr_top hr_bot hs_top hs_bot rx_h rd_h vdd vread vss dg_sh_read
Xrl x out lr_top lr_bot ls_top ls_bot rx_l rd_l vdd vread vss dg_sh_read
.ends dg_sh
