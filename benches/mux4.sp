* mux4 with its slot pulses
.param ui=62.5p ramp=20.83p tclock=100p tslot={tclock+20.83p+25p+250p}
.param ckhigh={vcc-0.05} cklow={vcc-0.45}

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref vcc iref 100u
Xbias iref vbn vbh vbq vcas vcg vmid vcc vdd 0 bias

* clock phases at the lane pins
Vck0 ck0_source 0 pulse({cklow} {ckhigh} {tclock} 41.67p 41.67p 83.33p 250p)
Vck90 ck90_source 0 pulse({cklow} {ckhigh} {tclock+62.5p} 41.67p 41.67p 83.33p 250p)
Vck180 ck180_source 0 pulse({cklow} {ckhigh} {tclock+125p} 41.67p 41.67p 83.33p 250p)
Vck270 ck270_source 0 pulse({cklow} {ckhigh} {tclock+187.5p} 41.67p 41.67p 83.33p 250p)
Rck0 ck0_source ck4_0 50
Rck90 ck90_source ck4_90 50
Rck180 ck180_source ck4_180 50
Rck270 ck270_source ck4_270 50

* clock buffers
Xbuffer0 ck4_0 ck4_180 h0p h0n l0p l0n vbh vcc 0 clk_buf
Xbuffer1 ck4_90 ck4_270 h1p h1n l1p l1n vbh vcc 0 clk_buf
Xbuffer2 ck4_180 ck4_0 h2p h2n l2p l2n vbh vcc 0 clk_buf
Xbuffer3 ck4_270 ck4_90 h3p h3n l3p l3n vbh vcc 0 clk_buf
Ch0p h0p 0 30f $ wire, est., to six mux4 sites
Ch0n h0n 0 30f $ wire, est.
Ch1p h1p 0 30f $ wire, est.
Ch1n h1n 0 30f $ wire, est.
Ch2p h2p 0 30f $ wire, est.
Ch2n h2n 0 30f $ wire, est.
Ch3p h3p 0 30f $ wire, est.
Ch3n h3n 0 30f $ wire, est.

* slot pulses of this mux4
Xpulse0 h0p h0n h1p h1n select0 vbh vcc 0 clk_pulse
Xpulse1 h1p h1n h2p h2n select1 vbh vcc 0 clk_pulse
Xpulse2 h2p h2n h3p h3n select2 vbh vcc 0 clk_pulse
Xpulse3 h3p h3n h0p h0n select3 vbh vcc 0 clk_pulse
Cselect0 select0 0 5f $ wire, est.
Cselect1 select1 0 5f $ wire, est.
Cselect2 select2 0 5f $ wire, est.
Cselect3 select3 0 5f $ wire, est.

* pulses of the other five mux4
Xother0_1 h0p h0n h1p h1n other0_1 vbh vcc 0 clk_pulse
Cother0_1 other0_1 0 25f $ select input and wire, est.
Xother0_2 h0p h0n h1p h1n other0_2 vbh vcc 0 clk_pulse
Cother0_2 other0_2 0 25f $ select input and wire, est.
Xother0_3 h0p h0n h1p h1n other0_3 vbh vcc 0 clk_pulse
Cother0_3 other0_3 0 25f $ select input and wire, est.
Xother0_4 h0p h0n h1p h1n other0_4 vbh vcc 0 clk_pulse
Cother0_4 other0_4 0 25f $ select input and wire, est.
Xother0_5 h0p h0n h1p h1n other0_5 vbh vcc 0 clk_pulse
Cother0_5 other0_5 0 25f $ select input and wire, est.
Xother1_1 h1p h1n h2p h2n other1_1 vbh vcc 0 clk_pulse
Cother1_1 other1_1 0 25f $ select input and wire, est.
Xother1_2 h1p h1n h2p h2n other1_2 vbh vcc 0 clk_pulse
Cother1_2 other1_2 0 25f $ select input and wire, est.
Xother1_3 h1p h1n h2p h2n other1_3 vbh vcc 0 clk_pulse
Cother1_3 other1_3 0 25f $ select input and wire, est.
Xother1_4 h1p h1n h2p h2n other1_4 vbh vcc 0 clk_pulse
Cother1_4 other1_4 0 25f $ select input and wire, est.
Xother1_5 h1p h1n h2p h2n other1_5 vbh vcc 0 clk_pulse
Cother1_5 other1_5 0 25f $ select input and wire, est.
Xother2_1 h2p h2n h3p h3n other2_1 vbh vcc 0 clk_pulse
Cother2_1 other2_1 0 25f $ select input and wire, est.
Xother2_2 h2p h2n h3p h3n other2_2 vbh vcc 0 clk_pulse
Cother2_2 other2_2 0 25f $ select input and wire, est.
Xother2_3 h2p h2n h3p h3n other2_3 vbh vcc 0 clk_pulse
Cother2_3 other2_3 0 25f $ select input and wire, est.
Xother2_4 h2p h2n h3p h3n other2_4 vbh vcc 0 clk_pulse
Cother2_4 other2_4 0 25f $ select input and wire, est.
Xother2_5 h2p h2n h3p h3n other2_5 vbh vcc 0 clk_pulse
Cother2_5 other2_5 0 25f $ select input and wire, est.
Xother3_1 h3p h3n h0p h0n other3_1 vbh vcc 0 clk_pulse
Cother3_1 other3_1 0 25f $ select input and wire, est.
Xother3_2 h3p h3n h0p h0n other3_2 vbh vcc 0 clk_pulse
Cother3_2 other3_2 0 25f $ select input and wire, est.
Xother3_3 h3p h3n h0p h0n other3_3 vbh vcc 0 clk_pulse
Cother3_3 other3_3 0 25f $ select input and wire, est.
Xother3_4 h3p h3n h0p h0n other3_4 vbh vcc 0 clk_pulse
Cother3_4 other3_4 0 25f $ select input and wire, est.
Xother3_5 h3p h3n h0p h0n other3_5 vbh vcc 0 clk_pulse
Cother3_5 other3_5 0 25f $ select input and wire, est.

