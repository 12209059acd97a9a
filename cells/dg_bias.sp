* dg_bias constant-gm reference
.subckt dg_bias vbn vbp vcn vcp vbcol vdd vss

* beta multiplier
* 2.5 uA a branch at tt. XMN2 is four times XMN1, and XR1 (39 kohm) sets the
* current so that gm of XMN1 tracks 1/XR1 over the corners. The pfets are L=4 like
* the folding sources that copy them.
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.66 L=4 ad=2.511 as=2.511 pd=17.9 ps=17.9 $ L 4 like the folding sources that copy it
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.66 L=4 ad=2.511 as=2.511 pd=17.9 ps=17.9 $ diode of the pfet mirror, equal to XMP1
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, gm sets the reference
XMN2 vbp vbn degen vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times XMN1 for the beta multiplier
XR1 degen vss vss sky130_fd_pr__res_high_po w=0.35 l=38 $ 39 kohm, gm of XMN1 tracks 1/R

* start-up
* XMS1 pulls the pfet gates to vss while vbn is low. It must not bridge vbp to vbn,
* because at ss and -20 C such a bridge holds both gates near 0.6 V with 0.1 uA
* flowing. Once the loop runs, XMS2 holds sense low and XMS1 is cut off. The long
* pull-up draws 0.2 to 0.4 uA, the only cost of the start-up in the live state.
XMS3 pull vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 20, 0.2 to 0.4 uA of pull-up
XMS4 sense vss pull vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 20, in series with XMS3
XMS2 sense vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the start-up off once vbn rises
XMS1 vbp sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, pulls vbp low only while the loop is dead

* column sink gate
* XMC is a copy of the column sink (nfet_01v8 W=100 L=8) and XMP3 feeds it twice the
* reference, 5 uA at tt.
XMP3 vbcol vbp vdd vdd sky130_fd_pr__pfet_01v8 W=17.32 L=4 ad=5.023 as=5.023 pd=35.22 ps=35.22 $ twice XMP1, 5 uA into the column copy
XMC vbcol vbcol vss vss sky130_fd_pr__nfet_01v8 W=100 L=8 ad=29 as=29 pd=200.58 ps=200.58 $ the column sink device itself, so the column carries 5 uA

* nfet cascode gate
* About 1.4 uA. XMNT copies the nfet cascode at its current density, and XR2 (120 kohm)
* adds the drain voltage of the mirror below it.
XMP4 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4.33 L=4 ad=1.256 as=1.256 pd=9.24 ps=9.24 $ half of XMP1, about 1.4 uA
XMNT vcn vcn vcn_s vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the nfet cascode at the same current density
XR2 vcn_s vss vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 120 kohm, the mirror's drain voltage below the cascode

* pfet cascode gate
* About 1.1 uA. XMPT copies the pfet cascode at its current density, and XR3 (220 kohm)
* adds the drain voltage of the folding source above it.
XR3 vdd vcp_s vss sky130_fd_pr__res_high_po w=0.35 l=220 $ 220 kohm, the folding source's drain voltage above the cascode
XMPT vcp vcp vcp_s vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the pfet cascode at the same current density
XMN3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the tail current, about 1.1 uA

.ends dg_bias
