* calibration front end

.param tedge=83.3p thigh=16n tclk=32n

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref vcc iref 100u
Xbias iref vbn vbh vbq vcas vcg vmid vcc vdd 0 bias
.nodeset v(iref)=0.83 v(vbh)=0.83 v(vbn)=0.62 v(vbq)=0.95 v(vcas)=1.9 v(vmid)=0.6

* pads, forced or through 50 ohm
Vpadp padp_source 0 {vcc}
Vpadn padn_source 0 {vcc}
Rpadp padp_source padp 50
Rpadn padn_source padn 50
Cpadp padp 0 190f $ ESD and pad
Cpadn padn 0 190f

* static controls through 50 ohm; isink1 steps at 100 ns in a transient
Vside side_source 0 0
Rside side_source side 50
Visink0 isink0_source 0 dc 0 pwl(0 0 1 0)
Risink0 isink0_source isink0 50
Visink1 isink1_source 0 dc 0 pwl(0 0 100n 0 {100n+tedge} {vdd})
Risink1 isink1_source isink1 50
Venable enable_source 0 {vdd}
Renable enable_source enable 50

* comparator clock, and the ladder tap it compares with
Vclk clk_source 0 pwl(0 0 1n 0)
Rclk clk_source clk 50
Vladder ladder_source 0 pwl(0 1 1 1)
Rladder ladder_source ladder 1k $ ladder tap, est.

* blocks
Xsense padp padn side ladder sense reference vdd 0 cal_sense
Xsink padp padn isink0 isink1 enable vbh vcg vcas vcc vdd 0 cal_sink
Xcmp sense reference clk cmp_out vdd 0 strongarm
Ccmp_out cmp_out 0 20f $ synchroniser input and wire, est.

* copy of the comparator's input pair at its integration bias, for .noise
* Drain currents pass zero-volt sources and are mirrored into noiseless 1 ohm resistors.
Vnoise_in noise_gate 0 dc 1 ac 1
Vnoise_cm noise_cm 0 1
Vnoise_tail noise_tail 0 0.4
XMnoise_p noise_dp noise_gate noise_tail 0 sg13_lv_nmos w=8u l=0.3u ng=4
XMnoise_n noise_dn noise_cm noise_tail 0 sg13_lv_nmos w=8u l=0.3u ng=4
Vnoise_dp vdd noise_dp 0
Vnoise_dn vdd noise_dn 0
Fnoise_p noise_out_p 0 Vnoise_dp 1
Fnoise_n noise_out_n 0 Vnoise_dn 1
Rnoise_p noise_out_p 0 1 noisy=0
Rnoise_n noise_out_n 0 1 noisy=0

.control
set num_threads=1

* Figures live in the constant plot: each is made there, and every alter that reads one with $&
* runs there. Times that a measure needs are passed as variables.
setplot const
let vcc_up = 0
let vdd_up = 0
let pad_test = 0
let sense_ratio_p = 0
let sense_ratio_n = 0
let ratio_mismatch_pct = 0
let loading_p = 0
let loading_n = 0
let loading_pct = 0
let sink1_p_ma = 0
let sink1_n_ma = 0
let sink2_p_ma = 0
let sink2_n_ma = 0
let sink_error_pct = 0
let sink_settle_ns = 0
let lv_peak_v = 0
let vce_max_v = 0
let offset_mv = 0
let decision_ns = 0
let integration_ns = 0
let noise_mv_rms = 0
let tail_bias = 0
let flip = 0
let sense_now = 0

op
let const.vcc_up = v(vcc)
let const.vdd_up = v(vdd)
setplot const
let pad_test = vcc_up - 0.1
let half_vdd = vdd_up / 2
set half_vdd = "$&half_vdd"
let latch_start = vdd_up - 0.3
set latch_start = "$&latch_start"

* divider ratio and loading of each side, pads forced
echo calfront: divider ratio and pad loading
alter Rpadp = 1m
alter Rpadn = 1m
alter Vpadp dc = $&pad_test
alter Vpadn dc = $&pad_test
op
let const.sense_ratio_p = v(sense) / v(padp)
let const.loading_p = 100 * 50 * (-i(Vpadp)) / v(padp)
let const.loading_n = 100 * 50 * (-i(Vpadn)) / v(padn)
setplot const
alter Vside dc = $&vdd_up
op
let const.sense_ratio_n = v(sense) / v(padn)
setplot const
let ratio_mismatch_pct = 100 * abs(sense_ratio_p / sense_ratio_n - 1)
let loading_pct = max(loading_p, loading_n)
alter Vside dc = 0

