* Binary MIM trim banks
* Written by circuits/make_trim_bank.py; edit the script, not this file.

* C bank on the C pair's sources
.subckt trim_bank VSS SA SB TRIM3 TRIM2 TRIM1 TRIM0

* Bit 0, 1 unit
* Each unit owns its switched nodes, so an off unit leaves only two switch junctions (1.7 fF differential).
xca0_0 SA A0_0 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; 0.047 C0 differential with its SB twin, codes 2 to 13 over the RC corners
xcb0_0 SB B0_0 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa0_0 A0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; R_on about 150 ohm, w R_on C_unit = 1.2e-3
xsb0_0 B0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch

* Bit 1, 2 units
xca1_0 SA A1_0 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb1_0 SB B1_0 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa1_0 A1_0 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb1_0 B1_0 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca1_1 SA A1_1 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb1_1 SB B1_1 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa1_1 A1_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb1_1 B1_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch

* Bit 2, 4 units
xca2_0 SA A2_0 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb2_0 SB B2_0 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa2_0 A2_0 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb2_0 B2_0 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca2_1 SA A2_1 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb2_1 SB B2_1 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa2_1 A2_1 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb2_1 B2_1 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca2_2 SA A2_2 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb2_2 SB B2_2 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa2_2 A2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb2_2 B2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca2_3 SA A2_3 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb2_3 SB B2_3 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa2_3 A2_3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb2_3 B2_3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch

* Bit 3, 8 units
xca3_0 SA A3_0 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb3_0 SB B3_0 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa3_0 A3_0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_0 B3_0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_1 SA A3_1 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb3_1 SB B3_1 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa3_1 A3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_1 B3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_2 SA A3_2 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb3_2 SB B3_2 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa3_2 A3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_2 B3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_3 SA A3_3 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb3_3 SB B3_3 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa3_3 A3_3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_3 B3_3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_4 SA A3_4 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb3_4 SB B3_4 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa3_4 A3_4 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_4 B3_4 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_5 SA A3_5 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb3_5 SB B3_5 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa3_5 A3_5 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_5 B3_5 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_6 SA A3_6 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb3_6 SB B3_6 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa3_6 A3_6 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_6 B3_6 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_7 SA A3_7 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; same unit
xcb3_7 SB B3_7 sky130_fd_pr__cap_mim_m3_1 w=8.13 l=8.13 ; mirror of the SA unit
xsa3_7 A3_7 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_7 B3_7 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
.ends trim_bank

* Lag bank on the R pair's gates
.subckt lag_bank VSS GP GN TRIM3 TRIM2 TRIM1 TRIM0

* Bit 0, 1 unit
* Each unit owns its switched nodes and its switch is a fifth of the C bank's, so an off unit leaves 0.3 fF differential on the gates.
xlca0_0 GP LA0_0 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; 15.3 fF differential with its GN twin, a C bank step in the lag's proportion
xlcb0_0 GN LB0_0 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa0_0 LA0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; R_on about 750 ohm, w R_on C_unit = 1.3e-3, near the C bank's
xlsb0_0 LB0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch

* Bit 1, 2 units
xlca1_0 GP LA1_0 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb1_0 GN LB1_0 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa1_0 LA1_0 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb1_0 LB1_0 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca1_1 GP LA1_1 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb1_1 GN LB1_1 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa1_1 LA1_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb1_1 LB1_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch

* Bit 2, 4 units
xlca2_0 GP LA2_0 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb2_0 GN LB2_0 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa2_0 LA2_0 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb2_0 LB2_0 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca2_1 GP LA2_1 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb2_1 GN LB2_1 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa2_1 LA2_1 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb2_1 LB2_1 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca2_2 GP LA2_2 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb2_2 GN LB2_2 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa2_2 LA2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb2_2 LB2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca2_3 GP LA2_3 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb2_3 GN LB2_3 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa2_3 LA2_3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb2_3 LB2_3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch

* Bit 3, 8 units
xlca3_0 GP LA3_0 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb3_0 GN LB3_0 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa3_0 LA3_0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb3_0 LB3_0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca3_1 GP LA3_1 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb3_1 GN LB3_1 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa3_1 LA3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb3_1 LB3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca3_2 GP LA3_2 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb3_2 GN LB3_2 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa3_2 LA3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb3_2 LB3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca3_3 GP LA3_3 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb3_3 GN LB3_3 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa3_3 LA3_3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb3_3 LB3_3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca3_4 GP LA3_4 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb3_4 GN LB3_4 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa3_4 LA3_4 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb3_4 LB3_4 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca3_5 GP LA3_5 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb3_5 GN LB3_5 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa3_5 LA3_5 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb3_5 LB3_5 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca3_6 GP LA3_6 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb3_6 GN LB3_6 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa3_6 LA3_6 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb3_6 LB3_6 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
xlca3_7 GP LA3_7 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; same unit
xlcb3_7 GN LB3_7 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81 ; mirror of the GP unit
xlsa3_7 LA3_7 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; same switch
xlsb3_7 LB3_7 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.165 as=0.31 pd=1.66 ps=3.24 ; mirror of the GP switch
.ends lag_bank
