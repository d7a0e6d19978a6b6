* Binary MIM trim bank
* Written by circuits/make_trim_bank.py; edit the script, not this file.
.subckt trim_bank VSS SA SB TRIM3 TRIM2 TRIM1 TRIM0

* Bit 0, 1 unit
* Each unit owns its switched nodes, so an off unit leaves only two switch junctions (1.7 fF differential).
xca0_0 SA A0_0 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; 0.058 C0 differential with its SB twin
xcb0_0 SB B0_0 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa0_0 A0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; R_on about 150 ohm, w R_on C_unit = 1.3e-3
xsb0_0 B0_0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch

* Bit 1, 2 units
xca1_0 SA A1_0 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb1_0 SB B1_0 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa1_0 A1_0 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb1_0 B1_0 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca1_1 SA A1_1 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb1_1 SB B1_1 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa1_1 A1_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb1_1 B1_1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch

* Bit 2, 4 units
xca2_0 SA A2_0 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb2_0 SB B2_0 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa2_0 A2_0 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb2_0 B2_0 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca2_1 SA A2_1 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb2_1 SB B2_1 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa2_1 A2_1 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb2_1 B2_1 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca2_2 SA A2_2 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb2_2 SB B2_2 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa2_2 A2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb2_2 B2_2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca2_3 SA A2_3 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb2_3 SB B2_3 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa2_3 A2_3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb2_3 B2_3 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch

* Bit 3, 8 units
xca3_0 SA A3_0 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb3_0 SB B3_0 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa3_0 A3_0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_0 B3_0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_1 SA A3_1 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb3_1 SB B3_1 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa3_1 A3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_1 B3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_2 SA A3_2 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb3_2 SB B3_2 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa3_2 A3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_2 B3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_3 SA A3_3 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb3_3 SB B3_3 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa3_3 A3_3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_3 B3_3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_4 SA A3_4 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb3_4 SB B3_4 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa3_4 A3_4 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_4 B3_4 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_5 SA A3_5 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb3_5 SB B3_5 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa3_5 A3_5 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_5 B3_5 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_6 SA A3_6 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb3_6 SB B3_6 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa3_6 A3_6 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_6 B3_6 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
xca3_7 SA A3_7 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; same unit
xcb3_7 SB B3_7 sky130_fd_pr__cap_mim_m3_1 w=9.03 l=9.03 ; mirror of the SA unit
xsa3_7 A3_7 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; same switch
xsb3_7 B3_7 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.55 pd=5.66 ps=11.24 ; mirror of the SA switch
.ends trim_bank