* sink current of each side at codes 1 and 2, against iref scaled up 10 and 20 times
echo calfront: sink currents
save all @q.xsink.xqp0.qnpn13g2[ic] @q.xsink.xqp1.qnpn13g2[ic] @q.xsink.xqp2.qnpn13g2[ic] @q.xsink.xqn0.qnpn13g2[ic] @q.xsink.xqn1.qnpn13g2[ic] @q.xsink.xqn2.qnpn13g2[ic]
foreach code 1 2
  setplot const
  if $code = 1
    alter Visink0 dc = $&vdd_up
    alter Visink1 dc = 0
  else
    alter Visink0 dc = 0
    alter Visink1 dc = $&vdd_up
  end
  op
  let sink_p = @q.xsink.xqp0.qnpn13g2[ic] + @q.xsink.xqp1.qnpn13g2[ic] + @q.xsink.xqp2.qnpn13g2[ic]
  let sink_n = @q.xsink.xqn0.qnpn13g2[ic] + @q.xsink.xqn1.qnpn13g2[ic] + @q.xsink.xqn2.qnpn13g2[ic]
  let error_p = 100 * (sink_p / ($code * 1m) - 1)
  let error_n = 100 * (sink_n / ($code * 1m) - 1)
  echo calfront: code $code sinks $&sink_p A at p and $&sink_n A at n
  let const.sink_error_pct = max(const.sink_error_pct, max(abs(error_p), abs(error_n)))
  if $code = 1
    let const.sink1_p_ma = sink_p * 1e3
    let const.sink1_n_ma = sink_n * 1e3
  else
    let const.sink2_p_ma = sink_p * 1e3
    let const.sink2_n_ma = sink_n * 1e3
  end
end

