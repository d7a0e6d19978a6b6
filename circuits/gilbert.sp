* Gilbert cell
.subckt gilbert VDD VSS RFP RFN LOP LON OUTP OUTN VBT VBRF VBLO

* loads
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=2 l=5.95 ; 1.17 kohm, 0.39 V drop at 0.335 mA
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=2 l=5.95 ; 1.17 kohm, 0.39 V drop at 0.335 mA
xclp OUTP VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, pole near 300 MHz with 150 fF load
xcln OUTN VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, pole near 300 MHz with 150 fF load

* switching quad
xs1 OUTP glop dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; steered fully by 0.4 V a side
xs2 OUTN glon dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; steered fully by 0.4 V a side
xs3 OUTN glop dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; steered fully by 0.4 V a side
xs4 OUTP glon dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; steered fully by 0.4 V a side

* rf pair
xrfp dp grfp tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; gm 3.5 mS at 0.335 mA
xrfn dn grfn tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; gm 3.5 mS at 0.335 mA

* tail
xtail tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 ; 14 fingers of the 5 um VBT diode

* rf coupling and bias
* VBRF near 1.2 V at tt holds the tail near 0.3 V, out of triode.
xccrfp grfp RFP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, 3 % loss into the gate
xccrfn grfn RFN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, 3 % loss into the gate
xrbrfp VBRF grfp VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; 160 kohm, corner 1 MHz keeps held .ac flat at 10 MHz
xrbrfn VBRF grfn VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; 160 kohm, corner 1 MHz keeps held .ac flat at 10 MHz

* lo divider and bias
* The LO gates reach VBLO + 0.4 V, above VDD at 1.62 V. Gate to bulk stays below 1.98 V.
xcslop glop LOP sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF series, rail-to-rail pin to 0.8 Vpp
xcslon glon LON sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF series, rail-to-rail pin to 0.8 Vpp
xchlop glop VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; 0.35 pF shunt, with 20 fF of switch gates
xchlon glon VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; 0.35 pF shunt, with 20 fF of switch gates
xrblop VBLO glop VSS sky130_fd_pr__res_high_po w=0.5 l=30 ; 21 kohm, settles in 14 ns
xrblon VBLO glon VSS sky130_fd_pr__res_high_po w=0.5 l=30 ; 21 kohm, settles in 14 ns

.ends gilbert
