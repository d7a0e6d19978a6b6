* cmfb loop gain with the loop broken at the sense inputs, round the drawn CMFB and IF core
.include circuits/bias.sp
.include circuits/gilbert.sp
.include circuits/wires.sp

vdd vdd 0 {vdd}
xbias vdd 0 vdd vbn vbc vbt vbrf vblo vcmref bias

* mixers at rest load the transconductor inputs
xgi vdd 0 rfp rfn lo lo mip min vbt vbrf vblo gilbert
xgq vdd 0 rfp rfn lo lo mqp mqn vbt vbrf vblo gilbert
rrfp rfp 0 50
rrfn rfn 0 50
rlo lo 0 50

* transconductors at mid code, load and IF load
xcore vdd 0 mip min mqp mqn ifp ifn vbn vbc vctrl 0 vdd vdd vdd ifcore
rifload ifp ifn 10k
cifload ifp ifn 2p
xwires_top mip min mqp mqn xgi.glop xgi.glon xgq.glop xgq.glon cerqmix_wires

* Break the loop at the sense inputs, closed for DC through the inductors.
* The sense resistors' differential load stays on the outputs as a replica.
xcmfb vdd 0 vdd sensep sensen vcmref vctrl vbn cmfb
lbreakp ifp sensep 1g
lbreakn ifn sensen 1g
cinjp sensep inj 1
cinjn sensen inj 1
vinj inj 0 dc 0 ac 1
xrepp ifp repm 0 sky130_fd_pr__res_high_po w=0.69 l=220.4
xrepn ifn repm 0 sky130_fd_pr__res_high_po w=0.69 l=220.4

.control
save v(ifp) v(ifn) v(inj) v(vcmref)
op
let cm_out = (v(ifp) + v(ifn)) / 2
let cm_error = 1e3 * (cm_out - v(vcmref))
echo "output_cm_v = $&cm_out"
echo "cm_error_mv = $&cm_error"

* loop gain, returned common mode over injected
ac dec 50 100 10g
let loop = -(v(ifp) + v(ifn)) / 2 / v(inj)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let ugf = -1
let phase_at_ugf = -1000
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
let dc_gain_db = loop_db[0]
echo "loop_dc_db = $&dc_gain_db"
if ugf > 0
  let margin = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  echo "loop_ugf_mhz = $&ugf_mhz"
  echo "phase_margin_deg = $&margin"
else
  echo "cmfb: loop gain never crosses 0 dB, no phase margin"
end
.endc
.end
