* Gilbert cell
.subckt gilbert VDD VSS RFP RFN LOP LON OUTP OUTN VBT VBRF VBLO

* loads
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; 0.99 kohm, 0.31 V drop at 0.31 mA leaves the IF sinks room at ss_hot_low
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; 0.99 kohm, 0.31 V drop at 0.31 mA leaves the IF sinks room at ss_hot_low
xclp OUTP VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.46 pF, pole near 260 MHz with 150 fF load
xcln OUTN VDD sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.46 pF, pole near 260 MHz with 150 fF load

* switching quad
xs1 OUTP glop dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; steered by about 0.19 V a side at 1.62 V
xs2 OUTN glon dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; steered by about 0.19 V a side at 1.62 V
xs3 OUTN glop dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; steered by about 0.19 V a side at 1.62 V
xs4 OUTP glon dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; steered by about 0.19 V a side at 1.62 V

* rf pair
xrfp dp grfp tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 0.31 mA, narrow enough for the input range at ss_cold, where the tail is 30 % lower
xrfn dn grfn tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 0.31 mA, narrow enough for the input range at ss_cold, where the tail is 30 % lower

* tail
xtail tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 ; 14 fingers of the 5 um VBT diode

* rf coupling and bias
* VBRF near 1.09 V at tt holds the tail near 0.25 V, out of triode.
xccrfp grfp RFP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, 4 % loss into the gate
xccrfn grfn RFN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, 4 % loss into the gate
xrbrfp VBRF grfp VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; 160 kohm, corner 1 MHz keeps held .ac flat at 10 MHz
xrbrfn VBRF grfn VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; 160 kohm, corner 1 MHz keeps held .ac flat at 10 MHz

* lo divider and bias
* The first edge after a static LO pin lifts its gate by the whole divided step, to VBLO + 0.23 VDD.
* The divider ratio and VBLO keep that peak under the switches' 1.95 V gate limit at 1.98 V.
xcslop glop LOP sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; 0.17 pF series, 0.23 of the pin swing reaches the gate
xcslon glon LON sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; 0.17 pF series, 0.23 of the pin swing reaches the gate
xchlop glop VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.52 pF shunt, with about 55 fF of switch gates and wire
xchlon glon VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.52 pF shunt, with about 55 fF of switch gates and wire
xrblop VBLO glop VSS sky130_fd_pr__res_high_po w=0.69 l=42.9 ; 20.7 kohm, settles in 16 ns
xrblon VBLO glon VSS sky130_fd_pr__res_high_po w=0.69 l=42.9 ; 20.7 kohm, settles in 16 ns

.ends gilbert
