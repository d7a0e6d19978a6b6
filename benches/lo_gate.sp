* LO switch gate peak from a static LO pin
.include circuits/cerqmix.sp
.include circuits/wires.sp

* LO timing, Q lagging I by a quarter period, 62.5 ps ramps for 50 ps from 10 to 90 %
.param lo_period={1/905e6}
.param lo_edge=62.5p
.param lo_width={lo_period/2 - lo_edge}
.param lo_lag={lo_period/4}

vdd vdd 0 {vdd}
xdut vdd 0 vdd rfp rfn loip loin loqp loqn ifp ifn t3 t2 t1 t0 cerqmix
xwires_top xdut.mip xdut.min xdut.mqp xdut.mqn xdut.xgi.glop xdut.xgi.glon xdut.xgq.glop xdut.xgq.glon cerqmix_wires
rifload ifp ifn 10k
cifload ifp ifn 2p

* terminate the RF port, no tone
rrfp rfp 0 50
rrfn rfn 0 50

* Hold trim code 7. The bank switches MIM units on the C pair's sources, two device
* capacitances away from the LO gates, so the code does not move the peak (codes 0, 7
* and 15 gave 1.8952 V within 0.1 mV at ss_hot_low and 1.98 V, extracted core, 37212bf).
vt3 t3 0 0
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}

* Drive the LO pins through 50 ohm. The operating point takes each pulse's first level, so
* every pin is static until its first edge.
vloip sloip 0 pulse(0 {vdd} 0 {lo_edge} {lo_edge} {lo_width} {lo_period})
vloin sloin 0 pulse({vdd} 0 0 {lo_edge} {lo_edge} {lo_width} {lo_period})
vloqp sloqp 0 pulse(0 {vdd} {lo_lag} {lo_edge} {lo_edge} {lo_width} {lo_period})
vloqn sloqn 0 pulse({vdd} 0 {lo_lag} {lo_edge} {lo_edge} {lo_width} {lo_period})
rloip sloip loip 50
rloin sloin loin 50
rloqp sloqp loqp 50
rloqn sloqn loqn 50

.control
save v(xdut.xgi.glop) v(xdut.xgi.glon) v(xdut.xgq.glop) v(xdut.xgq.glon) v(xdut.vblo)
let failed = 0

* Run three time constants of the gate bias, so the lift of the first edges has decayed.
tran 5p 50n 0 10p

* Seed each measure with -1 and treat a value not above 0 as failed, because a failed
* meas keeps its old value and one whose window lies outside the run reads 0.
let vblo_start = -1
let peak_i_p = -1
let peak_i_n = -1
let peak_q_p = -1
let peak_q_n = -1
let settled_i_p = -1
let settled_i_n = -1
let settled_q_p = -1
let settled_q_n = -1
meas tran vblo_start find v(xdut.vblo) at=0
meas tran peak_i_p max v(xdut.xgi.glop) from=0 to=50n
meas tran peak_i_n max v(xdut.xgi.glon) from=0 to=50n
meas tran peak_q_p max v(xdut.xgq.glop) from=0 to=50n
meas tran peak_q_n max v(xdut.xgq.glon) from=0 to=50n
meas tran settled_i_p max v(xdut.xgi.glop) from=45n to=50n
meas tran settled_i_n max v(xdut.xgi.glon) from=45n to=50n
meas tran settled_q_p max v(xdut.xgq.glop) from=45n to=50n
meas tran settled_q_n max v(xdut.xgq.glon) from=45n to=50n
if vblo_start <= 0
  echo "lo_gate: VBLO at t = 0 was not measured"
  let failed = 1
end
if peak_i_p <= 0 | peak_i_n <= 0 | peak_q_p <= 0 | peak_q_n <= 0
  echo "lo_gate: a gate peak was not measured"
  let failed = 1
end
if settled_i_p <= 0 | settled_i_n <= 0 | settled_q_p <= 0 | settled_q_n <= 0
  echo "lo_gate: a gate peak of the last 5 ns was not measured"
  let failed = 1
end
if failed > 0
  echo "lo_gate: a measure failed, no figures printed"
  quit 1
end

* take the highest of the four gate nets, from t = 0 and over the last 5 ns
let lo_gate_max_v = max(max(peak_i_p, peak_i_n), max(peak_q_p, peak_q_n))
let lo_gate_settled_max_v = max(max(settled_i_p, settled_i_n), max(settled_q_p, settled_q_n))
let lo_gate_lift_v = lo_gate_max_v - vblo_start
echo "vblo_v = $&vblo_start"
echo "lo_gate_lift_v = $&lo_gate_lift_v"
echo "lo_gate_settled_max_v = $&lo_gate_settled_max_v"
echo "lo_gate_max_v = $&lo_gate_max_v"
.endc

.end
