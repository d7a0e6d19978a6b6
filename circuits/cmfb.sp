* IF common-mode feedback
.subckt cmfb VDD VSS EN OUTP OUTN VCMREF VCTRL VBN

* enable
xeni ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static input, minimum size
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static input, minimum size

* common-mode sense
xrsp OUTP cm VSS sky130_fd_pr__res_high_po w=0.69 l=220.4 ; 104 kohm a side, narrow to keep its capacitance off the outputs
xrsn OUTN cm VSS sky130_fd_pr__res_high_po w=0.69 l=220.4 ; matches xrsp

* input pair
xmt tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VBN diode / 6.25, 8 uA
xma da cm tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 uA, weak inversion
xmb db VCMREF tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xma

* Use low-threshold pfets here because a pfet_01v8 diode would sit below the pair sources at 1.62 V.
xpa da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; 1 um fingers like the outputs
xpb db db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; matches xpa
xpao VCTRL da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the loop gm, long for a quarter of the current because the load gate is 12 x smaller
xpbo dn db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xpao

* output sink
xnd dn dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
xno VCTRL dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:1, pulls VCTRL down

* start-up boost
* While the outputs sit near VSS (loads off, sinks in triode) xbs pulls VCTRL down at xbt's current.
* The inverter turns it off once the common mode passes about 0.5 V, far below its 1.05 V or more in operation.
xbin dead cm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the threshold near VTN
xbip dead cm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, well under 1 uA at the operating common mode
xbs VCTRL dead boost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost switch
xbt boost VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 uA like the tail, about 1 V/us on VCTRL

* preset with EN low
* Hold VCTRL at VDD and the outputs at VSS, the state that the loop leaves at power-up, so that
* the clamp brings up both starts alike.
xpre VCTRL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; load gates off
xofp OUTP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a few fF on the output
xofn OUTN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches xofp

* compensation
xcc VCTRL VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF, to VDD so that the load VSG ignores supply ripple

.ends cmfb
