* Comparator kickback on the ladder tap
.include circuits/tx_cal.spice

.param tedge=83.3p

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref vcc iref 100u
Xbias iref vbn vbh vbq vcas vcg vmid vcc vdd 0 bias
.nodeset v(iref)=0.83 v(vbh)=0.83 v(vbn)=0.62 v(vbq)=0.95 v(vcas)=1.9 v(vmid)=0.6

* pads through 50 ohm, set near the tap in the control section
Vpadp padp_source 0 {vcc}
Vpadn padn_source 0 {vcc}
Rpadp padp_source padp 50
Rpadn padn_source padn 50
Cpadp padp 0 190f $ ESD and pad
Cpadn padn 0 190f

* static controls, sinks off, side p
Vlow low 0 0
Vhigh high 0 {vdd}

* coarse 32 (c5 only) and the fine code, set or stepped by the loop
Vc4 c4 0 pwl(0 0 1 0)
Vc5 c5 0 pwl(0 {vdd} 1 {vdd})
Vf0 f0 0 pwl(0 0 1 0)
Vf1 f1 0 pwl(0 0 1 0)
Vf2 f2 0 pwl(0 0 1 0)
Vf3 f3 0 pwl(0 0 1 0)
Vf4 f4 0 pwl(0 0 1 0)

* comparator clock, timed in the control section
Vclk clk_source 0 pulse(0 {vdd} 1n {tedge} {tedge} {16n-tedge} 32n)
Rclk clk_source clk 50

* calibration path as the lane holds it
Xcal low low low low low low low c4 c5 f0 f1 f2 f3 f4 low clk cmp_out padp padn vbh vcg vcas vcc vdd 0 tx_cal
Ccmp_out cmp_out 0 20f $ synchroniser input and wire, est.

* A leak path at every node lets the decoder's floating stack nodes converge in fewer iterations.
.option rshunt=1e12

.control
set num_threads=1
* The header's reltol of 1e-3 lets the tap wander by 0.3 mV, above the half step judged here.
option reltol=1e-5
* Newton alone never reaches the operating points here, so they go straight to gmin stepping, in steps
* of 100. Each of the 16 then takes half the time, at the same solution to 0.1 uV.
option noopiter gminfactor=100

* The logic's comparison, cmp_clk high for two cycles of clk_word and a decision every 24. The first
* decision starts from DC, and from the second on the ladder side at the edge repeats to within 1 uV,
* so three decisions stand for the logic's 16.
setplot const
let high_time = 16n
let period = 192n
let decisions = 3
let first_edge = 1n
let stop = first_edge + decisions * period
let high_flat = high_time - 83.3p
set stop = "$&stop"
* The logic raises cmp_clk ladder_settle_cycles + 2 cycles after it changes the code, here at
* LADDER_DEFAULT (rtl/tx_regs.sv).
let ladder_settle = 22
let step_delay = (ladder_settle + 2) * 8n
let step_time = 2n
let step_end = step_time + 83.3p
let step_edge = step_time + step_delay
let step_stop = step_edge + 1n
set step_stop = "$&step_stop"
let code_step_error_mv = 0
let worst_step_code = 0
let worst_step_from = 0
let step_mv_now = 0
let ref_error_mv = 0
let input_error_mv = 0
let worst_code = 0
let worst_decision = 0
let code_ref_mv = 0
let code_input_mv = 0
let index = 0
let sense_ratio = 0
let ref_dc = 0
let sense_dc = 0
let ref_bottom = 0
let ref_top = 0
let pad_now = 0
let vdd_up = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
save xcal.reference xcal.sense clk vdd padp

* divider ratio, and the pads near mid-segment (fine code 16 and a half)
echo calkick: operating point
op
let const.vdd_up = v(vdd)
let const.sense_ratio = v(xcal.sense) / v(padp)
let const.pad_now = (v(xcal.reference) + 3.3m) / const.sense_ratio
destroy
setplot const
alter Vpadp dc = $&pad_now
alter Vpadn dc = $&pad_now
alter @vclk[pulse] = [ 0 $&vdd_up $&first_edge 83.3p 83.3p $&high_flat $&period ]

