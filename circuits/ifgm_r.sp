* R-degenerated IF transconductor
.subckt ifgm_r VSS INP INN OUTP OUTN VBN VBC SA SB

* Input lag network
* The series poly and the gate MIM delay this path by the fixed part of the C path's phase deficit, mostly the
* atan(1/x) of finite gm at x near 11, with the source node capacitance and sink r_out.
xrlp INP GP VSS sky130_fd_pr__res_high_po w=1.41 l=11.82 ; 3.0 kohm, tracks R
xrln INN GN VSS sky130_fd_pr__res_high_po w=1.41 l=11.82 ; 3.0 kohm, tracks R
xclp GP GN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 100 fF half of 200 fF, tracks C
xcln GN GP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; anti-parallel half

* Input pair
* Use nfet_01v8_lvt, wide, because at ss, 1.62 V, 85 C the gates sit near 1.24 V and the sources must stay near 0.55 V to keep the cascoded sinks saturated.
xm1 OUTN GP SA VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=18.6 as=9.9 pd=123.7 ps=62.0 ; 0.1 mA, gm 2.2 mS, x = gm R/2 = 12, small x keeps the sinks' current low
xm2 OUTP GN SB VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=18.6 as=9.9 pd=123.7 ps=62.0 ; matches xm1

* Degeneration resistor
xr1 SA RM VSS sky130_fd_pr__res_high_po w=1.41 l=23.1 ; 5.6 kohm half of R = 11.2 kohm, twice the first design's, with the mixers' gain doubled
xr2 SB RM VSS sky130_fd_pr__res_high_po w=1.41 l=23.1 ; mirrored half

* Cascoded sinks
xsa VSS SA VBN VBC ifsink ; one sink a source, no DC in the degeneration
xsb VSS SB VBN VBC ifsink
.ends ifgm_r
