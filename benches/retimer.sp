* retimer capture window
.include circuits/tx_retimer.spice

* ck4_0 rises offset ps after ck2 at the pins, and the data lines change data_lead ps before it
.param offset=50 data_lead=125
.param ck2_start={(450-offset)*1p-41.67p} data_start={(450-offset-data_lead)*1p}
.param ck4_low={vcc-0.45} ck4_high={vcc-0.05}

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref 0 iref 100u
xbias iref vbn vbh vbq vcas vmid vcc vdd 0 bias
* Start the bias near its tt point, because from zero the operating point at slow does not converge.
.nodeset v(vbn)=0.6 v(vbq)=0.98 v(vcas)=1.9

* data lines, word k from 500k ps after data_start
* Line j carries bits 8k+j of a PRBS7 run from bit 55 and retimer line s bits 4k+s. A capture one
* ck4 or ck2 cycle off, or a swapped line, misses at least 3 of the 12 symbols a line compares in
* a six-word probe run, and 5 of 20 in the ten-word run at the centre.
vd0 source_d0 0 pwl(0 0
+ 458.33p 0 541.67p {vdd}  958.33p {vdd} 1041.67p 0  1458.33p 0 1541.67p 0
+ 1958.33p 0 2041.67p 0  2458.33p 0 2541.67p 0  2958.33p 0 3041.67p 0
+ 3458.33p 0 3541.67p {vdd}  3958.33p {vdd} 4041.67p {vdd}  4458.33p {vdd} 4541.67p 0
+ 4958.33p 0 5041.67p 0) td={data_start}
rd0 source_d0 d0 50
vd1 source_d1 0 pwl(0 0
+ 458.33p 0 541.67p 0  958.33p 0 1041.67p 0  1458.33p 0 1541.67p {vdd}
+ 1958.33p {vdd} 2041.67p {vdd}  2458.33p {vdd} 2541.67p {vdd}  2958.33p {vdd} 3041.67p {vdd}
+ 3458.33p {vdd} 3541.67p 0  3958.33p 0 4041.67p 0  4458.33p 0 4541.67p {vdd}
+ 4958.33p {vdd} 5041.67p 0) td={data_start}
rd1 source_d1 d1 50
vd2 source_d2 0 pwl(0 0
+ 458.33p 0 541.67p 0  958.33p 0 1041.67p 0  1458.33p 0 1541.67p {vdd}
+ 1958.33p {vdd} 2041.67p {vdd}  2458.33p {vdd} 2541.67p {vdd}  2958.33p {vdd} 3041.67p 0
+ 3458.33p 0 3541.67p {vdd}  3958.33p {vdd} 4041.67p 0  4458.33p 0 4541.67p {vdd}
+ 4958.33p {vdd} 5041.67p 0) td={data_start}
rd2 source_d2 d2 50
vd3 source_d3 0 pwl(0 0
+ 458.33p 0 541.67p 0  958.33p 0 1041.67p {vdd}  1458.33p {vdd} 1541.67p 0
+ 1958.33p 0 2041.67p 0  2458.33p 0 2541.67p 0  2958.33p 0 3041.67p 0
+ 3458.33p 0 3541.67p {vdd}  3958.33p {vdd} 4041.67p {vdd}  4458.33p {vdd} 4541.67p {vdd}
+ 4958.33p {vdd} 5041.67p 0) td={data_start}
rd3 source_d3 d3 50
vd4 source_d4 0 pwl(0 0
+ 458.33p 0 541.67p 0  958.33p 0 1041.67p 0  1458.33p 0 1541.67p {vdd}
+ 1958.33p {vdd} 2041.67p {vdd}  2458.33p {vdd} 2541.67p 0  2958.33p 0 3041.67p {vdd}
+ 3458.33p {vdd} 3541.67p {vdd}  3958.33p {vdd} 4041.67p 0  4458.33p 0 4541.67p {vdd}
+ 4958.33p {vdd} 5041.67p 0) td={data_start}
rd4 source_d4 d4 50
vd5 source_d5 0 pwl(0 0
+ 458.33p 0 541.67p {vdd}  958.33p {vdd} 1041.67p 0  1458.33p 0 1541.67p {vdd}
+ 1958.33p {vdd} 2041.67p {vdd}  2458.33p {vdd} 2541.67p 0  2958.33p 0 3041.67p 0
+ 3458.33p 0 3541.67p 0  3958.33p 0 4041.67p {vdd}  4458.33p {vdd} 4541.67p {vdd}
+ 4958.33p {vdd} 5041.67p 0) td={data_start}
rd5 source_d5 d5 50
vd6 source_d6 0 pwl(0 0
+ 458.33p 0 541.67p {vdd}  958.33p {vdd} 1041.67p {vdd}  1458.33p {vdd} 1541.67p 0
+ 1958.33p 0 2041.67p {vdd}  2458.33p {vdd} 2541.67p {vdd}  2958.33p {vdd} 3041.67p {vdd}
+ 3458.33p {vdd} 3541.67p 0  3958.33p 0 4041.67p 0  4458.33p 0 4541.67p {vdd}
+ 4958.33p {vdd} 5041.67p {vdd}) td={data_start}
rd6 source_d6 d6 50
vd7 source_d7 0 pwl(0 0
+ 458.33p 0 541.67p {vdd}  958.33p {vdd} 1041.67p 0  1458.33p 0 1541.67p {vdd}
+ 1958.33p {vdd} 2041.67p {vdd}  2458.33p {vdd} 2541.67p {vdd}  2958.33p {vdd} 3041.67p {vdd}
+ 3458.33p {vdd} 3541.67p {vdd}  3958.33p {vdd} 4041.67p {vdd}  4458.33p {vdd} 4541.67p {vdd}
+ 4958.33p {vdd} 5041.67p 0) td={data_start}
rd7 source_d7 d7 50

