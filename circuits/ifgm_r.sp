* R-degenerated IF transconductor
.subckt ifgm_r VSS INP INN OUTP OUTN VBN VBC SA SB

* Input lag network
* The series poly and the gate MIM delay this path by the fixed part of the C path's phase deficit (source node capacitance, sink r_out, finite x).
xrlp INP GP VSS sky130_fd_pr__res_high_po w=1.41 l=5.31 ; 1.50 kohm, tracks R
xrln INN GN VSS sky130_fd_pr__res_high_po w=1.41 l=5.31 ; 1.50 kohm, tracks R
xclp GP GN sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77 ; 71 fF half of 142 fF, tracks C
xcln GN GP sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77 ; anti-parallel half

* Input pair
* Use nfet_01v8_lvt, wide, because at ss, 1.62 V, 85 C the gates sit near 1.24 V and the sources must stay near 0.55 V to keep the cascoded sinks saturated.
xm1 OUTN GP SA VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=74.4 as=39.6 pd=494.8 ps=248.0 ; 0.58 mA, gm 12.5 mS, x = gm R/2 = 35
xm2 OUTP GN SB VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=24 ad=74.4 as=39.6 pd=494.8 ps=248.0 ; matches xm1

* Degeneration resistor
xr1 SA RM VSS sky130_fd_pr__res_high_po w=1.41 l=10.95 ; 2.80 kohm half of R = 5.6 kohm
xr2 SB RM VSS sky130_fd_pr__res_high_po w=1.41 l=10.95 ; mirrored half

* Cascoded sinks
xsa VSS SA VBN VBC ifsink ; one sink a source, no DC in the degeneration
xsb VSS SB VBN VBC ifsink
.ends ifgm_r
