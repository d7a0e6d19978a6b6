* Wire-load estimates for undrawn blocks
* Benches include this file and place each set on the hierarchical nets it
* names. It is kept out of the schematics that LVS reads.

* ifcore: transconductor source nodes, outputs, inputs and the load gate
.subckt ifcore_wires SAR SBR SAC SBC OUTP OUTN INRP INRN INCP INCN VCTRL
cwsar SAR 0 10f ; pair source to sink and R, local
cwsbr SBR 0 10f
cwsac SAC 0 50f ; MIM array busses and the trim switches, from the drawn core's extraction
cwsbc SBC 0 50f
cwsacsbc SAC SBC 117f ; the SAC and SBC busses side by side in each MIM array channel
cwoutp OUTP 0 40f ; both pairs and the load, common centroid
cwoutn OUTN 0 40f
cwinrp INRP 0 10f ; lag network to the R pair gates
cwinrn INRN 0 10f
cwincp INCP 0 10f
cwincn INCN 0 10f
cwctrl VCTRL 0 30f ; across the load array
.ends ifcore_wires

* top: mixer outputs to ifcore and the LO gate nets
.subckt cerqmix_wires MIP MIN MQP MQN GLOPI GLONI GLOPQ GLONQ
cwmip MIP 0 30f ; mixer to ifcore route
cwmin MIN 0 30f
cwmqp MQP 0 30f
cwmqn MQN 0 30f
cwgli GLOPI 0 10f ; divider to switch gates
cwgln GLONI 0 10f
cwgqp GLOPQ 0 10f
cwgqn GLONQ 0 10f
.ends cerqmix_wires