* ck2, with the wire and the other plane's receiver as its load
vck2 source_ck2 0 pulse(0 {vdd} {ck2_start} 83.33p 83.33p 166.67p 500p)
rck2 source_ck2 ck2 50
cck2 ck2 0 30f   ; wire, est.
xck2other ck2 other_p other_n vbn vcas vmid vcc vdd 0 cml_in
cotherp other_p 0 20f
cothern other_n 0 20f

* ck4 phases, ck4_0 rising at 450 ps
v0 source_0 0 pulse({ck4_low} {ck4_high} 429.17p 41.67p 41.67p 83.33p 250p)
v180 source_180 0 pulse({ck4_high} {ck4_low} 429.17p 41.67p 41.67p 83.33p 250p)
v90 source_90 0 pulse({ck4_low} {ck4_high} 491.67p 41.67p 41.67p 83.33p 250p)
v270 source_270 0 pulse({ck4_high} {ck4_low} 491.67p 41.67p 41.67p 83.33p 250p)
r0 source_0 ck4_0 50
r180 source_180 ck4_180 50
r90 source_90 ck4_90 50
r270 source_270 ck4_270 50
cck4_0 ck4_0 0 40f   ; wire, est.
cck4_180 ck4_180 0 40f   ; wire, est.
cck4_90 ck4_90 0 40f   ; wire, est.
cck4_270 ck4_270 0 40f   ; wire, est.

xretimer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4_0 ck4_90 ck4_180 ck4_270
+ l0p l0n l1p l1n l2p l2n l3p l3n vbn vbh vbq vcas vmid vcc vdd 0 tx_retimer

