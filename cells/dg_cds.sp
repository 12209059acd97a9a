* dg_cds subtractor amplifier

* folded-cascode amplifier
.subckt dg_cds_ota inn inp out vbn vbp vcn vcp vdd vss

* tail
* 5 uA at gm/ID 10, about 0.2 V of saturation for the 0.5 V tail node at ss
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 2.5 uA each at gm/ID 18, 16 um2 each for a 1 mV share of the offset
XM1 fold_n inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 fold_p inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding sources
* 7.5 uA each at gm/ID 10, 28 um2 each for matching, 0.2 V of saturation at the top of the swing
XM3 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM4 fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* pfet cascodes
* 5 uA each at gm/ID 15, L=1 for four times the intrinsic gain of L=0.5, folding pole near 100 MHz
XM5 out vcp fold_n vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6 mirror vcp fold_p vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nfet cascodes
* 5 uA each at gm/ID 20, under 0.1 V of saturation at the bottom of the swing
XM7 out vcn sink_n vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 mirror vcn sink_p vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* low-voltage cascode mirror
* 5 uA each at gm/ID 14, 9 um2 each for matching, 0.2 V across each at ss
XM9 sink_n mirror vss vss sky130_fd_pr__nfet_01v8 W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10 sink_p mirror vss vss sky130_fd_pr__nfet_01v8 W=6 L=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends dg_cds_ota

* autozero switch with its driver
.subckt dg_cds_switch a b on vdd vss

* buffer the control
XMN1 onb on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 onb on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 onp onb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 onp onb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* transmission gate
* At 1.2 V the pfet carries the current, so it is the wider half. Both stay small to
* keep the charge released onto x below 0.5 fC.
XMN a onp b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP a onb b vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends dg_cds_switch

.subckt dg_cds x out vref az vbn vbp vcn vcp vdd vss
Xota x vref out vbn vbp vcn vcp vdd vss dg_cds_ota
Xaz out x az vdd vss dg_cds_switch
.ends dg_cds
