* Bias start-up on supply ramps of 1 us and 100 us

* ramp the supply from zero
.param tramp=1u
vsup vdd 0 pwl(0 0 {tramp} {vdd})

xbias vdd 0 vbn vbc vbt vbrf vblo vcmref bias

* load VBN and VBC like four cascoded IF sinks
xsb1 s1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=300 l=1 nf=16 ad=49.5 as=49.5 pd=305.2 ps=305.2
xsc1 vdd vbc s1 0 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=8 ad=24.75 as=24.75 pd=152.6 ps=152.6
xsb2 s2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=300 l=1 nf=16 ad=49.5 as=49.5 pd=305.2 ps=305.2
xsc2 vdd vbc s2 0 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=8 ad=24.75 as=24.75 pd=152.6 ps=152.6
xsb3 s3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=300 l=1 nf=16 ad=49.5 as=49.5 pd=305.2 ps=305.2
xsc3 vdd vbc s3 0 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=8 ad=24.75 as=24.75 pd=152.6 ps=152.6
xsb4 s4 vbn 0 0 sky130_fd_pr__nfet_01v8 w=300 l=1 nf=16 ad=49.5 as=49.5 pd=305.2 ps=305.2
xsc4 vdd vbc s4 0 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=8 ad=24.75 as=24.75 pd=152.6 ps=152.6

* load VBN with the CMFB tail
xcmt vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load VBT with two Gilbert tails
xgt1 vdd vbt 0 0 sky130_fd_pr__nfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58
xgt2 vdd vbt 0 0 sky130_fd_pr__nfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58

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
