* dg_pixel dual-gain storage node

.subckt dg_pixel sn hdr col rst hdr_on vdd vss

* reset driver, rst active high into the pfet gate
XMRN rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate drivers, true and complement
XMHN1 hdrb hdr_on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP1 hdrb hdr_on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN2 hdrt hdrb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP2 hdrt hdrb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset to the rail, a pfet so SN and HDR reach vdd with no threshold loss
XMRST sn rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HDR gate, smallest devices to keep their junctions off C_SN
XMTN sn hdrt hdr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP sn hdrb hdr vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source follower, lvt for swing down to SN at 0.8 V; L 0.5 for 1/f noise
XMSF vdd sn col vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* C_SN in MIM, so the gain ratio follows the MIM corner
XCSN sn vss sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25 MF=1

* C_HDR0 base, with code 16 of the trim on top of it
XCHDR hdr vss sky130_fd_pr__cap_mim_m3_1 W=4.38 L=4.38 MF=1

.ends dg_pixel