* data lines
* Line s changes in the middle of slot s+2, as a retimer line does, and the output runs
* 8 zeros, then runs of 5 5 5 6 5 5 5 5 symbols, so every slot sees a rising and a falling step.
Vd0p d0p_source 0 pwl(0 {vcc-0.3}
+ {tslot+6.5*ui-ramp} {vcc-0.3} {tslot+6.5*ui+ramp} {vcc}
+ {tslot+14.5*ui-ramp} {vcc} {tslot+14.5*ui+ramp} {vcc-0.3}
+ {tslot+18.5*ui-ramp} {vcc-0.3} {tslot+18.5*ui+ramp} {vcc}
+ {tslot+22.5*ui-ramp} {vcc} {tslot+22.5*ui+ramp} {vcc-0.3}
+ {tslot+30.5*ui-ramp} {vcc-0.3} {tslot+30.5*ui+ramp} {vcc}
+ {tslot+34.5*ui-ramp} {vcc} {tslot+34.5*ui+ramp} {vcc-0.3}
+ {tslot+38.5*ui-ramp} {vcc-0.3} {tslot+38.5*ui+ramp} {vcc}
+ {tslot+42.5*ui-ramp} {vcc} {tslot+42.5*ui+ramp} {vcc-0.3})
Vd0n d0n_source 0 pwl(0 {vcc}
+ {tslot+6.5*ui-ramp} {vcc} {tslot+6.5*ui+ramp} {vcc-0.3}
+ {tslot+14.5*ui-ramp} {vcc-0.3} {tslot+14.5*ui+ramp} {vcc}
+ {tslot+18.5*ui-ramp} {vcc} {tslot+18.5*ui+ramp} {vcc-0.3}
+ {tslot+22.5*ui-ramp} {vcc-0.3} {tslot+22.5*ui+ramp} {vcc}
+ {tslot+30.5*ui-ramp} {vcc} {tslot+30.5*ui+ramp} {vcc-0.3}
+ {tslot+34.5*ui-ramp} {vcc-0.3} {tslot+34.5*ui+ramp} {vcc}
+ {tslot+38.5*ui-ramp} {vcc} {tslot+38.5*ui+ramp} {vcc-0.3}
+ {tslot+42.5*ui-ramp} {vcc-0.3} {tslot+42.5*ui+ramp} {vcc})
Vd1p d1p_source 0 pwl(0 {vcc-0.3}
+ {tslot+7.5*ui-ramp} {vcc-0.3} {tslot+7.5*ui+ramp} {vcc}
+ {tslot+11.5*ui-ramp} {vcc} {tslot+11.5*ui+ramp} {vcc-0.3}
+ {tslot+19.5*ui-ramp} {vcc-0.3} {tslot+19.5*ui+ramp} {vcc}
+ {tslot+23.5*ui-ramp} {vcc} {tslot+23.5*ui+ramp} {vcc-0.3}
+ {tslot+27.5*ui-ramp} {vcc-0.3} {tslot+27.5*ui+ramp} {vcc}
+ {tslot+35.5*ui-ramp} {vcc} {tslot+35.5*ui+ramp} {vcc-0.3}
+ {tslot+39.5*ui-ramp} {vcc-0.3} {tslot+39.5*ui+ramp} {vcc}
+ {tslot+43.5*ui-ramp} {vcc} {tslot+43.5*ui+ramp} {vcc-0.3})
Vd1n d1n_source 0 pwl(0 {vcc}
+ {tslot+7.5*ui-ramp} {vcc} {tslot+7.5*ui+ramp} {vcc-0.3}
+ {tslot+11.5*ui-ramp} {vcc-0.3} {tslot+11.5*ui+ramp} {vcc}
+ {tslot+19.5*ui-ramp} {vcc} {tslot+19.5*ui+ramp} {vcc-0.3}
+ {tslot+23.5*ui-ramp} {vcc-0.3} {tslot+23.5*ui+ramp} {vcc}
+ {tslot+27.5*ui-ramp} {vcc} {tslot+27.5*ui+ramp} {vcc-0.3}
+ {tslot+35.5*ui-ramp} {vcc-0.3} {tslot+35.5*ui+ramp} {vcc}
+ {tslot+39.5*ui-ramp} {vcc} {tslot+39.5*ui+ramp} {vcc-0.3}
+ {tslot+43.5*ui-ramp} {vcc-0.3} {tslot+43.5*ui+ramp} {vcc})
Vd2p d2p_source 0 pwl(0 {vcc-0.3}
+ {tslot+8.5*ui-ramp} {vcc-0.3} {tslot+8.5*ui+ramp} {vcc}
+ {tslot+12.5*ui-ramp} {vcc} {tslot+12.5*ui+ramp} {vcc-0.3}
+ {tslot+16.5*ui-ramp} {vcc-0.3} {tslot+16.5*ui+ramp} {vcc}
+ {tslot+24.5*ui-ramp} {vcc} {tslot+24.5*ui+ramp} {vcc-0.3}
+ {tslot+28.5*ui-ramp} {vcc-0.3} {tslot+28.5*ui+ramp} {vcc}
+ {tslot+32.5*ui-ramp} {vcc} {tslot+32.5*ui+ramp} {vcc-0.3}
+ {tslot+40.5*ui-ramp} {vcc-0.3} {tslot+40.5*ui+ramp} {vcc}
+ {tslot+44.5*ui-ramp} {vcc} {tslot+44.5*ui+ramp} {vcc-0.3})
Vd2n d2n_source 0 pwl(0 {vcc}
+ {tslot+8.5*ui-ramp} {vcc} {tslot+8.5*ui+ramp} {vcc-0.3}
+ {tslot+12.5*ui-ramp} {vcc-0.3} {tslot+12.5*ui+ramp} {vcc}
+ {tslot+16.5*ui-ramp} {vcc} {tslot+16.5*ui+ramp} {vcc-0.3}
+ {tslot+24.5*ui-ramp} {vcc-0.3} {tslot+24.5*ui+ramp} {vcc}
+ {tslot+28.5*ui-ramp} {vcc} {tslot+28.5*ui+ramp} {vcc-0.3}
+ {tslot+32.5*ui-ramp} {vcc-0.3} {tslot+32.5*ui+ramp} {vcc}
+ {tslot+40.5*ui-ramp} {vcc} {tslot+40.5*ui+ramp} {vcc-0.3}
+ {tslot+44.5*ui-ramp} {vcc-0.3} {tslot+44.5*ui+ramp} {vcc})
Vd3p d3p_source 0 pwl(0 {vcc-0.3}
+ {tslot+9.5*ui-ramp} {vcc-0.3} {tslot+9.5*ui+ramp} {vcc}
+ {tslot+13.5*ui-ramp} {vcc} {tslot+13.5*ui+ramp} {vcc-0.3}
+ {tslot+17.5*ui-ramp} {vcc-0.3} {tslot+17.5*ui+ramp} {vcc}
+ {tslot+21.5*ui-ramp} {vcc} {tslot+21.5*ui+ramp} {vcc-0.3}
+ {tslot+29.5*ui-ramp} {vcc-0.3} {tslot+29.5*ui+ramp} {vcc}
+ {tslot+33.5*ui-ramp} {vcc} {tslot+33.5*ui+ramp} {vcc-0.3}
+ {tslot+37.5*ui-ramp} {vcc-0.3} {tslot+37.5*ui+ramp} {vcc}
+ {tslot+45.5*ui-ramp} {vcc} {tslot+45.5*ui+ramp} {vcc-0.3})
Vd3n d3n_source 0 pwl(0 {vcc}
+ {tslot+9.5*ui-ramp} {vcc} {tslot+9.5*ui+ramp} {vcc-0.3}
+ {tslot+13.5*ui-ramp} {vcc-0.3} {tslot+13.5*ui+ramp} {vcc}
+ {tslot+17.5*ui-ramp} {vcc} {tslot+17.5*ui+ramp} {vcc-0.3}
+ {tslot+21.5*ui-ramp} {vcc-0.3} {tslot+21.5*ui+ramp} {vcc}
+ {tslot+29.5*ui-ramp} {vcc} {tslot+29.5*ui+ramp} {vcc-0.3}
+ {tslot+33.5*ui-ramp} {vcc-0.3} {tslot+33.5*ui+ramp} {vcc}
+ {tslot+37.5*ui-ramp} {vcc} {tslot+37.5*ui+ramp} {vcc-0.3}
+ {tslot+45.5*ui-ramp} {vcc-0.3} {tslot+45.5*ui+ramp} {vcc})
Rd0p d0p_source d0p 50
Rd0n d0n_source d0n 50
Rd1p d1p_source d1p 50
Rd1n d1n_source d1n 50
Rd2p d2p_source d2p 50
Rd2n d2n_source d2n 50
Rd3p d3p_source d3p 50
Rd3n d3n_source d3n 50