* every power state, code and side, each pad swept from ground to vcc through 50 ohm
echo calfront: power states, codes and sides
setplot const
alter Rpadp = 50
alter Rpadn = 50
* states: 1 up, 2 iref off, 3 vdd off, 4 vcc off. iref goes before either supply falls, so it is off
* with vcc.
foreach state 1 2 3 4
  setplot const
  let vcc_now = vcc_up
  let vdd_now = vdd_up
  let iref_now = 100u
  if $state = 2
    let iref_now = 0
  end
  if $state = 3
    let vdd_now = 0
  end
  if $state = 4
    let vcc_now = 0
    let iref_now = 0
  end
  let pad_step = max(vcc_now / 6, 1m)
  alter Vvcc dc = $&vcc_now
  alter Vvdd dc = $&vdd_now
  alter Venable dc = $&vdd_now
  alter Iref dc = $&iref_now
  foreach bit1 0 1
    foreach bit0 0 1
      foreach side 0 1
        setplot const
        let bit0_level = vdd_now * $bit0
        let bit1_level = vdd_now * $bit1
        let side_level = vdd_now * $side
        alter Visink0 dc = $&bit0_level
        alter Visink1 dc = $&bit1_level
        alter Vside dc = $&side_level
        dc Vpadp 0 $&vcc_now $&pad_step Vpadn 0 $&vcc_now $&pad_step
        let lv_now = 0
        let lv_now = max(lv_now, vecmax(abs(v(clk))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.tail))))
        let lv_now = max(lv_now, vecmax(abs(v(clk) - v(xcmp.tail))))
        let lv_now = max(lv_now, vecmax(abs(v(sense))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.dp))))
        let lv_now = max(lv_now, vecmax(abs(v(sense) - v(xcmp.dp))))
        let lv_now = max(lv_now, vecmax(abs(v(sense) - v(xcmp.tail))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.dp) - v(xcmp.tail))))
        let lv_now = max(lv_now, vecmax(abs(v(reference))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.dn))))
        let lv_now = max(lv_now, vecmax(abs(v(reference) - v(xcmp.dn))))
        let lv_now = max(lv_now, vecmax(abs(v(reference) - v(xcmp.tail))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.dn) - v(xcmp.tail))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.outa))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.outb))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.dp) - v(xcmp.outa))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.dp) - v(xcmp.outb))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.outa) - v(xcmp.outb))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.dn) - v(xcmp.outa))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.dn) - v(xcmp.outb))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.outa))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.outb))))
        let lv_now = max(lv_now, vecmax(abs(v(clk) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(clk) - v(xcmp.outa))))
        let lv_now = max(lv_now, vecmax(abs(v(clk) - v(xcmp.outb))))
        let lv_now = max(lv_now, vecmax(abs(v(clk) - v(xcmp.dp))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.dp))))
        let lv_now = max(lv_now, vecmax(abs(v(clk) - v(xcmp.dn))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.dn))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.ia))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.ia) - v(xcmp.outa))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.ia))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.ib))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.ib) - v(xcmp.outb))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.ib))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.qb))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.ia) - v(xcmp.qb))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.q))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.q) - v(xcmp.qb))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.qb_mid))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.ia) - v(xcmp.qb_mid))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.q))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.qb))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.q) - v(xcmp.qb_mid))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.qb) - v(xcmp.qb_mid))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.ib) - v(xcmp.q))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.q_mid))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.ib) - v(xcmp.q_mid))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.q) - v(xcmp.q_mid))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.q_mid) - v(xcmp.qb))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.q_b))))
        let lv_now = max(lv_now, vecmax(abs(v(xcmp.q) - v(xcmp.q_b))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xcmp.q_b))))
        let lv_now = max(lv_now, vecmax(abs(v(cmp_out))))
        let lv_now = max(lv_now, vecmax(abs(v(cmp_out) - v(xcmp.q_b))))
        let lv_now = max(lv_now, vecmax(abs(v(cmp_out) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(side))))
        let lv_now = max(lv_now, vecmax(abs(v(xsense.side_b))))
        let lv_now = max(lv_now, vecmax(abs(v(side) - v(xsense.side_b))))
        let lv_now = max(lv_now, vecmax(abs(v(side) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xsense.side_b))))
        let lv_now = max(lv_now, vecmax(abs(v(xsense.tap_p))))
        let lv_now = max(lv_now, vecmax(abs(v(sense) - v(xsense.side_b))))
        let lv_now = max(lv_now, vecmax(abs(v(sense) - v(xsense.tap_p))))
        let lv_now = max(lv_now, vecmax(abs(v(xsense.side_b) - v(xsense.tap_p))))
        let lv_now = max(lv_now, vecmax(abs(v(sense) - v(side))))
        let lv_now = max(lv_now, vecmax(abs(v(sense) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(side) - v(xsense.tap_p))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xsense.tap_p))))
        let lv_now = max(lv_now, vecmax(abs(v(xsense.tap_n))))
        let lv_now = max(lv_now, vecmax(abs(v(sense) - v(xsense.tap_n))))
        let lv_now = max(lv_now, vecmax(abs(v(side) - v(xsense.tap_n))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xsense.tap_n))))
        let lv_now = max(lv_now, vecmax(abs(v(xsense.side_b) - v(xsense.tap_n))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(xsense.ladder_filter))))
        let lv_now = max(lv_now, vecmax(abs(v(reference) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(reference) - v(xsense.ladder_filter))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xsense.ladder_filter))))
        let lv_now = max(lv_now, vecmax(abs(v(isink0))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.en_b0))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.stack0))))
        let lv_now = max(lv_now, vecmax(abs(v(isink0) - v(xsink.en_b0))))
        let lv_now = max(lv_now, vecmax(abs(v(isink0) - v(xsink.stack0))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.en_b0) - v(xsink.stack0))))
        let lv_now = max(lv_now, vecmax(abs(v(enable))))
        let lv_now = max(lv_now, vecmax(abs(v(enable) - v(xsink.stack0))))
        let lv_now = max(lv_now, vecmax(abs(v(isink0) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xsink.en_b0))))
        let lv_now = max(lv_now, vecmax(abs(v(enable) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(enable) - v(xsink.en_b0))))
        let lv_now = max(lv_now, vecmax(abs(v(vbh) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(vbh) - v(xsink.en_b0))))
        let lv_now = max(lv_now, vecmax(abs(v(vbh) - v(xsink.gate0))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xsink.gate0))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.en_b0) - v(xsink.gate0))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.gate0))))
        let lv_now = max(lv_now, vecmax(abs(v(isink1))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.en_b1))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.stack1))))
        let lv_now = max(lv_now, vecmax(abs(v(isink1) - v(xsink.en_b1))))
        let lv_now = max(lv_now, vecmax(abs(v(isink1) - v(xsink.stack1))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.en_b1) - v(xsink.stack1))))
        let lv_now = max(lv_now, vecmax(abs(v(enable) - v(xsink.stack1))))
        let lv_now = max(lv_now, vecmax(abs(v(isink1) - v(vdd))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xsink.en_b1))))
        let lv_now = max(lv_now, vecmax(abs(v(enable) - v(xsink.en_b1))))
        let lv_now = max(lv_now, vecmax(abs(v(vbh) - v(xsink.en_b1))))
        let lv_now = max(lv_now, vecmax(abs(v(vbh) - v(xsink.gate1))))
        let lv_now = max(lv_now, vecmax(abs(v(vdd) - v(xsink.gate1))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.en_b1) - v(xsink.gate1))))
        let lv_now = max(lv_now, vecmax(abs(v(xsink.gate1))))
        let const.lv_peak_v = max(const.lv_peak_v, lv_now)
        destroy
      end
    end
  end
