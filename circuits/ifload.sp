* IF pfet load
.subckt ifload VDD OUTP OUTN VCTRL
xm1 OUTP VCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=4 ad=16.5 as=17.1 pd=101.3 ps=105.5 ; 0.19 mA from two IF sinks at 0.28 V overdrive, for low gm, 25 um fingers as drawn
xm2 OUTN VCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=4 ad=16.5 as=17.1 pd=101.3 ps=105.5 ; matches xm1
.ends ifload
