* trim_bank differential capacitance per code
xbank 0 sa sb t3 t2 t1 t0 trim_bank

* Bias SA and SB near their working level, driven differentially
vsa sa 0 dc 0.5 ac 0.5
vsb sb 0 dc 0.5 ac 0.5 180

* Trim pins and the level they switch to
vhigh high 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.control
set num_threads=1
op
let level = v(high)
set level = "$&level"

* Step through the codes, TRIM0 the LSB
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let set3 = (floor($code / 8) % 2) * $level
  let set2 = (floor($code / 4) % 2) * $level
  let set1 = (floor($code / 2) % 2) * $level
  let set0 = ($code % 2) * $level
  alter vt3 dc = set3
  alter vt2 dc = set2
  alter vt1 dc = set1
  alter vt0 dc = set0
  ac lin 1 10meg 10meg

  * Take the differential capacitance from the susceptance seen by SA
  let cdiff = -imag(i(vsa)) / (2 * pi * frequency) * 1e15
  echo "cdiff_code$code = $&cdiff"
end
.endc
.end