* line loads
* Each line feeds one data pair in each of the pre, main and post mux4, at its average 0.6 mA.
.subckt mux4_input p n vbn vcc vss
xqp vcc p emitter vss npn13G2 Nx=2 selft=0
xqn vcc n emitter vss npn13G2 Nx=2 selft=0
xtail emitter vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12
.ends mux4_input
xpre0 l0p l0n vbn vcc 0 mux4_input
xmain0 l0p l0n vbn vcc 0 mux4_input
xpost0 l0p l0n vbn vcc 0 mux4_input
cwire0p l0p 0 20f   ; wire, est.
cwire0n l0n 0 20f   ; wire, est.
xpre1 l1p l1n vbn vcc 0 mux4_input
xmain1 l1p l1n vbn vcc 0 mux4_input
xpost1 l1p l1n vbn vcc 0 mux4_input
cwire1p l1p 0 20f   ; wire, est.
cwire1n l1n 0 20f   ; wire, est.
xpre2 l2p l2n vbn vcc 0 mux4_input
xmain2 l2p l2n vbn vcc 0 mux4_input
xpost2 l2p l2n vbn vcc 0 mux4_input
cwire2p l2p 0 20f   ; wire, est.
cwire2n l2n 0 20f   ; wire, est.
xpre3 l3p l3n vbn vcc 0 mux4_input
xmain3 l3p l3n vbn vcc 0 mux4_input
xpost3 l3p l3n vbn vcc 0 mux4_input
cwire3p l3p 0 20f   ; wire, est.
cwire3n l3n 0 20f   ; wire, est.

.control
set num_threads=1

* expected symbols of l0, l1, l2 and l3, twenty each
compose expected values 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
+ 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
+ 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
+ 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0

* search state, offsets in ps
let top_pass = vector(4)*0
let top_fail = vector(4)*0 + 1000
let bottom_pass = vector(4)*0
let bottom_fail = vector(4)*0 - 1000
let failures = vector(4)*0
let centre_failures = vector(4)*0
let top_guess = 0
let bottom_guess = 0
let centre_guess = 0
let offset_now = 50
let side = 1
let words = 6
let runs = 0

* guess both edges from the capture timing at 50 ps
* Word 1 raises select0 on ck2 rising and drops it on ck2 falling, with one capture between.
echo retimer: timing run at 50 ps
* Keep steps at 2 ps, because 5 ps steps stall in the HBTs at the hot corner.
tran 2p 1.3n 0 2p
let select0 = v(xretimer.select0p) - v(xretimer.select0n)
let capture_clock = v(xretimer.low0) - v(xretimer.low180)
meas tran select_rise when select0=0 rise=1 from=800p > /dev/null
meas tran select_fall when select0=0 fall=1 from=800p > /dev/null
set rise_text = "$&select_rise"
meas tran capture_time when capture_clock=0 fall=1 from=$rise_text > /dev/null
let top_guess = 5*floor((50 + (select_fall - capture_time)*1e12)/5)
let bottom_guess = 5*ceil((50 - (capture_time - select_rise)*1e12)/5)
let centre_guess = 5*floor((top_guess + bottom_guess)/10)
let top_pass = top_pass + centre_guess
let bottom_pass = bottom_pass + centre_guess
let offset_now = top_guess
echo retimer: edges expected near "$&bottom_guess" and "$&top_guess" ps
if top_guess - bottom_guess lt 50
  echo retimer: no capture timing, search skipped
  let side = 4
end