* mux under test
Xmux d0p d0n d1p d1n d2p d2n d3p d3n select0 select1 select2 select3 outp outn vbh vcc 0 mux4
Coutp outp 0 10f $ wire, est.
Coutn outn 0 10f $ wire, est.

* next stage, a main pre-driver
Xload outp outn load_p load_n load_mid vbh vcc 0 drv_pre units=2
Cloadp load_p 0 20f $ driver pair and wire, est.
Cloadn load_n 0 20f $ driver pair and wire, est.

.control
set num_threads=1
* HBT currents
save all
save @q.xbuffer0.xqa.qnpn13g2[ic] @q.xbuffer0.xqb.qnpn13g2[ic] @q.xbuffer0.xqfp.qnpn13g2[ic] @q.xbuffer0.xqfn.qnpn13g2[ic]
save @q.xbuffer1.xqa.qnpn13g2[ic] @q.xbuffer1.xqb.qnpn13g2[ic] @q.xbuffer1.xqfp.qnpn13g2[ic] @q.xbuffer1.xqfn.qnpn13g2[ic]
save @q.xbuffer2.xqa.qnpn13g2[ic] @q.xbuffer2.xqb.qnpn13g2[ic] @q.xbuffer2.xqfp.qnpn13g2[ic]
save @q.xbuffer2.xqfn.qnpn13g2[ic] @q.xbuffer3.xqa.qnpn13g2[ic] @q.xbuffer3.xqb.qnpn13g2[ic]
save @q.xbuffer3.xqfp.qnpn13g2[ic] @q.xbuffer3.xqfn.qnpn13g2[ic] @q.xpulse0.xqa.qnpn13g2[ic] @q.xpulse0.xqb.qnpn13g2[ic]
save @q.xpulse0.xqthreshold.qnpn13g2[ic] @q.xpulse0.xqfollow.qnpn13g2[ic] @q.xpulse1.xqa.qnpn13g2[ic] @q.xpulse1.xqb.qnpn13g2[ic] @q.xpulse1.xqthreshold.qnpn13g2[ic]
save @q.xpulse1.xqfollow.qnpn13g2[ic] @q.xpulse2.xqa.qnpn13g2[ic] @q.xpulse2.xqb.qnpn13g2[ic] @q.xpulse2.xqthreshold.qnpn13g2[ic] @q.xpulse2.xqfollow.qnpn13g2[ic]
save @q.xpulse3.xqa.qnpn13g2[ic] @q.xpulse3.xqb.qnpn13g2[ic] @q.xpulse3.xqthreshold.qnpn13g2[ic] @q.xpulse3.xqfollow.qnpn13g2[ic]
save @q.xmux.xqdata0p.qnpn13g2[ic] @q.xmux.xqdata0n.qnpn13g2[ic] @q.xmux.xqdata1p.qnpn13g2[ic] @q.xmux.xqdata1n.qnpn13g2[ic] @q.xmux.xqdata2p.qnpn13g2[ic] @q.xmux.xqdata2n.qnpn13g2[ic]
save @q.xmux.xqdata3p.qnpn13g2[ic] @q.xmux.xqdata3n.qnpn13g2[ic] @q.xmux.xqselect0.qnpn13g2[ic] @q.xmux.xqselect1.qnpn13g2[ic] @q.xmux.xqselect2.qnpn13g2[ic] @q.xmux.xqselect3.qnpn13g2[ic]

