* dg_pixel dual-gain storage node

.subckt dg_pixel sn hdr col rst hdr_on vdd vss

* reset driver, rst active high into the pfet gate
* The weak pull-up slows the release edge, so the reset pfet's channel charge drains to vdd
* and not into SN and HDR.
XMRN rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pulls rstb low to reset
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a slow release edge of a few ns

* gate drivers, true and complement
* The slow rise of hdrb lets the gate's hole charge share between SN and HDR while the gate
* still conducts, which keeps SN within about 70 mV of vdd at ff and 85 C when hdr is released.
XMHN1 hdrb hdr_on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast join
XMHP1 hdrb hdr_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a slow release edge
XMHN2 hdrt hdrb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1, a slow fall to match hdrb
XMHP2 hdrt hdrb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet width, fast join

* reset and HDR gate
XMRST sn rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet reaches vdd; L 0.5, 0.75 nA leak at L 0.15 at ff 85 C
XMTN sn hdrt hdr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest, its junction is on C_SN; L 0.5 for leakage
XMTP sn hdrb hdr vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vdd to HDR in reset; L 0.5 for leakage

* source follower with its body on col (a p-well on deep n-well), so the body effect neither
* lowers the gain nor lifts VGS, and col stays above the sink's saturation with SN at 0.8 V
XMSF vdd sn col col sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and W 2 for a low VGS at 5 uA, col at 0.2 V or more with SN at 0.8 V at ff; L 0.5 for 1/f noise

* kick-down of SN as the gate opens
* An nfet gate on SN with its channel on hdrt. When hdrt falls the channel forms and takes
* about 0.8 fC from SN, which outweighs the hole charge that the gate's pfet releases and
* keeps SN under vdd with tx high, where the pfet junctions and channels on SN would
* otherwise carry charge (and its shot noise) between the two HG samples.
XMK hdrt sn hdrt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.54 fF of gate, pulls SN down by about 0.12 V; its junctions sit on hdrt, not on SN

* storage and HDR capacitors
XCSN sn vss sky130_fd_pr__cap_mim_m3_1 W=1.0 L=1.0 MF=1 $ the smallest MIM, 2.6 fF of the 6.3 fF C_SN with the transfer gate's drain on SN; it makes the ratio follow the MIM corner
XCHDR hdr vss sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 MF=1 $ 32 fF; with the drawn hdr wiring and trim plates it keeps 500 ke- at code 0 with MIM low and puts the ratio at code 16 at tt

.ends dg_pixel