while side lt 4
  set offset_text = "$&offset_now"
  echo retimer: offset $offset_text ps
  alterparam offset = $offset_text
  reset
  let stop = 1.3e-9 + 500e-12*words
  set stop_text = "$&stop"
  tran 2p $stop_text 0 2p

  * compare every symbol
  let line0 = v(l0p) - v(l0n)
  let line1 = v(l1p) - v(l1n)
  let line2 = v(l2p) - v(l2n)
  let line3 = v(l3p) - v(l3n)
  let failures = failures*0
  let s = 0
  while s lt 4
    set line_text = "$&s"
    let m = 0
    while m lt 2*words
      let sample_time = 1256.25e-12 + 62.5e-12*s + 250e-12*m
      set at_text = "$&sample_time"
      meas tran level find line$line_text at=$at_text > /dev/null
      let failures[s] = failures[s] + ((level gt 0) ne expected[20*s + m])
      let m = m + 1
    end
    let s = s + 1
  end
  let reached = time[length(time) - 1]
  if reached lt 0.999*$stop_text
    echo retimer: run stopped early and counts as failing
    let failures = failures + 1
  end
  echo retimer: symbol errors on l0 to l3 $&failures
  let runs = runs + 1

  * keep the outermost passing and innermost failing offsets
  let s = 0
  while s lt 4
    if failures[s] eq 0
      if offset_now gt top_pass[s]
        let top_pass[s] = offset_now
      end
      if offset_now lt bottom_pass[s]
        let bottom_pass[s] = offset_now
      end
    else
      if side eq 1
        if offset_now lt top_fail[s]
          let top_fail[s] = offset_now
        end
      end
      if side eq 2
        if offset_now gt bottom_fail[s]
          let bottom_fail[s] = offset_now
        end
      end
    end
    let s = s + 1
  end

  * step towards any line whose edge is not within 5 ps
  if side eq 3
    let centre_failures = failures
    let side = 4
  end
  if side eq 2
    let next = -1000
    let s = 0
    while s lt 4
      let gap = bottom_pass[s] - bottom_fail[s]
      if gap gt 5
        let candidate = bottom_pass[s] - 5
        if bottom_fail[s] gt -1000
          let candidate = bottom_fail[s] + 5
        end
        if candidate gt next
          let next = candidate
        end
      end
      let s = s + 1
    end
    if next gt -1000
      let offset_now = next
    else
      let offset_now = (vecmax(bottom_pass) + vecmin(top_pass))/2
      let words = 10
      let side = 3
    end
  end
  if side eq 1
    let next = 1000
    let s = 0
    while s lt 4
      let gap = top_fail[s] - top_pass[s]
      if gap gt 5
        let candidate = top_pass[s] + 5
        if top_fail[s] lt 1000
          let candidate = top_fail[s] - 5
        end
        if candidate lt next
          let next = candidate
        end
      end
      let s = s + 1
    end
    if next lt 1000
      let offset_now = next
    else
      let offset_now = bottom_guess
      let side = 2
    end
  end

  * go to the centre after twelve probes
  if runs ge 12
    if side lt 3
      echo retimer: probe limit reached, edges unresolved
      let offset_now = (vecmax(bottom_pass) + vecmin(top_pass))/2
      let words = 10
      let side = 3
    end
  end
end

* windows of each line and of all four
let windows = (top_pass - bottom_pass)*(centre_failures eq 0)
let window_l0_ps = windows[0]
let window_l1_ps = windows[1]
let window_l2_ps = windows[2]
let window_l3_ps = windows[3]
let pass_window_ps = vecmin(windows)
let window_low_ps = vecmax(bottom_pass)
let window_high_ps = vecmin(top_pass)
let best_offset_ps = offset_now

* line edges after the ck4_0 pin edge, each within 125 ps of its slot's start at tt
compose slot_start values 150 212.5 25 87.5
let edges = vector(4)*0
let ck4_difference = v(ck4_0) - v(ck4_180)
meas tran ck4_time when ck4_difference=0 rise=5 > /dev/null
set ck4_text = "$&ck4_time"
let s = 0
while s lt 4
  set line_text = "$&s"
  meas tran rise_time when line$line_text=0 rise=1 from=$ck4_text > /dev/null
  meas tran fall_time when line$line_text=0 fall=1 from=$ck4_text > /dev/null
  let rise_edge = (rise_time - ck4_time)*1e12
  let rise_edge = rise_edge - 250*floor((rise_edge - slot_start[s] + 125)/250)
  let fall_edge = (fall_time - ck4_time)*1e12
  let fall_edge = fall_edge - 250*floor((fall_edge - slot_start[s] + 125)/250)
  let edges[s] = rise_edge + (fall_edge - rise_edge)*(fall_edge lt rise_edge)
  echo retimer: line $line_text rises at "$&rise_edge" ps and falls at "$&fall_edge" ps
  let s = s + 1