end
setplot const
alter Vvcc dc = $&vcc_up
alter Vvdd dc = $&vdd_up
alter Venable dc = $&vdd_up
alter Iref dc = 100u
alter Visink0 dc = 0
alter Visink1 dc = 0
alter Vside dc = 0
alter Vpadp dc = $&vcc_up
alter Vpadn dc = $&vcc_up

* conducting VCE of the sinks, each code, pads from vcc - 1 V up to vcc through 50 ohm
echo calfront: sink VCE
let vce_on = 10u
let pad_bottom = vcc_up - 1
foreach bit1 0 1
  foreach bit0 0 1
    setplot const
    let bit0_level = vdd_up * $bit0
    let bit1_level = vdd_up * $bit1
    alter Visink0 dc = $&bit0_level
    alter Visink1 dc = $&bit1_level
    dc Vpadp $&pad_bottom $&vcc_up 0.1 Vpadn $&pad_bottom $&vcc_up 0.1
    let vce_now = (v(padp) - v(xsink.emitter_p0)) * (@q.xsink.xqp0.qnpn13g2[ic] gt const.vce_on)
    let vce_now = max(vce_now, (v(padp) - v(xsink.emitter_p1)) * (@q.xsink.xqp1.qnpn13g2[ic] gt const.vce_on))
    let vce_now = max(vce_now, (v(padp) - v(xsink.emitter_p2)) * (@q.xsink.xqp2.qnpn13g2[ic] gt const.vce_on))
    let vce_now = max(vce_now, (v(padn) - v(xsink.emitter_n0)) * (@q.xsink.xqn0.qnpn13g2[ic] gt const.vce_on))
    let vce_now = max(vce_now, (v(padn) - v(xsink.emitter_n1)) * (@q.xsink.xqn1.qnpn13g2[ic] gt const.vce_on))
    let vce_now = max(vce_now, (v(padn) - v(xsink.emitter_n2)) * (@q.xsink.xqn2.qnpn13g2[ic] gt const.vce_on))
    let const.vce_max_v = max(const.vce_max_v, vecmax(vce_now))
    destroy
  end
end
setplot const
alter Visink0 dc = 0
alter Visink1 dc = 0

* sink settling at the pad after code 0 to 2
echo calfront: sink settling
tran 100p 400n 0 1n
meas tran pad_final avg v(padp) from=390n to=400n
let pad_error = abs(v(padp) - pad_final)
meas tran settled when pad_error=100u fall=last
let const.sink_settle_ns = (settled - 100n) * 1e9
destroy

* Comparator. Two decisions a run, 32 ns apart, closer than the logic's 192 ns: the first is forced one way by the ladder
* 20 mV off, the second comes at the ladder voltage under test, and bisection finds the flip after
* each history. The 50 ps step ceiling keeps the time step from collapsing at a clock edge, which it
* did at fast and cold with 200 ps.
echo calfront: comparator
setplot const
alter Rpadp = 1m
alter Rpadn = 1m
let clock_edge = 1n
let clock_mid = clock_edge + 41.65p
let second_edge = clock_edge + 32n
let second_mid = second_edge + 41.65p
let second_read = second_edge + 25n
* The search reads each decision 8 ns after the edge, ten times the slowest decision 0.5 mV past the
* flip (0.84 ns at cold). The run past the flip keeps the full 25 ns for the decision row.
let search_read = second_edge + 9n
let decision_time = second_edge + 8n
let clock_fall = clock_edge + 16n
let fallen = clock_fall + 83.3p
let change = clock_edge + 3n
let changed = change + 1n
set second_edge = "$&second_edge"
set second_read = "$&second_read"
set search_read = "$&search_read"
set decision_time = "$&decision_time"
alter @vclk[pwl] = [ 0 0 $&clock_edge 0 $&clock_mid $&vdd_up $&clock_fall $&vdd_up $&fallen 0 $&second_edge 0 $&second_mid $&vdd_up 1 $&vdd_up ]
let flips = vector(2)
let hysteresis_mv = 0