* worst over the three reference currents
let slot_delay_ps = 0
let settle_mid_pct = 200
let pulse_overlap_ps = -100
let pulse_edge_ps = 0
let swing_mv = 10000
let hbt_vce_max_v = 0
let vbc_max_v = -10
let hv_tail_max_v = 0
let hv_tail_min_v = 10
compose iref_values values 100 95 105
let iref_index = 0
while iref_index lt 3
  let iref_now = iref_values[iref_index]
  set iref_text = "$&iref_now"
  alter iref dc = {$iref_text}u
  echo "mux4 bench: transient to 3.5 ns at iref $iref_text uA"
  tran 2p 3.5n

  echo "mux4 bench: slot pulses in the cycle after 2 ns"
  * The numbers below repeat tclock (100 ps) and the pattern of the data sources.
  let period = 250e-12
  let ui = 62.5e-12
  meas tran clock_high max v(ck4_0) from=1.5n to=2n
  meas tran clock_low min v(ck4_0) from=1.5n to=2n
  let clock_mid = (clock_high + clock_low)/2
  meas tran clock_edge when v(ck4_0)=$&clock_mid rise=1 from=2n
  let cycle_ref = floor((clock_edge - 120.83e-12)/period + 0.5)

  let pulse_edge = 0
  let pulse_overlap = -1
  let slot_start = vector(4)
  let search_start = clock_edge
  let i = 0
  while i < 4
    let previous = i - 1
    if i = 0
      let previous = 3
    end
    let next = i + 1
    if i = 3
      let next = 0
    end
    let select_now = v(select$&i)
    let select_before = v(select$&previous)
    let select_after = v(select$&next)
    let handover = select_now - select_before
    meas tran start_time when handover=0 rise=1 from=$&search_start
    let slot_start[i] = start_time
    let search_start = start_time + ui/2
    let low_from = start_time - 125e-12
    let low_to = start_time - 95e-12
    meas tran pulse_low avg select_now from=$&low_from to=$&low_to
    let top_from = start_time + 20e-12
    let top_to = start_time + 45e-12
    meas tran pulse_high avg select_now from=$&top_from to=$&top_to
    let level10 = pulse_low + 0.1*(pulse_high - pulse_low)
    let level50 = pulse_low + 0.5*(pulse_high - pulse_low)
    let level90 = pulse_low + 0.9*(pulse_high - pulse_low)
    let search_from = start_time - 40e-12
    meas tran rise_time trig select_now val=$&level10 rise=1 from=$&search_from targ select_now val=$&level90 rise=1 from=$&search_from
    meas tran rise_mid when select_now=$&level50 rise=1 from=$&search_from

  * Search the falling edge only after the top, whose ringing can cross the 90 % level at the fast corner.
    let fall_from = start_time + 45e-12
    meas tran fall_time trig select_now val=$&level90 fall=1 from=$&fall_from targ select_now val=$&level10 fall=1 from=$&fall_from
    meas tran fall_mid when select_now=$&level50 fall=1 from=$&fall_from
    meas tran next_rise_mid when select_after=$&level50 rise=1 from=$&rise_mid
    let overlap = fall_mid - next_rise_mid
    echo "slot $&i start $&start_time rise $&rise_time fall $&fall_time overlap $&overlap"
    let pulse_edge = max(pulse_edge, max(rise_time, fall_time))
    let pulse_overlap = max(pulse_overlap, overlap)
    let i = i + 1
  end

  echo "mux4 bench: output settling at mid-slot"
  compose change values 8 13 18 23 29 34 39 44 49
  let output = v(outp) - v(outn)
  let settle_worst = 200
  let swing_worst = 10
  let j = 0
  while j < 8
    let k = change[j]
    let slot = k - 4*floor(k/4)
    let begin = slot_start[slot] + period*(1 + floor(k/4) - cycle_ref)
    let last = change[j+1] - 1
    let last_slot = last - 4*floor(last/4)
    let last_begin = slot_start[last_slot] + period*(1 + floor(last/4) - cycle_ref)
    let before_time = begin - ui/2
    let mid_time = begin + ui/2
    let final_time = last_begin + ui/2
    meas tran before find output at=$&before_time
    meas tran middle find output at=$&mid_time
    meas tran final find output at=$&final_time
    let share = 100*(middle - before)/(final - before)
    echo "symbol $&k slot $&slot share $&share"
    let settle_worst = min(settle_worst, share)
    let swing_worst = min(swing_worst, abs(final - before)/2)
    let j = j + 1
  end

  echo "mux4 bench: tail voltages over the run"
  meas tran mux_tail_max max v(xmux.tail) from=0.5n
  meas tran pulse_tail_max max v(xpulse0.tail) from=0.5n
  meas tran mux_tail_min min v(xmux.tail) from=0.5n
  meas tran pulse_tail_min min v(xpulse0.tail) from=0.5n

  * base-collector forward bias and VCE of conducting HBTs
  * A device conducts while it carries more than 1 % of the current of all HBTs on its emitter net.
  let settled = time gt 0.5e-9
  let vbc_now = 0
  let vce_now = 0
  * xbuffer0
  let group_current = @q.xbuffer0.xqa.qnpn13g2[ic] + @q.xbuffer0.xqb.qnpn13g2[ic]
  let on = settled*(@q.xbuffer0.xqa.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer0.xqa.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(ck4_0) - v(h0n))*on))
  let vce_now = max(vce_now, vecmax((v(h0n) - v(xbuffer0.tail))*on))
  let on = settled*(@q.xbuffer0.xqb.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer0.xqb.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(ck4_180) - v(h0p))*on))
  let vce_now = max(vce_now, vecmax((v(h0p) - v(xbuffer0.tail))*on))
  let group_current = @q.xbuffer0.xqfp.qnpn13g2[ic]
  let on = settled*(@q.xbuffer0.xqfp.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer0.xqfp.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h0p) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(l0p))*on))
  let group_current = @q.xbuffer0.xqfn.qnpn13g2[ic]
  let on = settled*(@q.xbuffer0.xqfn.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer0.xqfn.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h0n) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(l0n))*on))
  * xbuffer1
  let group_current = @q.xbuffer1.xqa.qnpn13g2[ic] + @q.xbuffer1.xqb.qnpn13g2[ic]
  let on = settled*(@q.xbuffer1.xqa.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer1.xqa.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(ck4_90) - v(h1n))*on))
  let vce_now = max(vce_now, vecmax((v(h1n) - v(xbuffer1.tail))*on))
  let on = settled*(@q.xbuffer1.xqb.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer1.xqb.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(ck4_270) - v(h1p))*on))
  let vce_now = max(vce_now, vecmax((v(h1p) - v(xbuffer1.tail))*on))
  let group_current = @q.xbuffer1.xqfp.qnpn13g2[ic]
  let on = settled*(@q.xbuffer1.xqfp.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer1.xqfp.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h1p) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(l1p))*on))
  let group_current = @q.xbuffer1.xqfn.qnpn13g2[ic]
  let on = settled*(@q.xbuffer1.xqfn.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer1.xqfn.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h1n) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(l1n))*on))
  * xbuffer2
  let group_current = @q.xbuffer2.xqa.qnpn13g2[ic] + @q.xbuffer2.xqb.qnpn13g2[ic]
  let on = settled*(@q.xbuffer2.xqa.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer2.xqa.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(ck4_180) - v(h2n))*on))
  let vce_now = max(vce_now, vecmax((v(h2n) - v(xbuffer2.tail))*on))
  let on = settled*(@q.xbuffer2.xqb.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer2.xqb.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(ck4_0) - v(h2p))*on))
  let vce_now = max(vce_now, vecmax((v(h2p) - v(xbuffer2.tail))*on))
  let group_current = @q.xbuffer2.xqfp.qnpn13g2[ic]
  let on = settled*(@q.xbuffer2.xqfp.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer2.xqfp.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h2p) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(l2p))*on))
  let group_current = @q.xbuffer2.xqfn.qnpn13g2[ic]
  let on = settled*(@q.xbuffer2.xqfn.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer2.xqfn.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h2n) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(l2n))*on))
  * xbuffer3
  let group_current = @q.xbuffer3.xqa.qnpn13g2[ic] + @q.xbuffer3.xqb.qnpn13g2[ic]
  let on = settled*(@q.xbuffer3.xqa.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer3.xqa.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(ck4_270) - v(h3n))*on))
  let vce_now = max(vce_now, vecmax((v(h3n) - v(xbuffer3.tail))*on))
  let on = settled*(@q.xbuffer3.xqb.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer3.xqb.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(ck4_90) - v(h3p))*on))
  let vce_now = max(vce_now, vecmax((v(h3p) - v(xbuffer3.tail))*on))
  let group_current = @q.xbuffer3.xqfp.qnpn13g2[ic]
  let on = settled*(@q.xbuffer3.xqfp.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer3.xqfp.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h3p) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(l3p))*on))
  let group_current = @q.xbuffer3.xqfn.qnpn13g2[ic]
  let on = settled*(@q.xbuffer3.xqfn.qnpn13g2[ic] gt 0.01*group_current)*(@q.xbuffer3.xqfn.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h3n) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(l3n))*on))
  * xpulse0
  let group_current = @q.xpulse0.xqa.qnpn13g2[ic] + @q.xpulse0.xqb.qnpn13g2[ic] + @q.xpulse0.xqthreshold.qnpn13g2[ic]
  let on = settled*(@q.xpulse0.xqa.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse0.xqa.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h0n) - v(xpulse0.load))*on))
  let vce_now = max(vce_now, vecmax((v(xpulse0.load) - v(xpulse0.common))*on))
  let on = settled*(@q.xpulse0.xqb.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse0.xqb.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h1p) - v(xpulse0.load))*on))
  let vce_now = max(vce_now, vecmax((v(xpulse0.load) - v(xpulse0.common))*on))
  let on = settled*(@q.xpulse0.xqthreshold.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse0.xqthreshold.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(xpulse0.threshold) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(xpulse0.common))*on))
  let group_current = @q.xpulse0.xqfollow.qnpn13g2[ic]
  let on = settled*(@q.xpulse0.xqfollow.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse0.xqfollow.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(xpulse0.load) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(select0))*on))
  * xpulse1
  let group_current = @q.xpulse1.xqa.qnpn13g2[ic] + @q.xpulse1.xqb.qnpn13g2[ic] + @q.xpulse1.xqthreshold.qnpn13g2[ic]
  let on = settled*(@q.xpulse1.xqa.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse1.xqa.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h1n) - v(xpulse1.load))*on))
  let vce_now = max(vce_now, vecmax((v(xpulse1.load) - v(xpulse1.common))*on))
  let on = settled*(@q.xpulse1.xqb.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse1.xqb.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h2p) - v(xpulse1.load))*on))
  let vce_now = max(vce_now, vecmax((v(xpulse1.load) - v(xpulse1.common))*on))
  let on = settled*(@q.xpulse1.xqthreshold.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse1.xqthreshold.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(xpulse1.threshold) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(xpulse1.common))*on))
  let group_current = @q.xpulse1.xqfollow.qnpn13g2[ic]
  let on = settled*(@q.xpulse1.xqfollow.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse1.xqfollow.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(xpulse1.load) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(select1))*on))
  * xpulse2
  let group_current = @q.xpulse2.xqa.qnpn13g2[ic] + @q.xpulse2.xqb.qnpn13g2[ic] + @q.xpulse2.xqthreshold.qnpn13g2[ic]
  let on = settled*(@q.xpulse2.xqa.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse2.xqa.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h2n) - v(xpulse2.load))*on))
  let vce_now = max(vce_now, vecmax((v(xpulse2.load) - v(xpulse2.common))*on))
  let on = settled*(@q.xpulse2.xqb.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse2.xqb.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h3p) - v(xpulse2.load))*on))
  let vce_now = max(vce_now, vecmax((v(xpulse2.load) - v(xpulse2.common))*on))
  let on = settled*(@q.xpulse2.xqthreshold.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse2.xqthreshold.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(xpulse2.threshold) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(xpulse2.common))*on))
  let group_current = @q.xpulse2.xqfollow.qnpn13g2[ic]
  let on = settled*(@q.xpulse2.xqfollow.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse2.xqfollow.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(xpulse2.load) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(select2))*on))
  * xpulse3
  let group_current = @q.xpulse3.xqa.qnpn13g2[ic] + @q.xpulse3.xqb.qnpn13g2[ic] + @q.xpulse3.xqthreshold.qnpn13g2[ic]
  let on = settled*(@q.xpulse3.xqa.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse3.xqa.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h3n) - v(xpulse3.load))*on))
  let vce_now = max(vce_now, vecmax((v(xpulse3.load) - v(xpulse3.common))*on))
  let on = settled*(@q.xpulse3.xqb.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse3.xqb.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(h0p) - v(xpulse3.load))*on))
  let vce_now = max(vce_now, vecmax((v(xpulse3.load) - v(xpulse3.common))*on))
  let on = settled*(@q.xpulse3.xqthreshold.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse3.xqthreshold.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(xpulse3.threshold) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(xpulse3.common))*on))
  let group_current = @q.xpulse3.xqfollow.qnpn13g2[ic]
  let on = settled*(@q.xpulse3.xqfollow.qnpn13g2[ic] gt 0.01*group_current)*(@q.xpulse3.xqfollow.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(xpulse3.load) - v(vcc))*on))
  let vce_now = max(vce_now, vecmax((v(vcc) - v(select3))*on))
  * xmux
  let group_current = @q.xmux.xqdata0p.qnpn13g2[ic] + @q.xmux.xqdata0n.qnpn13g2[ic]
  let on = settled*(@q.xmux.xqdata0p.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqdata0p.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(d0p) - v(outn))*on))
  let vce_now = max(vce_now, vecmax((v(outn) - v(xmux.e0))*on))
  let on = settled*(@q.xmux.xqdata0n.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqdata0n.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(d0n) - v(outp))*on))
  let vce_now = max(vce_now, vecmax((v(outp) - v(xmux.e0))*on))
  let group_current = @q.xmux.xqdata1p.qnpn13g2[ic] + @q.xmux.xqdata1n.qnpn13g2[ic]
  let on = settled*(@q.xmux.xqdata1p.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqdata1p.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(d1p) - v(outn))*on))
  let vce_now = max(vce_now, vecmax((v(outn) - v(xmux.e1))*on))
  let on = settled*(@q.xmux.xqdata1n.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqdata1n.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(d1n) - v(outp))*on))
  let vce_now = max(vce_now, vecmax((v(outp) - v(xmux.e1))*on))
  let group_current = @q.xmux.xqdata2p.qnpn13g2[ic] + @q.xmux.xqdata2n.qnpn13g2[ic]
  let on = settled*(@q.xmux.xqdata2p.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqdata2p.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(d2p) - v(outn))*on))
  let vce_now = max(vce_now, vecmax((v(outn) - v(xmux.e2))*on))
  let on = settled*(@q.xmux.xqdata2n.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqdata2n.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(d2n) - v(outp))*on))
  let vce_now = max(vce_now, vecmax((v(outp) - v(xmux.e2))*on))
  let group_current = @q.xmux.xqdata3p.qnpn13g2[ic] + @q.xmux.xqdata3n.qnpn13g2[ic]
  let on = settled*(@q.xmux.xqdata3p.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqdata3p.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(d3p) - v(outn))*on))
  let vce_now = max(vce_now, vecmax((v(outn) - v(xmux.e3))*on))
  let on = settled*(@q.xmux.xqdata3n.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqdata3n.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(d3n) - v(outp))*on))
  let vce_now = max(vce_now, vecmax((v(outp) - v(xmux.e3))*on))
  let group_current = @q.xmux.xqselect0.qnpn13g2[ic] + @q.xmux.xqselect1.qnpn13g2[ic] + @q.xmux.xqselect2.qnpn13g2[ic] + @q.xmux.xqselect3.qnpn13g2[ic]
  let on = settled*(@q.xmux.xqselect0.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqselect0.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(select0) - v(xmux.e0))*on))
  let vce_now = max(vce_now, vecmax((v(xmux.e0) - v(xmux.tail))*on))
  let on = settled*(@q.xmux.xqselect1.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqselect1.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(select1) - v(xmux.e1))*on))
  let vce_now = max(vce_now, vecmax((v(xmux.e1) - v(xmux.tail))*on))
  let on = settled*(@q.xmux.xqselect2.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqselect2.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(select2) - v(xmux.e2))*on))
  let vce_now = max(vce_now, vecmax((v(xmux.e2) - v(xmux.tail))*on))
  let on = settled*(@q.xmux.xqselect3.qnpn13g2[ic] gt 0.01*group_current)*(@q.xmux.xqselect3.qnpn13g2[ic] gt 1e-6)
  let vbc_now = max(vbc_now, vecmax((v(select3) - v(xmux.e3))*on))
  let vce_now = max(vce_now, vecmax((v(xmux.e3) - v(xmux.tail))*on))

  echo "iref $iref_text uA: settle $&settle_worst %, swing $&swing_worst V, VCE $&vce_now V, VBC $&vbc_now V, tails $&mux_tail_min to $&mux_tail_max V"
  if iref_index eq 0
    let slot_delay_ps = 1e12*(slot_start[0] - clock_edge)
  end
  let settle_mid_pct = min(settle_mid_pct, settle_worst)
  let pulse_overlap_ps = max(pulse_overlap_ps, 1e12*pulse_overlap)
  let pulse_edge_ps = max(pulse_edge_ps, 1e12*pulse_edge)
  let swing_mv = min(swing_mv, 1000*swing_worst)
  let hbt_vce_max_v = max(hbt_vce_max_v, vce_now)
  let vbc_max_v = max(vbc_max_v, vbc_now)
  let hv_tail_max_v = max(hv_tail_max_v, max(mux_tail_max, pulse_tail_max))
  let hv_tail_min_v = min(hv_tail_min_v, min(mux_tail_min, pulse_tail_min))
  let iref_index = iref_index + 1
end

print slot_delay_ps settle_mid_pct pulse_overlap_ps pulse_edge_ps swing_mv
print hbt_vce_max_v vbc_max_v hv_tail_max_v hv_tail_min_v
.endc
.end
