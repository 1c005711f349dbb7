* Calibration bandgap and ladder
.param vhigh={vdd}

* supplies
* Nominal through the code steps, then off, then up again with vdd first and with vcc first.
Vvcc vcc 0 pwl(0 {vcc} 0.4u {vcc} 0.6u 0 1.5u 0 3.5u {vcc} 6u {vcc} 6.2u 0 7u 0 9u {vcc})
Vvdd vdd 0 pwl(0 {vdd} 0.4u {vdd} 0.6u 0 1u 0 1.2u {vdd} 6u {vdd} 6.2u 0 12u 0 12.2u {vdd})

* blocks
Xref vref vcc 0 cal_vref
Xladder vref c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 tap vdd 0 cal_ladder
Ctap tap 0 10f $ comparator input pair, est.
* A second bandgap with no ladder shows the ladder's load on vref. It has its own supply, so the
* supply currents printed are the blocks' alone.
Vfree_supply free_supply 0 {vcc}
Xfree vref_free free_supply 0 cal_vref

* codes
* The swept index sets the code in the DC sweep; the steps below set it in the transient, where
* the index is 0. Steps: 0 to 2047, to 1023, across the boundary to 1024, and back to 0.
Vcoarse coarse 0 0
Vfine fine 0 31
Vstep_c0 step_c0 0 pwl(0 0 5n 0 5.05n {vhigh} 165n {vhigh} 165.05n 0)
Vstep_c1 step_c1 0 pwl(0 0 5n 0 5.05n {vhigh} 165n {vhigh} 165.05n 0)
Vstep_c2 step_c2 0 pwl(0 0 5n 0 5.05n {vhigh} 165n {vhigh} 165.05n 0)
Vstep_c3 step_c3 0 pwl(0 0 5n 0 5.05n {vhigh} 165n {vhigh} 165.05n 0)
Vstep_c4 step_c4 0 pwl(0 0 5n 0 5.05n {vhigh} 165n {vhigh} 165.05n 0)
Vstep_c5 step_c5 0 pwl(0 0 5n 0 5.05n {vhigh} 85n {vhigh} 85.05n 0 165n 0 165.05n {vhigh} 245n {vhigh} 245.05n 0)
Vstep_f step_f 0 pwl(0 0 5n 0 5.05n {vhigh} 165n {vhigh} 165.05n 0)
Bc0 c0 0 V = {vhigh}*(floor((v(coarse)+0.5)/1) - 2*floor((v(coarse)+0.5)/2)) + v(step_c0)
Bc1 c1 0 V = {vhigh}*(floor((v(coarse)+0.5)/2) - 2*floor((v(coarse)+0.5)/4)) + v(step_c1)
Bc2 c2 0 V = {vhigh}*(floor((v(coarse)+0.5)/4) - 2*floor((v(coarse)+0.5)/8)) + v(step_c2)
Bc3 c3 0 V = {vhigh}*(floor((v(coarse)+0.5)/8) - 2*floor((v(coarse)+0.5)/16)) + v(step_c3)
Bc4 c4 0 V = {vhigh}*(floor((v(coarse)+0.5)/16) - 2*floor((v(coarse)+0.5)/32)) + v(step_c4)
Bc5 c5 0 V = {vhigh}*(floor((v(coarse)+0.5)/32) - 2*floor((v(coarse)+0.5)/64)) + v(step_c5)
Bf0 f0 0 V = {vhigh}*(floor((v(fine)+0.5)/1) - 2*floor((v(fine)+0.5)/2)) + v(step_f)
Bf1 f1 0 V = {vhigh}*(floor((v(fine)+0.5)/2) - 2*floor((v(fine)+0.5)/4)) + v(step_f)
Bf2 f2 0 V = {vhigh}*(floor((v(fine)+0.5)/4) - 2*floor((v(fine)+0.5)/8)) + v(step_f)
Bf3 f3 0 V = {vhigh}*(floor((v(fine)+0.5)/8) - 2*floor((v(fine)+0.5)/16)) + v(step_f)
Bf4 f4 0 V = {vhigh}*(floor((v(fine)+0.5)/16) - 2*floor((v(fine)+0.5)/32)) + v(step_f)

* A leak path at every node lets the decoder's floating stack nodes converge in fewer iterations.
.option rshunt=1e12

.control
set num_threads=1
* The header's reltol of 1e-3 lets a settled tap wander by 0.3 mV, above the half step judged here.
option reltol=1e-5
save vref vref_free vdd vcc tap vvcc#branch vvdd#branch
save xref.wide_collector xref.wide_emitter xref.unit_collector xref.core_emitter xref.cascode_bias xref.follower_base
save @q.xref.xqwide.qnpn13g2[ic] @q.xref.xqunit.qnpn13g2[ic] @q.xref.xqbias.qnpn13g2[ic]
save @q.xref.xqcascode.qnpn13g2[ic] @q.xref.xqfollow.qnpn13g2[ic]
save xladder.fine0 xladder.fine1 xladder.fine2 xladder.fine3 xladder.fine4 xladder.fine5 xladder.fine6 xladder.fine7
save xladder.fine8 xladder.fine9 xladder.fine10 xladder.fine11 xladder.fine12 xladder.fine13 xladder.fine14 xladder.fine15
save xladder.fine16 xladder.fine17 xladder.fine18 xladder.fine19 xladder.fine20 xladder.fine21 xladder.fine22 xladder.fine23
save xladder.fine24 xladder.fine25 xladder.fine26 xladder.fine27 xladder.fine28 xladder.fine29 xladder.fine30

echo "calref bench: operating point at code 0"
op
let vcc_current_ua = -1e6*i(vvcc)
let vdd_current_ua = -1e6*i(vvdd)
let lv_peak_op = max(v(vref), v(vdd))
print vcc_current_ua vdd_current_ua

