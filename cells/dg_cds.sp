* dg_cds subtractor amplifier

* folded-cascode amplifier
.subckt dg_cds_ota inn inp out vbn vbp vcn vcp vdd vss

* tail
* 10.6 uA at gm/ID 9, four times the reference, so the pair's gm outweighs the folding
* sources and the mirror in the input-referred offset. The cascode bias below adds its
* 0.6 uA to the tail.
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=7.62 L=4 ad=2.21 as=2.21 pd=15.82 ps=15.82 $ 10.6 uA for the pair and 0.6 uA for the cascode bias

* input pair
* 5.3 uA each at gm/ID 22, 64 um2 each. A larger pair loads x enough to cost phase in
* the autozero loop.
XM1 drain_n inn tail vss sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 64 um2 for 0.6 mV of offset sigma, gm/ID 22
XM2 drain_p inp tail vss sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XM1

* input cascodes
* The folding nodes follow vdd, because the pfet cascode's gate does, and the pair's
* gate-drain overlap would carry a supply step from there onto x during a read. The cascodes
* hold the pair's drains at a fixed height above the tail instead.
XM11 fold_n vcas drain_n vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ its pole on the pair's drain lies far above the loop's band
XM12 fold_p vcas drain_p vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM11

* cascode gate, a diode above the tail
* A quarter of the reference into a narrow long nfet, whose gate-source voltage exceeds the
* cascodes' by about 0.25 V, the pair's drain-source voltage.
XMCB vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2.165 L=4 ad=0.628 as=0.628 pd=4.91 ps=4.91 $ a quarter of the reference pfet, 0.6 uA
XMCD vcas vcas tail vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion at 0.6 uA, so it sits above the cascodes' gate-source voltage

* folding sources
* 8.4 uA each at gm/ID 10, 524 um2 each. L 8 halves their offset against L 4 at the same
* current, and their drains stay 0.05 V above saturation at ss.
XM3 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 W=65.5 L=8 ad=18.995 as=18.995 pd=131.58 ps=131.58 $ L 8 and 524 um2 for matching, 8.4 uA at tt
XM4 fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=65.5 L=8 ad=18.995 as=18.995 pd=131.58 ps=131.58 $ matches XM3

* pfet cascodes
* 3.1 uA each at gm/ID 16, L=1 for about three times the intrinsic gain of L=0.5
XM5 out vcp fold_n vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L 1 for three times the intrinsic gain of L 0.5
XM6 mirror vcp fold_p vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM5

* nfet cascodes
* 3.1 uA each at gm/ID 21, 0.05 V of saturation at the bottom of the swing
XM7 out vcn sink_n vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 21, 0.05 V of saturation at the bottom of the swing
XM8 mirror vcn sink_p vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM7

* low-voltage cascode mirror
* 3.1 uA each, 72 um2 each. W/L 8 keeps the saturation voltage under 0.1 V, so out stays
* linear down to 0.28 V at ff. A larger mirror puts its pole too near the loop's band.
XM9 sink_n mirror vss vss sky130_fd_pr__nfet_01v8 W=24 L=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 72 um2, W/L 8 so out stays linear down to 0.28 V
XM10 sink_p mirror vss vss sky130_fd_pr__nfet_01v8 W=24 L=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches XM9

* compensation
* The pair's larger gm would raise the unity-gain frequency towards the mirror pole. About
* 2.3 pF on out brings it back to 4 to 6 MHz in the autozero phase.
XCc out vss sky130_fd_pr__cap_mim_m3_1 W=34 L=34 MF=1 $ 2.3 pF, phase margin above 65 deg at every corner with 1 pF on out

.ends dg_cds_ota

* autozero switch with its driver
.subckt dg_cds_switch a b on vdd vss

* buffer the control
XMN1 onb on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on az
XMP1 onb on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
XMN2 onp onb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XMP2 onp onb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* transmission gate
* Equal halves cancel most of the charge released onto x when az falls. W 2 rather than 0.84
* gives 3 deg more phase margin in the autozero loop, where x carries the pair's 0.3 pF.
XMN a onp b vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the pfet, so their charges cancel on x
XMP a onb b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the nfet, W 2 for the pole on x

.ends dg_cds_switch

.subckt dg_cds x out vref az vbn vbp vcn vcp vdd vss
Xota x vref out vbn vbp vcn vcp vdd vss dg_cds_ota
Xaz out x az vdd vss dg_cds_switch
.ends dg_cds
