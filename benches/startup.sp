* Bias start-up on supply ramps of 1 us and 100 us
.include circuits/ifsink.sp

* ramp the supply from zero
.param tramp=1u
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* EN tied to VDD
xbias vdd 0 vdd vbn vbc vbt vbrf vblo vcmref bias

* load VBN and VBC with the four IF sinks
xsk1 0 vdd vbn vbc ifsink
xsk2 0 vdd vbn vbc ifsink
xsk3 0 vdd vbn vbc ifsink
xsk4 0 vdd vbn vbc ifsink

* load VBN with the CMFB tail and start-up boost
xcmt vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmb vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load VBT with two Gilbert tails and their bleed references
xgt1 vdd vbt 0 0 sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xgt2 vdd vbt 0 0 sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
xgb1 vdd vbt 0 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.38 ps=9.38
xgb2 vdd vbt 0 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.38 ps=9.38

* load the gate bias outputs
rrf vbrf grf 20k
crf grf 0 0.5p
rlo vblo glo 10k
clo glo 0 1p
ccm vcmref 0 20f

* Measure the core resistor on its own copy, so that the current holds at every resistor corner.
vcal cal 0 0.1
xcal1 cal 0 0 sky130_fd_pr__res_high_po w=1.41 l=23.1
xcal2 cal 0 0 sky130_fd_pr__res_high_po w=1.41 l=23.1
xcal3 cal 0 0 sky130_fd_pr__res_high_po w=1.41 l=23.1
xcal4 cal 0 0 sky130_fd_pr__res_high_po w=1.41 l=23.1
xcal5 cal 0 0 sky130_fd_pr__res_high_po w=1.41 l=23.1

.options noinit

.control
set num_threads=1
save v(xbias.rs) i(vcal) v(vdd)
let failed = 0

* run the 1 us ramp
echo "startup: 1 us supply ramp"
tran 20n 21u
* Seed each measure with an impossible value, because a failed meas keeps its old value.
let vrs_fast = -1
let ical_fast = 1
meas tran vrs_fast avg v(xbias.rs) from=19u to=21u
meas tran ical_fast avg i(vcal) from=19u to=21u
if vrs_fast < 0
  echo "startup: fast-ramp measure of the core resistor voltage did not run"
  let failed = 1
end
if ical_fast >= 0
  echo "startup: fast-ramp measure of the replica current did not run"
  let failed = 1
end
let ibias_fast_ua = -1e7*vrs_fast*ical_fast
set ibias_fast = $&ibias_fast_ua
set failed_fast = $&failed

* run the 100 us ramp
echo "startup: 100 us supply ramp"
alterparam tramp=100u
reset
tran 200n 120u
let failed = $failed_fast
let vrs_slow = -1
let ical_slow = 1
meas tran vrs_slow avg v(xbias.rs) from=118u to=120u
meas tran ical_slow avg i(vcal) from=118u to=120u
if vrs_slow < 0
  echo "startup: slow-ramp measure of the core resistor voltage did not run"
  let failed = 1
end
if ical_slow >= 0
  echo "startup: slow-ramp measure of the replica current did not run"
  let failed = 1
end
let ibias_slow_ua = -1e7*vrs_slow*ical_slow

* report the smaller current
if failed > 0
  echo "startup: a measure failed, no figures printed"
  quit 1
end
let ibias_fast_ua = $ibias_fast
let ibias_ua = ibias_fast_ua
if ibias_slow_ua < ibias_fast_ua
  let ibias_ua = ibias_slow_ua
end
print ibias_fast_ua
print ibias_slow_ua
print ibias_ua
.endc

.end