* pads at 0.75 V of common mode, at vcc - 0.1 V and at vcc
foreach common 1 2 3
  setplot const
  if $common = 1
    let pad_now = 0.75 / sense_ratio_p
  end
  if $common = 2
    let pad_now = pad_test
  end
  if $common = 3
    let pad_now = vcc_up
  end
  alter Vpadp dc = $&pad_now
  alter Vpadn dc = $&pad_now
  op
  let const.sense_now = v(sense)
  destroy

  * direction 1: the first decision is low, the second high at the flip
  foreach direction 1 -1
    setplot const
    let ladder_first = sense_now + $direction * 20m
    let ladder_low = sense_now - 20m
    let ladder_high = sense_now + 20m
    let step = 0
    let steps = 10
    if $common = 2
      let steps = 16
    end
    while step < steps
      setplot const
      let ladder_mid = (ladder_low + ladder_high) / 2
      alter @vladder[pwl] = [ 0 $&ladder_first $&change $&ladder_first $&changed $&ladder_mid 1 $&ladder_mid ]
      tran 0.05n $search_read
      meas tran decision find v(cmp_out) at=$decision_time
      if decision > const.half_vdd
        let const.ladder_low = const.ladder_mid
      else
        let const.ladder_high = const.ladder_mid
      end
      destroy
      setplot const
      let step = step + 1
    end
    let flip = (ladder_low + ladder_high) / 2
    let flips[($direction + 1) / 2] = flip

    * Decision 0.5 mV past the last ladder voltage that gave the expected decision. Closer to the flip
    * the simulated threshold scattered by 0.35 mV at fast with the pads at vcc, and a run 0.1 mV past
    * the bracket decided the other way.
    if $direction = 1
      let ladder_second = ladder_low - 0.5m
    else
      let ladder_second = ladder_high + 0.5m
    end
    alter @vladder[pwl] = [ 0 $&ladder_first $&change $&ladder_first $&changed $&ladder_second 1 $&ladder_second ]
    tran 0.05n $second_read

    * A decision that never comes reads as 25 ns, past the row's limit.
    let output_edge = const.second_read
    if $direction = 1
      meas tran output_edge when v(cmp_out)=$half_vdd rise=1 from=$second_edge
    else
      meas tran output_edge when v(cmp_out)=$half_vdd fall=1 from=$second_edge
    end
    let const.decision_ns = max(const.decision_ns, (output_edge - const.second_mid) * 1e9)
    if $common = 2
      let output_common = (v(xcmp.outa) + v(xcmp.outb)) / 2
      meas tran integration_end when output_common=$latch_start fall=1 from=$second_edge
      let const.integration_ns = (integration_end - const.second_mid) * 1e9
      let tail_time = const.second_mid + (integration_end - const.second_mid) / 2
      meas tran tail_mid find v(xcmp.tail) at=$&tail_time
      let const.tail_bias = tail_mid
    end
    destroy
  end
  setplot const
  let hysteresis_mv = max(hysteresis_mv, abs(flips[1] - flips[0]) * 1e3)
  if $common = 2
    let offset_mv = (mean(flips) - sense_now) * 1e3
  end
end

* input-referred noise of the pair over the band its integration time sets
echo calfront: comparator noise
setplot const
let noise_top = 1 / (2 * integration_ns * 1n)
let noise_cm = sense_ratio_p * pad_test
alter Vnoise_in dc = $&noise_cm
alter Vnoise_cm dc = $&noise_cm
alter Vnoise_tail dc = $&tail_bias
noise v(noise_out_p, noise_out_n) Vnoise_in dec 20 100k $&noise_top
let const.noise_mv_rms = inoise_total * 1e3
setplot const

print sense_ratio_p sense_ratio_n ratio_mismatch_pct loading_pct
print sink1_p_ma sink1_n_ma sink2_p_ma sink2_n_ma sink_error_pct sink_settle_ns
print offset_mv hysteresis_mv decision_ns integration_ns noise_mv_rms
print lv_peak_v vce_max_v
.endc
.end
