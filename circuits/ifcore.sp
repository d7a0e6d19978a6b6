* IF transconductor core
.subckt ifcore VDD VSS INRP INRN INCP INCN OUTP OUTN VBN VBC VCTRL TRIM3 TRIM2 TRIM1 TRIM0
xgmr VSS INRP INRN OUTP OUTN VBN VBC SAR SBR TRIM3 TRIM2 TRIM1 TRIM0 ifgm_r

* Cross the C path's outputs to set the sideband
xgmc VSS INCP INCN OUTN OUTP VBN VBC SAC SBC ifgm_c
xtrim VSS SAC SBC TRIM3 TRIM2 TRIM1 TRIM0 trim_bank

xload VDD OUTP OUTN VCTRL ifload
.ends ifcore
