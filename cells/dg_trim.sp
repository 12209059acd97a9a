* dg_trim trim switches

* Each bit has a switch and an idle holder on both of its plates, so the joined plate is
* grounded and the idle one is held at vdd while rst is asserted. The idle plate then floats
* and can follow hdr down without reaching vss.
.subckt dg_trim plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 t0 t1 t2 t3 t4 rst vdd vss

* Bit 0, 1 % of 114 fF
* Ground the joined plate, hold the idle one at vdd
XMS0 plate0 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.5 to cut leakage at 85 C
XMST0 twin0 tb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate switch
XMH0 plate0 hold0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.15 would leak nA at ff
XMHT0 twin0 holdt0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate holder
* Invert t0 and gate the holders with rst
XMIN0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMIP0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAN0 hold0 rst stack0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBN0 stack0 tb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAP0 hold0 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBP0 hold0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCN0 holdt0 rst stackt0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDN0 stackt0 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCP0 holdt0 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDP0 holdt0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size

* Bit 1, 2 % of 114 fF
* Ground the joined plate, hold the idle one at vdd
XMS1 plate1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.5 to cut leakage at 85 C
XMST1 twin1 tb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate switch
XMH1 plate1 hold1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.15 would leak nA at ff
XMHT1 twin1 holdt1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate holder
* Invert t1 and gate the holders with rst
XMIN1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMIP1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAN1 hold1 rst stack1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBN1 stack1 tb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAP1 hold1 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBP1 hold1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCN1 holdt1 rst stackt1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDN1 stackt1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCP1 holdt1 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDP1 holdt1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size

* Bit 2, 4 % of 114 fF
* Ground the joined plate, hold the idle one at vdd
XMS2 plate2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.5 to cut leakage at 85 C
XMST2 twin2 tb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate switch
XMH2 plate2 hold2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.15 would leak nA at ff
XMHT2 twin2 holdt2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate holder
* Invert t2 and gate the holders with rst
XMIN2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMIP2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAN2 hold2 rst stack2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBN2 stack2 tb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAP2 hold2 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBP2 hold2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCN2 holdt2 rst stackt2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDN2 stackt2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCP2 holdt2 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDP2 holdt2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size

* Bit 3, 8 % of 114 fF
* Ground the joined plate, hold the idle one at vdd
XMS3 plate3 t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.5 to cut leakage at 85 C
XMST3 twin3 tb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate switch
XMH3 plate3 hold3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.15 would leak nA at ff
XMHT3 twin3 holdt3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate holder
* Invert t3 and gate the holders with rst
XMIN3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMIP3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAN3 hold3 rst stack3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBN3 stack3 tb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAP3 hold3 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBP3 hold3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCN3 holdt3 rst stackt3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDN3 stackt3 t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCP3 holdt3 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDP3 holdt3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size

* Bit 4, 16 % of 114 fF
* Ground the joined plate, hold the idle one at vdd
XMS4 plate4 t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.5 to cut leakage at 85 C
XMST4 twin4 tb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate switch
XMH4 plate4 hold4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small drain, L=0.15 would leak nA at ff
XMHT4 twin4 holdt4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the plate holder
* Invert t4 and gate the holders with rst
XMIN4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMIP4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAN4 hold4 rst stack4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBN4 stack4 tb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMAP4 hold4 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMBP4 hold4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCN4 holdt4 rst stackt4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDN4 stackt4 t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMCP4 holdt4 rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
XMDP4 holdt4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum size
.ends dg_trim
