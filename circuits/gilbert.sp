* Gilbert cell
.subckt gilbert VDD VSS RFP RFN LOP LON OUTP OUTN VBT VBRF VBLO

* loads
* The bleed sources below carry about 40 % of the quad's DC, so the loads drop 0.375 V at tt, near the
* first design's 0.31 V, with twice the RF pair current, and the conversion gain doubles.
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; 0.99 kohm, 0.375 V drop at 0.38 mA at tt leaves the IF sinks room at ss_hot_low
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=7.46 ; 0.99 kohm, 0.375 V drop at 0.38 mA at tt leaves the IF sinks room at ss_hot_low
xclp OUTP VDD sky130_fd_pr__cap_mim_m3_1 w=21 l=21 ; 0.90 pF, pole near 150 MHz with 150 fF load keeps the LO-rate products off the C pair's gates
xcln OUTN VDD sky130_fd_pr__cap_mim_m3_1 w=21 l=21 ; 0.90 pF, pole near 150 MHz with 150 fF load keeps the LO-rate products off the C pair's gates

* switching quad
xs1 OUTP glop dp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; steered by about 0.19 V a side at 1.62 V, twice as wide for twice the current
xs2 OUTN glon dp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; steered by about 0.19 V a side at 1.62 V, twice as wide for twice the current
xs3 OUTN glop dn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; steered by about 0.19 V a side at 1.62 V, twice as wide for twice the current
xs4 OUTP glon dn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; steered by about 0.19 V a side at 1.62 V, twice as wide for twice the current

* rf pair
xrfp dp grfp tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 0.62 mA, the first design's density, which holds the input range at ss_cold
xrfn dn grfn tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 0.62 mA, the first design's density, which holds the input range at ss_cold

* tail
xtail tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7 ; 28 fingers of the 5 um VBT diode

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
xchlop glop VSS sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 ; 0.47 pF shunt, with about 110 fF of switch gates and wire
xchlon glon VSS sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 ; 0.47 pF shunt, with about 110 fF of switch gates and wire
xrblop VBLO glop VSS sky130_fd_pr__res_high_po w=0.69 l=42.9 ; 20.7 kohm, settles in 16 ns
xrblon VBLO glon VSS sky130_fd_pr__res_high_po w=0.69 l=42.9 ; 20.7 kohm, settles in 16 ns

* load bleed
* Feed the bleed at the outputs, not at the RF pair drains, because a bleed there starves the quad at ss_cold.
xnb pb VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; 44 uA from the tail's reference
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=97 l=1 nf=4 ad=14.07 as=21.1 pd=98.16 ps=147.24 ; low overdrive, so the bleeds keep 0.15 V of the outputs' swing at ss_cold
xbp OUTP pb VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=16 ad=87.0 as=97.88 pd=604.64 ps=680.22 ; 0.27 mA, 6.2 x xpb
xbn OUTN pb VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=16 ad=87.0 as=97.88 pd=604.64 ps=680.22 ; matches xbp

.ends gilbert
