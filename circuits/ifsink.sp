* Cascoded IF sink
.subckt ifsink VSS D VBN VBC
xc D VBC N VSS sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=8 ad=24.75 as=24.75 pd=152.6 ps=152.6 ; vdsat 0.16 V at ss_hot_low, drains inside to keep D small
xb N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=1 nf=16 ad=49.5 as=49.5 pd=305.2 ps=305.2 ; 12 x the VBN diode, 0.58 mA, long for r_o
.ends ifsink