* decisions at fine codes across coarse segment 32, each from its operating point
foreach code 0 8 16 24 31
  setplot const
  let remainder = $code
  foreach bit 0 1 2 3 4
    setplot const
    let level$bit = vdd_up * (remainder % 2)
    let remainder = floor(remainder / 2)
  end
  alter @vc4[pwl] = [ 0 0 1 0 ]
  alter @vc5[pwl] = [ 0 $&vdd_up 1 $&vdd_up ]
  alter @vf0[pwl] = [ 0 $&level0 1 $&level0 ]
  alter @vf1[pwl] = [ 0 $&level1 1 $&level1 ]
  alter @vf2[pwl] = [ 0 $&level2 1 $&level2 ]
  alter @vf3[pwl] = [ 0 $&level3 1 $&level3 ]
  alter @vf4[pwl] = [ 0 $&level4 1 $&level4 ]

  * A 2 ns step ceiling read within 0.1 uV of a 250 ps ceiling (slow, fine code 16), where 4 ns read
  * 0.7 uV low.
  tran 50p $stop 0 2n
  let const.ref_dc = v(xcal.reference)[0]
  let const.sense_dc = v(xcal.sense)[0]
  if $code = 0
    let const.ref_bottom = const.ref_dc
  end
  if $code = 31
    let const.ref_top = const.ref_dc
  end
  let const.code_ref_mv = 0
  let const.code_input_mv = 0
  let const.index = 0
  while const.index < const.decisions
    * The clock's corner is a breakpoint, so a time point sits on the edge. The window ends there
    * because a point a fraction of a picosecond later already carries the clock's feedthrough.
    let edge = const.first_edge + const.index * const.period
    let at_edge = (time gt edge - 1p) * (time le edge + 0.01p)
    let ref_at = vecmax(v(xcal.reference) * at_edge)
    let sense_at = vecmax(v(xcal.sense) * at_edge)
    let ref_mv = (ref_at - const.ref_dc) * 1e3
    let input_mv = ((ref_at - sense_at) - (const.ref_dc - const.sense_dc)) * 1e3
    let const.code_ref_mv = max(const.code_ref_mv, abs(ref_mv))
    let const.code_input_mv = max(const.code_input_mv, abs(input_mv))
    if abs(ref_mv) >= const.ref_error_mv
      let const.ref_error_mv = abs(ref_mv)
      let const.worst_code = $code
      let const.worst_decision = const.index + 1
    end
    let const.input_error_mv = max(const.input_error_mv, abs(input_mv))
    let const.index = const.index + 1
  end
  destroy
  setplot const
  echo calkick: fine code $code, reference $&code_ref_mv mV and comparator input $&code_input_mv mV from DC
  let ref_dc$code = ref_dc
end

* first decision after a code change, at the same codes
setplot const
alter @vclk[pulse] = [ 0 $&vdd_up $&step_edge 83.3p 83.3p $&high_flat $&period ]
foreach code 0 8 16 24 31
  setplot const
  let ref_dc = ref_dc$code
  let remainder = $code
  foreach bit 0 1 2 3 4
    setplot const
    let level$bit = vdd_up * (remainder % 2)
    let remainder = floor(remainder / 2)
  end

  * Step onto the code under test from coarse 16 and from coarse 48 at fine code 0. Either step is at
  * least the search's largest, 512 codes after its first decision.
  alter @vf0[pwl] = [ 0 0 $&step_time 0 $&step_end $&level0 1 $&level0 ]
  alter @vf1[pwl] = [ 0 0 $&step_time 0 $&step_end $&level1 1 $&level1 ]
  alter @vf2[pwl] = [ 0 0 $&step_time 0 $&step_end $&level2 1 $&level2 ]
  alter @vf3[pwl] = [ 0 0 $&step_time 0 $&step_end $&level3 1 $&level3 ]
  alter @vf4[pwl] = [ 0 0 $&step_time 0 $&step_end $&level4 1 $&level4 ]
  alter @vc4[pwl] = [ 0 $&vdd_up $&step_time $&vdd_up $&step_end 0 1 0 ]
  foreach from 16 48
    setplot const
    if $from = 16
      alter @vc5[pwl] = [ 0 0 $&step_time 0 $&step_end $&vdd_up 1 $&vdd_up ]
    else
      alter @vc5[pwl] = [ 0 $&vdd_up 1 $&vdd_up ]
    end
    tran 50p $step_stop 0 1n

    * A point just past the edge already carries the clock's feedthrough (0.04 mV at tt), so the
    * window ends at the edge.
    let at_edge = (time gt const.step_edge - 1p) * (time le const.step_edge + 0.01p)
    let ref_at = vecmax(v(xcal.reference) * at_edge)
    let const.step_mv_now = (ref_at - const.ref_dc) * 1e3
    if abs(const.step_mv_now) >= const.code_step_error_mv
      let const.code_step_error_mv = abs(const.step_mv_now)
      let const.worst_step_code = $code
      let const.worst_step_from = $from
    end
    destroy
    setplot const
    echo calkick: fine code $code from coarse $from, reference $&step_mv_now mV from DC at the first decision
  end
end

setplot const
let step_mv = (ref_top - ref_bottom) / 31 * 1e3
let ref_error_lsb = ref_error_mv / step_mv
let input_error_lsb = input_error_mv / step_mv
print sense_ratio step_mv worst_code worst_decision
print ref_error_mv input_error_mv ref_error_lsb input_error_lsb
print ladder_settle worst_step_code worst_step_from code_step_error_mv
.endc
.end
