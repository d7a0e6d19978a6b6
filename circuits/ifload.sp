* IF pfet load
.subckt ifload VDD OUTP OUTN VCTRL
xm1 OUTP VCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=1200 l=2 nf=48 ad=198 as=205.2 pd=1215.8 ps=1266.4 ; 1.16 mA from two IF sinks at about 0.55 V drop, 25 um fingers as drawn
xm2 OUTN VCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=1200 l=2 nf=48 ad=198 as=205.2 pd=1215.8 ps=1266.4 ; matches xm1
.ends ifload