echo "calref bench: every segment at fine code 31"
dc vcoarse 0 63 1
let ladder = vector(2048)
let k = 0
while k < 64
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    let ladder[32*k + $m] = v(xladder.fine$m)[k]
  end
  let ladder[32*k + 31] = v(tap)[k]
  let k = k + 1
end
let vref_op = mean(v(vref))
let vref_v = vref_op
let vref_error_pct = 100*(vref_op/1.2 - 1)
let vref_code_mv = 1e3*(vecmax(v(vref)) - vecmin(v(vref)))
let vref_load_mv = 1e3*vecmax(abs(v(vref_free) - v(vref)))
print vref_v vref_error_pct vref_code_mv vref_load_mv

* fine step, DNL and INL over all 2048 codes
* A segment's fine codes are read at its string nodes, which the selected tap switch passes
* with no DC current; code 31 of each segment is read at the tap itself.
let bottom_v = ladder[0]
let top_v = ladder[2047]
let step_mv = 1e3*(top_v - bottom_v)/2047
let steps = ladder[1,2047] - ladder[0,2046]
let dnl = steps/(step_mv*1e-3) - 1
let dnl_max_lsb = vecmax(abs(dnl))
let boundary_dnl = vector(63)
let k = 0
while k < 63
  let boundary_dnl[k] = dnl[32*k + 31]
  let k = k + 1
end
let boundary_dnl_max_lsb = vecmax(abs(boundary_dnl))
let index = vector(2048)
let inl = (ladder - bottom_v - index*step_mv*1e-3)/(step_mv*1e-3)
let inl_max_lsb = vecmax(abs(inl))
print bottom_v top_v step_mv dnl_max_lsb boundary_dnl_max_lsb inl_max_lsb

echo "calref bench: code steps, then power-off and both supply orders"
let targets = vector(4)
let targets[0] = ladder[2047]
let targets[1] = ladder[1023]
let targets[2] = ladder[1024]
let targets[3] = ladder[0]
alter vfine dc = 0
tran 1n 330n
let settle_ns = 0
compose edges values 5n 85n 165n 245n
compose finals values 2047 1023 1024 0
let j = 0
while j < 4
  let edge = edges[j]
  let code = finals[j]
  let target = dc1.targets[j]
  let window = (time gt edge)*(time lt edge + 80e-9)
  let late = (abs(v(tap) - target) gt 1e-4)*window
  let last = vecmax(late*time)
  let settle = 1e9*max(last - edge, 0)
  echo "step $&j to code $&code settles in $&settle ns"
  let settle_ns = max(settle_ns, settle)
  let j = j + 1
end
print settle_ns
let lv_peak_steps = vecmax((v(vref) + v(vdd) + abs(v(vref) - v(vdd)))/2)

echo "calref bench: power-off, then vdd first and vcc first"
* The sequences are judged to millivolts, so the header's tolerance serves again. Gear integration
* because the trapezoidal rule stalled at slow as the bandgap left its start-up kick (vcc near 1.5 V).
option reltol=1e-3
option method=gear
tran 50n 14u
* start-up
let vref_op = dc1.vref_op
let vdd_first = vecmax((time gt 5.5e-6)*(time lt 6e-6)*v(vref))
let vcc_first = vecmax((time gt 11.5e-6)*(time lt 12e-6)*v(vref))
let both_up = vecmax((time gt 13.5e-6)*v(vref))
meas tran start_vdd_first when v(vref)=1.17 rise=1 from=1.5u
meas tran start_vcc_first when v(vref)=1.17 rise=1 from=7u
let startup_vdd_first_us = 1e6*(start_vdd_first - 1.5e-6)
let startup_vcc_first_us = 1e6*(start_vcc_first - 7e-6)
* With vdd at 0 every segment switch is on, so vref alone is judged against its window there.
let startup_ok = (abs(vdd_first - vref_op) lt 5e-4)*(abs(both_up - vref_op) lt 5e-4)*(vcc_first gt 1.176)*(vcc_first lt 1.224)
print vdd_first vcc_first both_up startup_vdd_first_us startup_vcc_first_us startup_ok

* device stress
* Every sg13_lv terminal lies between vss and the higher of vref and vdd, so that is the peak.
let upper = (v(vref) + v(vdd) + abs(v(vref) - v(vdd)))/2
let lv_peak_v = max(vecmax(upper), max(tran1.lv_peak_steps, op1.lv_peak_op))

* VCE of each HBT while it carries more than 1 uA, over the code steps and the supply sequences
let vce_max_v = 0
let on = @q.xref.xqwide.qnpn13g2[ic] gt 1e-6
let vce_max_v = max(vce_max_v, vecmax(on*(v(xref.wide_collector) - v(xref.wide_emitter))))
let on = @q.xref.xqunit.qnpn13g2[ic] gt 1e-6
let vce_max_v = max(vce_max_v, vecmax(on*(v(xref.unit_collector) - v(xref.core_emitter))))
let on = @q.xref.xqbias.qnpn13g2[ic] gt 1e-6
let vce_max_v = max(vce_max_v, vecmax(on*(v(xref.cascode_bias) - v(vref))))
let on = @q.xref.xqcascode.qnpn13g2[ic] gt 1e-6
let vce_max_v = max(vce_max_v, vecmax(on*(v(xref.follower_base) - v(xref.unit_collector))))
let on = @q.xref.xqfollow.qnpn13g2[ic] gt 1e-6
let vce_max_v = max(vce_max_v, vecmax(on*(v(vcc) - v(vref))))
print lv_peak_v vce_max_v
rusage all
.endc
.end
