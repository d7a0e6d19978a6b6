* C-degenerated IF transconductor
.subckt ifgm_c VSS INP INN OUTP OUTN VBN VBC SA SB

* Input pair
* Use nfet_01v8_lvt, wide, because at ss, 1.62 V, 85 C the gates sit near 1.24 V and the sources must stay near 0.55 V to keep the cascoded sinks saturated.
xm1 OUTN INP SA VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=37.7 as=34.8 pd=267.54 ps=246.96 ; same as the R pair
xm2 OUTP INN SB VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=37.7 as=34.8 pd=267.54 ps=246.96 ; same as the R pair

* Degeneration capacitor
* Two anti-parallel halves give SA and SB the same bottom-plate load.
xca SA SB sky130_fd_pr__cap_mim_m3_1 w=20.89 l=20.89 ; 0.89 pF, with xcb 0.62 C0
xcb SB SA sky130_fd_pr__cap_mim_m3_1 w=20.89 l=20.89 ; anti-parallel half

* Cascoded sinks
xsa VSS SA VBN VBC ifsink ; one sink a source, no DC in the degeneration
xsb VSS SB VBN VBC ifsink
.ends ifgm_c
