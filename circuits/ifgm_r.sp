* R-degenerated IF transconductor
.subckt ifgm_r VSS INP INN OUTP OUTN VBN VBC SA SB TRIM3 TRIM2 TRIM1 TRIM0

* Input lag network
* The series poly and the gate MIM delay this path by the C path's phase deficit, mostly the atan(1/x) of
* finite gm at x near 12, with the source node capacitance and sink r_out. The mixers' output resistance,
* about 1 kohm a side, is in series with the poly and counts in the lag.
xrlp INP GP VSS sky130_fd_pr__res_high_po w=1.41 l=4.47 ; 1.31 kohm, tracks R, short for noise
xrln INN GN VSS sky130_fd_pr__res_high_po w=1.41 l=4.47 ; 1.31 kohm, tracks R, short for noise
* The lag MIM is a fixed part and a binary bank on the C bank's trim bits, in the trimmed C's
* proportions, so that the lag follows the trimmed RC product and not the untrimmed one.
xclp1 GP GN sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 ; 29 fF unit, six in the C path's fixed-to-step proportion
xclp2 GP GN sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 ; unit 2
xclp3 GP GN sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 ; unit 3
xcln1 GN GP sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 ; anti-parallel half
xcln2 GN GP sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 ; unit 2
xcln3 GN GP sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 ; unit 3
xlag VSS GP GN TRIM3 TRIM2 TRIM1 TRIM0 lag_bank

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
