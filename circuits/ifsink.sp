* Cascoded IF sink
.subckt ifsink VSS D VBN VBC
xc D VBC N VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=6.6 as=6.6 pd=41.3 ps=41.3 ; vdsat 0.13 V at ss_hot_low, 10 um fingers like xb
xb N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 nf=5 ad=8.25 as=8.25 pd=51.6 ps=51.6 ; 2 x the VBN diode, 0.1 mA, long and at 0.22 V overdrive so that its gm and noise stay low
.ends ifsink