end
let edge_l0_ps = edges[0]
let edge_l1_ps = edges[1]
let edge_l2_ps = edges[2]
let edge_l3_ps = edges[3]

* ck2 at the retimer's latches
let clock2 = v(xretimer.clock2p) - v(xretimer.clock2n)
meas tran ck2_top max v(xretimer.clock2p) from=1n > /dev/null
meas tran ck2_bottom min v(xretimer.clock2p) from=1n > /dev/null
let ck2_10 = ck2_bottom + 0.1*(ck2_top - ck2_bottom)
let ck2_90 = ck2_bottom + 0.9*(ck2_top - ck2_bottom)
set ck2_10_text = "$&ck2_10"
set ck2_90_text = "$&ck2_90"
meas tran ck2_rise_10 when v(xretimer.clock2p)=$ck2_10_text rise=3 > /dev/null
meas tran ck2_rise_90 when v(xretimer.clock2p)=$ck2_90_text rise=3 > /dev/null
let ck2_edge_ps = (ck2_rise_90 - ck2_rise_10)*1e12

* data timing at the ck2 latches
* Word 1 raises line 0 before ck2 rising, and word 2 drops line 5 after ck2 falling.
let received0 = v(xretimer.received0p) - v(xretimer.received0n)
let received5 = v(xretimer.received5p) - v(xretimer.received5n)
meas tran data_rise when received0=0 rise=1 > /dev/null
set data_text = "$&data_rise"
meas tran clock_rise when clock2=0 rise=1 from=$data_text > /dev/null
meas tran clock_fall when clock2=0 fall=1 from=$data_text > /dev/null
set clock_text = "$&clock_fall"
meas tran data_fall when received5=0 fall=1 from=$clock_text > /dev/null
let data_setup_ps = (clock_rise - data_rise)*1e12
let data_hold_ps = (data_fall - clock_fall)*1e12

* highest sg13_lv node
* Every sg13_lv NMOS body sits at vss, so its highest node gives its largest pair voltage. The PMOS
* inverters in cml_in see vdd at most.
let lv_peak_v = 0
foreach node xretimer.xck2in.drainp xretimer.xck2in.drainn xretimer.xck2in.source xck2other.drainp xck2other.drainn xretimer.xck2.tail
+ xretimer.xin0.drainp xretimer.xin0.drainn xretimer.xin1.drainp xretimer.xin1.drainn
+ xretimer.xin2.drainp xretimer.xin2.drainn xretimer.xin3.drainp xretimer.xin3.drainn
+ xretimer.xin4.drainp xretimer.xin4.drainn xretimer.xin5.drainp xretimer.xin5.drainn
+ xretimer.xin6.drainp xretimer.xin6.drainn xretimer.xin7.drainp xretimer.xin7.drainn
+ xretimer.xha0.tail xretimer.xhb0.tail xretimer.xsel0.tail xretimer.xcm0.tail xretimer.xcs0.tail
+ xretimer.xha1.tail xretimer.xhb1.tail xretimer.xsel1.tail xretimer.xcm1.tail xretimer.xcs1.tail
+ xretimer.xha2.tail xretimer.xhb2.tail xretimer.xsel2.tail xretimer.xcm2.tail xretimer.xcs2.tail
+ xretimer.xha3.tail xretimer.xhb3.tail xretimer.xsel3.tail xretimer.xcm3.tail xretimer.xcs3.tail
+ xretimer.xs1a.tail xretimer.xs2a.tail xretimer.xs2b.tail xretimer.xs3a.tail xretimer.xs3b.tail
+ xretimer.xs3c.tail
  let node_peak = vecmax(v($node))
  if node_peak gt lv_peak_v
    let lv_peak_v = node_peak
  end
end

print window_l0_ps window_l1_ps window_l2_ps window_l3_ps pass_window_ps
print window_low_ps window_high_ps best_offset_ps
print edge_l0_ps edge_l1_ps edge_l2_ps edge_l3_ps
print ck2_edge_ps data_setup_ps data_hold_ps lv_peak_v
.endc
.end
