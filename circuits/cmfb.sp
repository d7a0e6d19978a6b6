* IF common-mode feedback
.subckt cmfb VDD VSS OUTP OUTN VCMREF VCTRL VBN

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

* compensation
xcc VCTRL VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF, to VDD so that the load VSG ignores supply ripple

.ends cmfb
