* C-degenerated IF transconductor
.subckt ifgm_c VSS INP INN OUTP OUTN VBN VBC SA SB

* Input pair
* Use nfet_01v8_lvt, wide, because at ss, 1.62 V, 85 C the gates sit near 1.24 V and the sources must stay near 0.55 V to keep the cascoded sinks saturated.
xm1 OUTN INP SA VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=18.6 as=9.9 pd=123.7 ps=62.0 ; same as the R pair
xm2 OUTP INN SB VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=18.6 as=9.9 pd=123.7 ps=62.0 ; same as the R pair

* Degeneration capacitor
* Each half is three units, as drawn in the MIM array; two anti-parallel halves give SA and SB the same bottom-plate load.
xca1 SA SB sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 ; 0.11 pF unit, six with the busses' coupling put tt on code 6 about 1 % low, which leaves room for R's rise to 85 C
xca2 SA SB sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 ; unit 2
xca3 SA SB sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 ; unit 3
xcb1 SB SA sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 ; anti-parallel half
xcb2 SB SA sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 ; unit 2
xcb3 SB SA sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 ; unit 3

* Cascoded sinks
xsa VSS SA VBN VBC ifsink ; one sink a source, no DC in the degeneration
xsb VSS SB VBN VBC ifsink
.ends ifgm_c
