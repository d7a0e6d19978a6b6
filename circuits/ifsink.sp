* Cascoded IF sink
.subckt ifsink VSS D VBN VBC
xc D VBC N VSS sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=4 ad=10.875 as=16.3125 pd=76.16 ps=114.24 ; cascode, drains inside to keep D small
xb N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=4 ad=10.875 as=16.3125 pd=76.16 ps=114.24 ; 15 x the VBN diode, 0.75 mA
.ends ifsink
