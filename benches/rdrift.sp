* RC drift of the degeneration resistor after the 27 C trim
vhigh high 0 1
xhigh high 0 0 sky130_fd_pr__res_high_po w=1 l=7.45
vgen gen 0 1
xgen gen 0 sky130_fd_pr__res_generic_po w=1 l=58

.control
* R of each kind at 27 C, then at both ends of the temperature range
option temp=27
op
let r = -1 / i(vhigh)
set high_27 = "$&r"
let r = -1 / i(vgen)
set gen_27 = "$&r"
option temp=-40
op
let r = -1 / i(vhigh)
set high_cold = "$&r"
let r = -1 / i(vgen)
set gen_cold = "$&r"
option temp=85
op
let r = -1 / i(vhigh)
set high_hot = "$&r"
let r = -1 / i(vgen)
set gen_hot = "$&r"

* MIM has no temperature coefficient in the kit, so RC moves as R does
let high_cold_pct = 100 * ($high_cold / $high_27 - 1)
let high_hot_pct = 100 * ($high_hot / $high_27 - 1)
let gen_cold_pct = 100 * ($gen_cold / $gen_27 - 1)
let gen_hot_pct = 100 * ($gen_hot / $gen_27 - 1)
echo "r_high_po_ohm = $high_27"
echo "r_generic_po_ohm = $gen_27"
echo "rc_drift_high_po_cold_pct = $&high_cold_pct"
echo "rc_drift_high_po_hot_pct = $&high_hot_pct"
echo "rc_drift_generic_po_cold_pct = $&gen_cold_pct"
echo "rc_drift_generic_po_hot_pct = $&gen_hot_pct"
.endc
.end
