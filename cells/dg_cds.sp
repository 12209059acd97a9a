* dg_cds subtractor amplifier

* folded-cascode amplifier
.subckt dg_cds_ota inn inp out vbn vbp vcn vcp vdd vss

* tail
* 5 uA at gm/ID 9, twice the reference, saturated with the tail node at 0.49 V at ss
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=3.6 L=4 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 5 uA at gm/ID 9, saturated with the tail at 0.49 V at ss

* input pair
* 2.5 uA each at gm/ID 22, 32 um2 each for under 1 mV of offset sigma
XM1 fold_n inn tail vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 for under 1 mV of offset sigma, gm/ID 22
XM2 fold_p inp tail vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM1

* folding sources
* 5.8 uA each at gm/ID 10 and 80 um2 each. At 26 um2 they would set most of the
* offset, so they are three times larger and kept out of weak inversion.
XM3 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 80 um2 at L 4, out of weak inversion for matching
XM4 fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM3

* pfet cascodes
* 3.3 uA each at gm/ID 16, L=1 for about three times the intrinsic gain of L=0.5
XM5 out vcp fold_n vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L 1 for three times the intrinsic gain of L 0.5
XM6 mirror vcp fold_p vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM5

* nfet cascodes
* 3.3 uA each at gm/ID 21, 0.05 V of saturation at the bottom of the swing
XM7 out vcn sink_n vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 21, 0.05 V of saturation at the bottom of the swing
XM8 mirror vcn sink_p vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM7

* low-voltage cascode mirror
* 3.3 uA each, 32 um2 each for matching; W/L 8 for a saturation voltage under 0.1 V, so out
* stays linear down to 0.27 V at ff and 85 C
XM9 sink_n mirror vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2, W/L 8 so out stays linear down to 0.27 V
XM10 sink_p mirror vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM9

.ends dg_cds_ota

* autozero switch with its driver
.subckt dg_cds_switch a b on vdd vss

* buffer the control
XMN1 onb on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on az
XMP1 onb on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
XMN2 onp onb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XMP2 onp onb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* transmission gate
* Equal halves cancel most of the charge released onto x when az falls, and both stay
* small. The step at out is under 0.15 mV with 0.5 pF of feedback at every corner.
XMN a onp b vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the pfet, so their charges cancel on x
XMP a onb b vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the nfet, small for little charge on x

.ends dg_cds_switch

.subckt dg_cds x out vref az vbn vbp vcn vcp vdd vss
Xota x vref out vbn vbp vcn vcp vdd vss dg_cds_ota
Xaz out x az vdd vss dg_cds_switch
.ends dg_cds
