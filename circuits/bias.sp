* Constant-gm bias
.subckt bias VDD VSS EN VBN VBC VBT VBRF VBLO VCMREF

* enable
xeni ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static input, minimum size
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static input, minimum size

* beta-multiplier core
* Build the core from the IF pair's device at its current density, so that gm R/2 of the pair follows the core.
* The nfet_01v8_lvt at L 0.15 has a low r_o, so cascodes hold xmn1 and xmn2 at one VDS, and the long lvt pfets
* keep the mirror ratio at both supplies.
xmp1 vn vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=8 ad=46.4 as=58 pd=162.3 ps=202.9 ; 50 uA, long for r_o, lvt for room at 1.62 V
xmp2 vp vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=8 ad=46.4 as=58 pd=162.3 ps=202.9 ; matches xmp1
xmc1 vn vc vnd VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16 ; cascode, long to keep its own DIBL off vnd
xmc2 vp vc vpd VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16 ; matches xmc1, so vpd follows vnd
xmn1 vnd vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16 ; IF pair density, 1.67 uA/um at 50 uA
xmn2a vpd vn rs VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16 ; K = 4 units
xmn2b vpd vn rs VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16 ; unit 2
xmn2c vpd vn rs VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16 ; unit 3
xmn2d vpd vn rs VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=21.16 ps=21.16 ; unit 4

* cascode gate
xpcb vc vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=2 ad=9.28 as=18.56 pd=32.58 ps=65.16 ; 10 uA
xcb vc vc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.28 ps=1.28 ; puts vnd near 0.23 V at tt, 0.16 to 0.31 V over the corners

* Build the gm-setting resistor from five units of R's half, at R's width, so that it scales with the IF degeneration R.
xrb1 rs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23.1 ; 5.60 kohm unit, 1.12 kohm for five, R / 10 for x near 12
xrb2 rs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23.1 ; unit 2
xrb3 rs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23.1 ; unit 3
xrb4 rs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23.1 ; unit 4
xrb5 rs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23.1 ; unit 5

* hold the core at zero current while EN is low
xoffp vp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns off every pfet mirror
xoffn vn ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns off xmn1 and xmn2

* start-up
xsu1 kick ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, 0.5 uA, off with EN low
xsuoff kick ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds xsu3 off with EN low
xsu2 kick vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls kick low once vn is up, xmn1's device for its low VGS
xsu3 vp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drags vp down from the zero state

* IF sink and Gilbert tail references
xpn VBN vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=8 ad=46.4 as=58 pd=162.3 ps=202.9 ; 50 uA
xdn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; sink bottom devices are 2x
xpt VBT vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=8 ad=46.4 as=58 pd=162.3 ps=202.9 ; 50 uA
xdt VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; tails are 28x

* RF gate bias
* The RF replica runs at the RF pair's current density, which follows the reference, so VBRF tracks the pair's VGS at every corner.
xpf VBRF vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=4 ad=23.2 as=34.8 pd=81.16 ps=121.7 ; 25 uA
xdr VBRF VBRF vt VSS sky130_fd_pr__nfet_01v8 w=1.27 l=0.15 ad=0.368 as=0.368 pd=3.12 ps=3.12 ; RF pair density, 19.5 uA/um
xrl2 vt VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.04 ; 10.65 kohm, 0.26 V, the tail's VDS

* LO gate bias
* The switch replica sits on the RF pair drain voltage that VBLO must give, so VBLO follows the switches' VGS and no more.
xpg VBLO vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=4 ad=23.2 as=34.8 pd=81.16 ps=121.7 ; 25 uA
xdo VBLO VBLO vo VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; switch density with the quad balanced, 10 uA/um
xrlo vo VSS VSS sky130_fd_pr__res_high_po w=1.41 l=76.78 ; 17.96 kohm, 0.45 V, tail VDS and 0.2 V for the RF pair

* cascode gate from a replica of the IF pair source
* The pair source sits at the mixer output level less the pair's VGS. Splitting the replica's source voltage puts
* the sink's inner node a little below half of it, so each sink device keeps its share of the headroom.
xmr mr VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; 46 uA, a seventh of one mixer load's current
xrr1 VDD m1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; mixer load unit
xrr2 m1 m2 VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; mixer load unit
xrr3 m2 m3 VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; mixer load unit
xrr4 m3 m4 VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; mixer load unit
xrr5 m4 m5 VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; mixer load unit
xrr6 m5 m6 VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; mixer load unit
xrr7 m6 mr VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; mixer load unit
xrd VDD dr VSS sky130_fd_pr__res_high_po w=1.41 l=55.68 ; 13.1 kohm, 0.55 V like the IF output level
xpr dr mr sr VSS sky130_fd_pr__nfet_01v8_lvt w=17.7 l=0.15 ad=5.133 as=5.133 pd=35.98 ps=35.98 ; IF pair density at 42 uA
xbr sr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 uA, most of the replica's current
xrs1 sr cs VSS sky130_fd_pr__res_high_po w=1.41 l=79.12 ; 18.5 kohm, divider top
xrs2 cs csw VSS sky130_fd_pr__res_high_po w=1.41 l=48.73 ; 11.5 kohm, divider bottom, with xdc's current puts cs near 0.45 of sr
xcsw csw EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; opens the replica with EN low, 6 mV at tt
xpc VBC vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=32.58 ps=32.58 ; 5 uA
xdc VBC VBC cs VSS sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.386 as=0.386 pd=3.24 ps=3.24 ; sink cascode density, 3.8 uA/um

* output common-mode reference
xrm VDD VCMREF VSS sky130_fd_pr__res_high_po w=1.41 l=240 ; 55.5 kohm, 0.48 V at 8.6 uA, leaves the IF pairs 0.25 V more at ff_hot
xnm VCMREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=4 ad=1.247 as=1.247 pd=4.88 ps=4.88 ; VBN diode / 5.8, off VBN because a short lvt mirror would follow its VDS

* bias lines to VSS with EN low
* Pull the diode-connected lines down, because with no current they would only creep down
* through their own diodes and leave the tails and sinks in weak inversion.
xoffbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; IF sinks and CMFB tails
xoffbt VBT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; Gilbert tails, bleeds and replica
xoffbc VBC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sink cascodes

* decoupling
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
xcbt VBT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, keeps 2xLO off the tail gates
xcbc VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, holds the cascode gates still at the IF
xcrf VBRF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
xclo VBLO VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF

.ends bias
