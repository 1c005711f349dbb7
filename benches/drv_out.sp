* drv_out termination bench

.options num_threads=1

* supplies from the corner
Vcc supply_vcc 0 {vcc}
Vdd supply_vdd 0 {vdd}

* every HBT off, bases and emitters at ground
Vbase base_off 0 0
Vdump_b dump_off 0 0
Xdut base_off base_off base_off base_off base_off base_off base_off base_off base_off
+ base_off base_off base_off base_off base_off base_off base_off base_off base_off
+ dump_off dump_off dump_off dump_off hold
+ term0 term1 term2 term3 padp padn supply_vcc supply_vdd 0 drv_out

* trim code pins
Vterm0 term0 0 0
Vterm1 term1 0 0
Vterm2 term2 0 0
Vterm3 term3 0 0

* test current out of each pad
Itestp padp 0 0
Itestn padn 0 0

.control
set num_threads=1
let weights = vector(4)
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let rterm_p = vector(16)
let rterm_n = vector(16)
let vdd_now = @vdd[dc]
let code = 0
while code lt 16
  foreach b 0 1 2 3
    let pin = vdd_now * (floor(code / weights[$b]) - 2*floor(code / (2*weights[$b])))
    alter vterm{$b} = $&pin
  end
  dc itestp 0 1m 1m itestn 0 1m 1m
  let drop_p = v(padp)[0] - v(padp)[3]
  let drop_n = v(padn)[0] - v(padn)[3]
  let rterm_p[code] = drop_p / 1m
  let rterm_n[code] = drop_n / 1m
  destroy dc1
  let code = code + 1
end

* both pads, the worse side at each end
let rterm_code0_ohm = max(rterm_p[0], rterm_n[0])
let rterm_code15_ohm = min(rterm_p[15], rterm_n[15])
let term_monotonic = 1
let code = 1
while code lt 16
  if rterm_p[code] le rterm_p[code - 1]
    let term_monotonic = 0
  end
  if rterm_n[code] le rterm_n[code - 1]
    let term_monotonic = 0
  end
  let code = code + 1
end
print rterm_p rterm_n
print rterm_code0_ohm rterm_code15_ohm term_monotonic
.endc
.end
