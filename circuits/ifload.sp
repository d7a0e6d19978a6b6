* IF pfet load
.subckt ifload VDD OUTP OUTN VCTRL
xm1 OUTP VCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=1200 l=2 nf=60 ad=174 as=179.8 pd=1217.4 ps=1257.98 ; 1.5 mA at 0.55 V drop, r_o 24 kohm
xm2 OUTN VCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=1200 l=2 nf=60 ad=174 as=179.8 pd=1217.4 ps=1257.98 ; matches xm1
.ends ifload
