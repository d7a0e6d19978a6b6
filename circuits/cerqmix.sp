* cerqmix image-reject downconverter
.subckt cerqmix VDD VSS EN RFP RFN LOIP LOIN LOQP LOQN IFP IFN TRIM3 TRIM2 TRIM1 TRIM0

* mixers, I on the R path and Q on the C path
xgi VDD VSS RFP RFN LOIP LOIN mip min vbt vbrf vblo gilbert
xgq VDD VSS RFP RFN LOQP LOQN mqp mqn vbt vbrf vblo gilbert

* transconductor pair, trim and load
xcore VDD VSS mip min mqp mqn IFP IFN vbn vbc vctrl TRIM3 TRIM2 TRIM1 TRIM0 ifcore

* output common mode
xcmfb VDD VSS EN IFP IFN vcmref vctrl vbn cmfb

* reference
xbias VDD VSS EN vbn vbc vbt vbrf vblo vcmref bias
.ends cerqmix
