* Constant-gm bias
.subckt bias VDD VSS VBN VBC VBT VBRF VBLO VCMREF

* beta-multiplier core
xmp1 vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16 ; 50 uA at 1.25 uA/um, low overdrive for 1.62 V
xmp2 vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16 ; matches xmp1
xmn1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; gm/I near 14 like the IF pair
xmn2a vp vn rs VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; K = 4 units
xmn2b vp vn rs VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; unit 2
xmn2c vp vn rs VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; unit 3
xmn2d vp vn rs VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; unit 4

* Build the gm-setting resistor from four 5.6 kohm units so that it scales with the IF degeneration R.
xrb1 rs VSS VSS sky130_fd_pr__res_high_po w=1 l=16 ; 5.6 kohm unit, 1.39 kohm for four
xrb2 rs VSS VSS sky130_fd_pr__res_high_po w=1 l=16 ; unit 2
xrb3 rs VSS VSS sky130_fd_pr__res_high_po w=1 l=16 ; unit 3
xrb4 rs VSS VSS sky130_fd_pr__res_high_po w=1 l=16 ; unit 4

* start-up
xsu1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, 0.5 uA
xsu2 kick vn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls kick low once vn is up
xsu3 vp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drags vp down from the zero state

* IF sink and Gilbert tail references
xpn VBN vp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16 ; 50 uA
xdn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10 uA/um, sinks are 15x
xpt VBT vp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16 ; 50 uA
xdt VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; tails are 14x

* cascode reference node
xpl vd vp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 25 uA
xdd vd vd VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; nfet replica, 11 uA

* Gilbert gate ladder
* The RF replica runs at the RF pair's current density, which follows the reference, so VBRF tracks the pair's VGS at every corner.
xpg VBLO vp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 25 uA
xrl1 VBLO VBRF VSS sky130_fd_pr__res_high_po w=1 l=30 ; 0.25 V, LO gates above the RF gates
xdr VBRF VBRF vt VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; RF pair density, 21 uA/um
xrl2 vt VSS VSS sky130_fd_pr__res_high_po w=1 l=39 ; 0.32 V, the tail's VDS

* cascode gate
* Tap the source of the replica from vd as well as from its own current, so that the sink VDS stays near 0.3 V over temperature.
xpc VBC vp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xdc VBC VBC cs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink cascode density, 10 uA/um
xrc1 vd cs VSS sky130_fd_pr__res_high_po w=1 l=100 ; divider top, 33 kohm
xrc2 cs VSS VSS sky130_fd_pr__res_high_po w=1 l=35 ; divider bottom, 12 kohm

* output common-mode reference
xrm VDD VCMREF VSS sky130_fd_pr__res_high_po w=1 l=195 ; 64 kohm, 0.55 V at 8.6 uA
xnm VCMREF vn VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 ad=0.64 as=0.64 pd=4.98 ps=4.98 ; xmn1 / 5

* decoupling
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
xcbt VBT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, keeps 2xLO off the tail gates
xcbc VBC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
xcrf VBRF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
xclo VBLO VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF

.ends bias
