* driver bench

.include circuits/tx_driver.spice
.include build/channels/ch_long.spice

* mode and presets
.param static=1 level=3 pattern=1 run_pre=1 run_main=1 run_post=1 rfar=100 term_code=8
.param mpre_units=0 mmain_units=16 mpost_units=0 lpre_units=0 lmain_units=15 lpost_units=0
.param mpre_fine=0 mmain_fine=0 mpost_fine=0 lpre_fine=0 lmain_fine=16 lpost_fine=0
.param mdump_units=0 ldump_units=0
.param msign={2*floor(level/2) - 1} lsign={2*(level - 2*floor(level/2)) - 1}

* supplies and bias
* Keep the supply nets apart from the corner parameters vcc and vdd. ngspice put the
* parameter's text in place of a net of the same name on the driver's long instance line.
Vcc supply_vcc 0 {vcc}
Vdd supply_vdd 0 {vdd}
Iref supply_vdd iref 100u
Xbias iref vbn vbq vcas vmid supply_vcc supply_vdd 0 bias

* hv tail reference until the bias block carries vbh
Iref_hv supply_vdd vbh 100u
XMref_hv vbh vbh 0 0 sg13_hv_nmos w=20u l=0.5u ng=4

* data patterns, +1 or -1 per tap
* Pattern 1 is a lone level 3 among level 0, pattern 2 walks every transition.
Vpulse_mpre pulse_mpre 0 pwl(0.00p 1 329.15p 1 370.85p -1 391.65p -1 433.35p 1)
Vwalk_mpre walk_mpre 0 pwl(0.00p 1 141.65p 1 183.35p -1 266.65p -1 308.35p 1 391.65p 1 433.35p -1 516.65p -1 558.35p 1 641.65p 1 683.35p -1 704.15p -1 745.85p 1 766.65p 1 808.35p -1 829.15p -1 870.85p 1 954.15p 1 995.85p -1)
Vpulse_mmain pulse_mmain 0 pwl(0.00p -1 391.65p -1 433.35p 1 454.15p 1 495.85p -1)
Vwalk_mmain walk_mmain 0 pwl(0.00p -1 204.15p -1 245.85p 1 329.15p 1 370.85p -1 454.15p -1 495.85p 1 579.15p 1 620.85p -1 704.15p -1 745.85p 1 766.65p 1 808.35p -1 829.15p -1 870.85p 1 891.65p 1 933.35p -1 1016.65p -1 1058.35p 1)
Vpulse_mpost pulse_mpost 0 pwl(0.00p 1 454.15p 1 495.85p -1 516.65p -1 558.35p 1)
Vwalk_mpost walk_mpost 0 pwl(0.00p 1 266.65p 1 308.35p -1 391.65p -1 433.35p 1 516.65p 1 558.35p -1 641.65p -1 683.35p 1 766.65p 1 808.35p -1 829.15p -1 870.85p 1 891.65p 1 933.35p -1 954.15p -1 995.85p 1 1079.15p 1 1120.85p -1)
Vpulse_lpre pulse_lpre 0 pwl(0.00p 1 329.15p 1 370.85p -1 391.65p -1 433.35p 1)
Vwalk_lpre walk_lpre 0 pwl(0.00p 1 141.65p 1 183.35p -1 266.65p -1 308.35p 1 329.15p 1 370.85p -1 391.65p -1 433.35p 1 454.15p 1 495.85p -1 579.15p -1 620.85p 1 704.15p 1 745.85p -1 829.15p -1 870.85p 1)
Vpulse_lmain pulse_lmain 0 pwl(0.00p -1 391.65p -1 433.35p 1 454.15p 1 495.85p -1)
Vwalk_lmain walk_lmain 0 pwl(0.00p -1 204.15p -1 245.85p 1 329.15p 1 370.85p -1 391.65p -1 433.35p 1 454.15p 1 495.85p -1 516.65p -1 558.35p 1 641.65p 1 683.35p -1 766.65p -1 808.35p 1 891.65p 1 933.35p -1)
Vpulse_lpost pulse_lpost 0 pwl(0.00p 1 454.15p 1 495.85p -1 516.65p -1 558.35p 1)
Vwalk_lpost walk_lpost 0 pwl(0.00p 1 266.65p 1 308.35p -1 391.65p -1 433.35p 1 454.15p 1 495.85p -1 516.65p -1 558.35p 1 579.15p 1 620.85p -1 704.15p -1 745.85p 1 829.15p 1 870.85p -1 954.15p -1 995.85p 1)

* H-level inputs through 50 ohm
* A tap whose run flag is 0 holds its value from the all-zero state, for superposition.
Bdata_mprep source_mprep 0 V = {vcc} - 0.15 + 0.15*({static}*(-1)*{msign} + (1-{static})*({run_pre}*({pattern}*v(pulse_mpre) + (1-{pattern})*v(walk_mpre)) + (1-{run_pre})*(1)))
Bdata_mpren source_mpren 0 V = {vcc} - 0.15 - 0.15*({static}*(-1)*{msign} + (1-{static})*({run_pre}*({pattern}*v(pulse_mpre) + (1-{pattern})*v(walk_mpre)) + (1-{run_pre})*(1)))
Rdata_mprep source_mprep mprep 50
Rdata_mpren source_mpren mpren 50
Bdata_mmainp source_mmainp 0 V = {vcc} - 0.15 + 0.15*({static}*{msign} + (1-{static})*({run_main}*({pattern}*v(pulse_mmain) + (1-{pattern})*v(walk_mmain)) + (1-{run_main})*(-1)))
Bdata_mmainn source_mmainn 0 V = {vcc} - 0.15 - 0.15*({static}*{msign} + (1-{static})*({run_main}*({pattern}*v(pulse_mmain) + (1-{pattern})*v(walk_mmain)) + (1-{run_main})*(-1)))
Rdata_mmainp source_mmainp mmainp 50
Rdata_mmainn source_mmainn mmainn 50
Bdata_mpostp source_mpostp 0 V = {vcc} - 0.15 + 0.15*({static}*(-1)*{msign} + (1-{static})*({run_post}*({pattern}*v(pulse_mpost) + (1-{pattern})*v(walk_mpost)) + (1-{run_post})*(1)))
Bdata_mpostn source_mpostn 0 V = {vcc} - 0.15 - 0.15*({static}*(-1)*{msign} + (1-{static})*({run_post}*({pattern}*v(pulse_mpost) + (1-{pattern})*v(walk_mpost)) + (1-{run_post})*(1)))
Rdata_mpostp source_mpostp mpostp 50
Rdata_mpostn source_mpostn mpostn 50
Bdata_lprep source_lprep 0 V = {vcc} - 0.15 + 0.15*({static}*(-1)*{lsign} + (1-{static})*({run_pre}*({pattern}*v(pulse_lpre) + (1-{pattern})*v(walk_lpre)) + (1-{run_pre})*(1)))
Bdata_lpren source_lpren 0 V = {vcc} - 0.15 - 0.15*({static}*(-1)*{lsign} + (1-{static})*({run_pre}*({pattern}*v(pulse_lpre) + (1-{pattern})*v(walk_lpre)) + (1-{run_pre})*(1)))
Rdata_lprep source_lprep lprep 50
Rdata_lpren source_lpren lpren 50
Bdata_lmainp source_lmainp 0 V = {vcc} - 0.15 + 0.15*({static}*{lsign} + (1-{static})*({run_main}*({pattern}*v(pulse_lmain) + (1-{pattern})*v(walk_lmain)) + (1-{run_main})*(-1)))
Bdata_lmainn source_lmainn 0 V = {vcc} - 0.15 - 0.15*({static}*{lsign} + (1-{static})*({run_main}*({pattern}*v(pulse_lmain) + (1-{pattern})*v(walk_lmain)) + (1-{run_main})*(-1)))
Rdata_lmainp source_lmainp lmainp 50
Rdata_lmainn source_lmainn lmainn 50
Bdata_lpostp source_lpostp 0 V = {vcc} - 0.15 + 0.15*({static}*(-1)*{lsign} + (1-{static})*({run_post}*({pattern}*v(pulse_lpost) + (1-{pattern})*v(walk_lpost)) + (1-{run_post})*(1)))
Bdata_lpostn source_lpostn 0 V = {vcc} - 0.15 - 0.15*({static}*(-1)*{lsign} + (1-{static})*({run_post}*({pattern}*v(pulse_lpost) + (1-{pattern})*v(walk_lpost)) + (1-{run_post})*(1)))
Rdata_lpostp source_lpostp lpostp 50
Rdata_lpostn source_lpostn lpostn 50

* static codes through 50 ohm
Vcode_mpre_t0 code_mpre_t0 0 {vdd*min(max(mpre_units-0,0),1)}
Rcode_mpre_t0 code_mpre_t0 mpre_t0 50
Vcode_mpre_t1 code_mpre_t1 0 {vdd*min(max(mpre_units-1,0),1)}
Rcode_mpre_t1 code_mpre_t1 mpre_t1 50
Vcode_mpre_t2 code_mpre_t2 0 {vdd*min(max(mpre_units-2,0),1)}
Rcode_mpre_t2 code_mpre_t2 mpre_t2 50
Vcode_mpre_f0 code_mpre_f0 0 {vdd*(floor(mpre_fine/1) - 2*floor(mpre_fine/2))}
Rcode_mpre_f0 code_mpre_f0 mpre_f0 50
Vcode_mpre_f1 code_mpre_f1 0 {vdd*(floor(mpre_fine/2) - 2*floor(mpre_fine/4))}
Rcode_mpre_f1 code_mpre_f1 mpre_f1 50
Vcode_mpre_f2 code_mpre_f2 0 {vdd*(floor(mpre_fine/4) - 2*floor(mpre_fine/8))}
Rcode_mpre_f2 code_mpre_f2 mpre_f2 50
Vcode_mpre_f3 code_mpre_f3 0 {vdd*(floor(mpre_fine/8) - 2*floor(mpre_fine/16))}
Rcode_mpre_f3 code_mpre_f3 mpre_f3 50
Vcode_mpre_f4 code_mpre_f4 0 {vdd*(floor(mpre_fine/16) - 2*floor(mpre_fine/32))}
Rcode_mpre_f4 code_mpre_f4 mpre_f4 50
Vcode_mmain_t0 code_mmain_t0 0 {vdd*min(max(mmain_units-0,0),1)}
Rcode_mmain_t0 code_mmain_t0 mmain_t0 50
Vcode_mmain_t1 code_mmain_t1 0 {vdd*min(max(mmain_units-1,0),1)}
Rcode_mmain_t1 code_mmain_t1 mmain_t1 50
Vcode_mmain_t2 code_mmain_t2 0 {vdd*min(max(mmain_units-2,0),1)}
Rcode_mmain_t2 code_mmain_t2 mmain_t2 50
Vcode_mmain_t3 code_mmain_t3 0 {vdd*min(max(mmain_units-3,0),1)}
Rcode_mmain_t3 code_mmain_t3 mmain_t3 50
Vcode_mmain_t4 code_mmain_t4 0 {vdd*min(max(mmain_units-4,0),1)}
Rcode_mmain_t4 code_mmain_t4 mmain_t4 50
Vcode_mmain_t5 code_mmain_t5 0 {vdd*min(max(mmain_units-5,0),1)}
Rcode_mmain_t5 code_mmain_t5 mmain_t5 50
Vcode_mmain_t6 code_mmain_t6 0 {vdd*min(max(mmain_units-6,0),1)}
Rcode_mmain_t6 code_mmain_t6 mmain_t6 50
Vcode_mmain_t7 code_mmain_t7 0 {vdd*min(max(mmain_units-7,0),1)}
Rcode_mmain_t7 code_mmain_t7 mmain_t7 50
Vcode_mmain_t8 code_mmain_t8 0 {vdd*min(max(mmain_units-8,0),1)}
Rcode_mmain_t8 code_mmain_t8 mmain_t8 50
Vcode_mmain_t9 code_mmain_t9 0 {vdd*min(max(mmain_units-9,0),1)}
Rcode_mmain_t9 code_mmain_t9 mmain_t9 50
Vcode_mmain_t10 code_mmain_t10 0 {vdd*min(max(mmain_units-10,0),1)}
Rcode_mmain_t10 code_mmain_t10 mmain_t10 50
Vcode_mmain_t11 code_mmain_t11 0 {vdd*min(max(mmain_units-11,0),1)}
Rcode_mmain_t11 code_mmain_t11 mmain_t11 50
Vcode_mmain_t12 code_mmain_t12 0 {vdd*min(max(mmain_units-12,0),1)}
Rcode_mmain_t12 code_mmain_t12 mmain_t12 50
Vcode_mmain_t13 code_mmain_t13 0 {vdd*min(max(mmain_units-13,0),1)}
Rcode_mmain_t13 code_mmain_t13 mmain_t13 50
Vcode_mmain_t14 code_mmain_t14 0 {vdd*min(max(mmain_units-14,0),1)}
Rcode_mmain_t14 code_mmain_t14 mmain_t14 50
Vcode_mmain_t15 code_mmain_t15 0 {vdd*min(max(mmain_units-15,0),1)}
Rcode_mmain_t15 code_mmain_t15 mmain_t15 50
Vcode_mmain_f0 code_mmain_f0 0 {vdd*(floor(mmain_fine/1) - 2*floor(mmain_fine/2))}
Rcode_mmain_f0 code_mmain_f0 mmain_f0 50
Vcode_mmain_f1 code_mmain_f1 0 {vdd*(floor(mmain_fine/2) - 2*floor(mmain_fine/4))}
Rcode_mmain_f1 code_mmain_f1 mmain_f1 50
Vcode_mmain_f2 code_mmain_f2 0 {vdd*(floor(mmain_fine/4) - 2*floor(mmain_fine/8))}
Rcode_mmain_f2 code_mmain_f2 mmain_f2 50
Vcode_mmain_f3 code_mmain_f3 0 {vdd*(floor(mmain_fine/8) - 2*floor(mmain_fine/16))}
Rcode_mmain_f3 code_mmain_f3 mmain_f3 50
Vcode_mmain_f4 code_mmain_f4 0 {vdd*(floor(mmain_fine/16) - 2*floor(mmain_fine/32))}
Rcode_mmain_f4 code_mmain_f4 mmain_f4 50
Vcode_mpost_t0 code_mpost_t0 0 {vdd*min(max(mpost_units-0,0),1)}
Rcode_mpost_t0 code_mpost_t0 mpost_t0 50
Vcode_mpost_t1 code_mpost_t1 0 {vdd*min(max(mpost_units-1,0),1)}
Rcode_mpost_t1 code_mpost_t1 mpost_t1 50
Vcode_mpost_t2 code_mpost_t2 0 {vdd*min(max(mpost_units-2,0),1)}
Rcode_mpost_t2 code_mpost_t2 mpost_t2 50
Vcode_mpost_t3 code_mpost_t3 0 {vdd*min(max(mpost_units-3,0),1)}
Rcode_mpost_t3 code_mpost_t3 mpost_t3 50
Vcode_mpost_t4 code_mpost_t4 0 {vdd*min(max(mpost_units-4,0),1)}
Rcode_mpost_t4 code_mpost_t4 mpost_t4 50
Vcode_mpost_t5 code_mpost_t5 0 {vdd*min(max(mpost_units-5,0),1)}
Rcode_mpost_t5 code_mpost_t5 mpost_t5 50
Vcode_mpost_f0 code_mpost_f0 0 {vdd*(floor(mpost_fine/1) - 2*floor(mpost_fine/2))}
Rcode_mpost_f0 code_mpost_f0 mpost_f0 50
Vcode_mpost_f1 code_mpost_f1 0 {vdd*(floor(mpost_fine/2) - 2*floor(mpost_fine/4))}
Rcode_mpost_f1 code_mpost_f1 mpost_f1 50
Vcode_mpost_f2 code_mpost_f2 0 {vdd*(floor(mpost_fine/4) - 2*floor(mpost_fine/8))}
Rcode_mpost_f2 code_mpost_f2 mpost_f2 50
Vcode_mpost_f3 code_mpost_f3 0 {vdd*(floor(mpost_fine/8) - 2*floor(mpost_fine/16))}
Rcode_mpost_f3 code_mpost_f3 mpost_f3 50
Vcode_mpost_f4 code_mpost_f4 0 {vdd*(floor(mpost_fine/16) - 2*floor(mpost_fine/32))}
Rcode_mpost_f4 code_mpost_f4 mpost_f4 50
Vcode_lpre_t0 code_lpre_t0 0 {vdd*min(max(lpre_units-0,0),1)}
Rcode_lpre_t0 code_lpre_t0 lpre_t0 50
Vcode_lpre_t1 code_lpre_t1 0 {vdd*min(max(lpre_units-1,0),1)}
Rcode_lpre_t1 code_lpre_t1 lpre_t1 50
Vcode_lpre_t2 code_lpre_t2 0 {vdd*min(max(lpre_units-2,0),1)}
Rcode_lpre_t2 code_lpre_t2 lpre_t2 50
Vcode_lpre_f0 code_lpre_f0 0 {vdd*(floor(lpre_fine/1) - 2*floor(lpre_fine/2))}
Rcode_lpre_f0 code_lpre_f0 lpre_f0 50
Vcode_lpre_f1 code_lpre_f1 0 {vdd*(floor(lpre_fine/2) - 2*floor(lpre_fine/4))}
Rcode_lpre_f1 code_lpre_f1 lpre_f1 50
Vcode_lpre_f2 code_lpre_f2 0 {vdd*(floor(lpre_fine/4) - 2*floor(lpre_fine/8))}
Rcode_lpre_f2 code_lpre_f2 lpre_f2 50
Vcode_lpre_f3 code_lpre_f3 0 {vdd*(floor(lpre_fine/8) - 2*floor(lpre_fine/16))}
Rcode_lpre_f3 code_lpre_f3 lpre_f3 50
Vcode_lpre_f4 code_lpre_f4 0 {vdd*(floor(lpre_fine/16) - 2*floor(lpre_fine/32))}
Rcode_lpre_f4 code_lpre_f4 lpre_f4 50
Vcode_lmain_t0 code_lmain_t0 0 {vdd*min(max(lmain_units-0,0),1)}
Rcode_lmain_t0 code_lmain_t0 lmain_t0 50
Vcode_lmain_t1 code_lmain_t1 0 {vdd*min(max(lmain_units-1,0),1)}
Rcode_lmain_t1 code_lmain_t1 lmain_t1 50
Vcode_lmain_t2 code_lmain_t2 0 {vdd*min(max(lmain_units-2,0),1)}
Rcode_lmain_t2 code_lmain_t2 lmain_t2 50
Vcode_lmain_t3 code_lmain_t3 0 {vdd*min(max(lmain_units-3,0),1)}
Rcode_lmain_t3 code_lmain_t3 lmain_t3 50
Vcode_lmain_t4 code_lmain_t4 0 {vdd*min(max(lmain_units-4,0),1)}
Rcode_lmain_t4 code_lmain_t4 lmain_t4 50
Vcode_lmain_t5 code_lmain_t5 0 {vdd*min(max(lmain_units-5,0),1)}
Rcode_lmain_t5 code_lmain_t5 lmain_t5 50
Vcode_lmain_t6 code_lmain_t6 0 {vdd*min(max(lmain_units-6,0),1)}
Rcode_lmain_t6 code_lmain_t6 lmain_t6 50
Vcode_lmain_t7 code_lmain_t7 0 {vdd*min(max(lmain_units-7,0),1)}
Rcode_lmain_t7 code_lmain_t7 lmain_t7 50
Vcode_lmain_t8 code_lmain_t8 0 {vdd*min(max(lmain_units-8,0),1)}
Rcode_lmain_t8 code_lmain_t8 lmain_t8 50
Vcode_lmain_t9 code_lmain_t9 0 {vdd*min(max(lmain_units-9,0),1)}
Rcode_lmain_t9 code_lmain_t9 lmain_t9 50
Vcode_lmain_t10 code_lmain_t10 0 {vdd*min(max(lmain_units-10,0),1)}
Rcode_lmain_t10 code_lmain_t10 lmain_t10 50
Vcode_lmain_t11 code_lmain_t11 0 {vdd*min(max(lmain_units-11,0),1)}
Rcode_lmain_t11 code_lmain_t11 lmain_t11 50
Vcode_lmain_t12 code_lmain_t12 0 {vdd*min(max(lmain_units-12,0),1)}
Rcode_lmain_t12 code_lmain_t12 lmain_t12 50
Vcode_lmain_t13 code_lmain_t13 0 {vdd*min(max(lmain_units-13,0),1)}
Rcode_lmain_t13 code_lmain_t13 lmain_t13 50
Vcode_lmain_t14 code_lmain_t14 0 {vdd*min(max(lmain_units-14,0),1)}
Rcode_lmain_t14 code_lmain_t14 lmain_t14 50
Vcode_lmain_t15 code_lmain_t15 0 {vdd*min(max(lmain_units-15,0),1)}
Rcode_lmain_t15 code_lmain_t15 lmain_t15 50
Vcode_lmain_f0 code_lmain_f0 0 {vdd*(floor(lmain_fine/1) - 2*floor(lmain_fine/2))}
Rcode_lmain_f0 code_lmain_f0 lmain_f0 50
Vcode_lmain_f1 code_lmain_f1 0 {vdd*(floor(lmain_fine/2) - 2*floor(lmain_fine/4))}
Rcode_lmain_f1 code_lmain_f1 lmain_f1 50
Vcode_lmain_f2 code_lmain_f2 0 {vdd*(floor(lmain_fine/4) - 2*floor(lmain_fine/8))}
Rcode_lmain_f2 code_lmain_f2 lmain_f2 50
Vcode_lmain_f3 code_lmain_f3 0 {vdd*(floor(lmain_fine/8) - 2*floor(lmain_fine/16))}
Rcode_lmain_f3 code_lmain_f3 lmain_f3 50
Vcode_lmain_f4 code_lmain_f4 0 {vdd*(floor(lmain_fine/16) - 2*floor(lmain_fine/32))}
Rcode_lmain_f4 code_lmain_f4 lmain_f4 50
Vcode_lpost_t0 code_lpost_t0 0 {vdd*min(max(lpost_units-0,0),1)}
Rcode_lpost_t0 code_lpost_t0 lpost_t0 50
Vcode_lpost_t1 code_lpost_t1 0 {vdd*min(max(lpost_units-1,0),1)}
Rcode_lpost_t1 code_lpost_t1 lpost_t1 50
Vcode_lpost_t2 code_lpost_t2 0 {vdd*min(max(lpost_units-2,0),1)}
Rcode_lpost_t2 code_lpost_t2 lpost_t2 50
Vcode_lpost_t3 code_lpost_t3 0 {vdd*min(max(lpost_units-3,0),1)}
Rcode_lpost_t3 code_lpost_t3 lpost_t3 50
Vcode_lpost_t4 code_lpost_t4 0 {vdd*min(max(lpost_units-4,0),1)}
Rcode_lpost_t4 code_lpost_t4 lpost_t4 50
Vcode_lpost_t5 code_lpost_t5 0 {vdd*min(max(lpost_units-5,0),1)}
Rcode_lpost_t5 code_lpost_t5 lpost_t5 50
Vcode_lpost_f0 code_lpost_f0 0 {vdd*(floor(lpost_fine/1) - 2*floor(lpost_fine/2))}
Rcode_lpost_f0 code_lpost_f0 lpost_f0 50
Vcode_lpost_f1 code_lpost_f1 0 {vdd*(floor(lpost_fine/2) - 2*floor(lpost_fine/4))}
Rcode_lpost_f1 code_lpost_f1 lpost_f1 50
Vcode_lpost_f2 code_lpost_f2 0 {vdd*(floor(lpost_fine/4) - 2*floor(lpost_fine/8))}
Rcode_lpost_f2 code_lpost_f2 lpost_f2 50
Vcode_lpost_f3 code_lpost_f3 0 {vdd*(floor(lpost_fine/8) - 2*floor(lpost_fine/16))}
Rcode_lpost_f3 code_lpost_f3 lpost_f3 50
Vcode_lpost_f4 code_lpost_f4 0 {vdd*(floor(lpost_fine/16) - 2*floor(lpost_fine/32))}
Rcode_lpost_f4 code_lpost_f4 lpost_f4 50
Vcode_mdump_t0 code_mdump_t0 0 {vdd*min(max(mdump_units-0,0),1)}
Rcode_mdump_t0 code_mdump_t0 mdump_t0 50
Vcode_mdump_t1 code_mdump_t1 0 {vdd*min(max(mdump_units-1,0),1)}
Rcode_mdump_t1 code_mdump_t1 mdump_t1 50
Vcode_mdump_t2 code_mdump_t2 0 {vdd*min(max(mdump_units-2,0),1)}
Rcode_mdump_t2 code_mdump_t2 mdump_t2 50
Vcode_mdump_t3 code_mdump_t3 0 {vdd*min(max(mdump_units-3,0),1)}
Rcode_mdump_t3 code_mdump_t3 mdump_t3 50
Vcode_mdump_t4 code_mdump_t4 0 {vdd*min(max(mdump_units-4,0),1)}
Rcode_mdump_t4 code_mdump_t4 mdump_t4 50
Vcode_mdump_t5 code_mdump_t5 0 {vdd*min(max(mdump_units-5,0),1)}
Rcode_mdump_t5 code_mdump_t5 mdump_t5 50
Vcode_mdump_t6 code_mdump_t6 0 {vdd*min(max(mdump_units-6,0),1)}
Rcode_mdump_t6 code_mdump_t6 mdump_t6 50
Vcode_mdump_t7 code_mdump_t7 0 {vdd*min(max(mdump_units-7,0),1)}
Rcode_mdump_t7 code_mdump_t7 mdump_t7 50
Vcode_ldump_t0 code_ldump_t0 0 {vdd*min(max(ldump_units-0,0),1)}
Rcode_ldump_t0 code_ldump_t0 ldump_t0 50
Vcode_ldump_t1 code_ldump_t1 0 {vdd*min(max(ldump_units-1,0),1)}
Rcode_ldump_t1 code_ldump_t1 ldump_t1 50
Vcode_ldump_t2 code_ldump_t2 0 {vdd*min(max(ldump_units-2,0),1)}
Rcode_ldump_t2 code_ldump_t2 ldump_t2 50
Vcode_ldump_t3 code_ldump_t3 0 {vdd*min(max(ldump_units-3,0),1)}
Rcode_ldump_t3 code_ldump_t3 ldump_t3 50
Vcode_ldump_t4 code_ldump_t4 0 {vdd*min(max(ldump_units-4,0),1)}
Rcode_ldump_t4 code_ldump_t4 ldump_t4 50
Vcode_ldump_t5 code_ldump_t5 0 {vdd*min(max(ldump_units-5,0),1)}
Rcode_ldump_t5 code_ldump_t5 ldump_t5 50
Vcode_ldump_t6 code_ldump_t6 0 {vdd*min(max(ldump_units-6,0),1)}
Rcode_ldump_t6 code_ldump_t6 ldump_t6 50
Vcode_ldump_t7 code_ldump_t7 0 {vdd*min(max(ldump_units-7,0),1)}
Rcode_ldump_t7 code_ldump_t7 ldump_t7 50
Vcode_term0 code_term0 0 {vdd*(floor(term_code/1) - 2*floor(term_code/2))}
Rcode_term0 code_term0 term0 50
Vcode_term1 code_term1 0 {vdd*(floor(term_code/2) - 2*floor(term_code/4))}
Rcode_term1 code_term1 term1 50
Vcode_term2 code_term2 0 {vdd*(floor(term_code/4) - 2*floor(term_code/8))}
Rcode_term2 code_term2 term2 50
Vcode_term3 code_term3 0 {vdd*(floor(term_code/8) - 2*floor(term_code/16))}
Rcode_term3 code_term3 term3 50

* driver
Xdriver mprep mpren mmainp mmainn mpostp mpostn lprep lpren lmainp lmainn lpostp lpostn
+ mpre_t0 mpre_t1 mpre_t2
+ mmain_t0 mmain_t1 mmain_t2 mmain_t3 mmain_t4 mmain_t5 mmain_t6 mmain_t7 mmain_t8 mmain_t9 mmain_t10 mmain_t11 mmain_t12 mmain_t13 mmain_t14 mmain_t15
+ mpost_t0 mpost_t1 mpost_t2 mpost_t3 mpost_t4 mpost_t5
+ lpre_t0 lpre_t1 lpre_t2
+ lmain_t0 lmain_t1 lmain_t2 lmain_t3 lmain_t4 lmain_t5 lmain_t6 lmain_t7 lmain_t8 lmain_t9 lmain_t10 lmain_t11 lmain_t12 lmain_t13 lmain_t14 lmain_t15
+ lpost_t0 lpost_t1 lpost_t2 lpost_t3 lpost_t4 lpost_t5
+ mpre_f0 mpre_f1 mpre_f2 mpre_f3 mpre_f4
+ mmain_f0 mmain_f1 mmain_f2 mmain_f3 mmain_f4
+ mpost_f0 mpost_f1 mpost_f2 mpost_f3 mpost_f4
+ lpre_f0 lpre_f1 lpre_f2 lpre_f3 lpre_f4
+ lmain_f0 lmain_f1 lmain_f2 lmain_f3 lmain_f4
+ lpost_f0 lpost_f1 lpost_f2 lpost_f3 lpost_f4
+ mdump_t0 mdump_t1 mdump_t2 mdump_t3 mdump_t4 mdump_t5 mdump_t6 mdump_t7
+ ldump_t0 ldump_t1 ldump_t2 ldump_t3 ldump_t4 ldump_t5 ldump_t6 ldump_t7
+ term0 term1 term2 term3 txp txn vbn vbh vbq vcas vmid supply_vcc supply_vdd 0 tx_driver

* long channel and far end, 100 ohm differential and 200 fF per side
Xchannel txp txn farp farn ch_long
Rfar farp farn {rfar}
Cfarp farp 0 200f
Cfarn farn 0 200f

* differential pad voltage for measurements
Bdiff vd 0 V = v(txp) - v(txn)
Rdiff vd 0 1meg

* termination test current
Itest txp 0 dc 0

.control
set num_threads=1
setplot const
set vce_max = 0
set tail_max = 0
set pre_tail_max = 0
let rterm = vector(16)
let levels = vector(4)

* sweep the termination code, far end open
echo driver: termination sweep
alterparam rfar=1e9
alterparam level=3
let code = 0
while code lt 16
  alterparam term_code=$&code
  reset
  dc itest 0 1m 1m
  let const.rterm[const.code] = (v(txp)[0] - v(txp)[1]) / 1m
  let const.code = const.code + 1
end
setplot const
let rterm_min_ohm = vecmin(rterm)
let rterm_max_ohm = vecmax(rterm)
let term_monotonic = 1
let best = 0
let code = 1
while code lt 16
  if rterm[code] le rterm[code - 1]
    let term_monotonic = 0
  end
  if abs(rterm[code] - 50) lt abs(rterm[best] - 50)
    let best = code
  end
  let code = code + 1
end
let term_code_best = best
let rterm_best_ohm = rterm[best]
print rterm
print rterm_min_ohm rterm_max_ohm term_monotonic term_code_best rterm_best_ohm

* settle the four levels with FFE off at the best code
echo driver: static levels, FFE off
alterparam rfar=100
alterparam term_code=$&best
let level = 0
while level lt 4
  alterparam level=$&level
  reset
  op
  let const.levels[const.level] = v(txp) - v(txn)
  let vce_now = vecmax((v(txn) - v(xdriver.mpre_emitter)) * (v(xdriver.mpre_basep) gt v(xdriver.mpre_basen)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let vce_now = vecmax((v(txp) - v(xdriver.mpre_emitter)) * (v(xdriver.mpre_basen) gt v(xdriver.mpre_basep)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let tail_now = vecmax(v(xdriver.mpre_emitter))
  if tail_now gt $tail_max
    set tail_max = $&tail_now
  end
  let vce_now = vecmax((v(txn) - v(xdriver.mmain_emitter)) * (v(xdriver.mmain_basep) gt v(xdriver.mmain_basen)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let vce_now = vecmax((v(txp) - v(xdriver.mmain_emitter)) * (v(xdriver.mmain_basen) gt v(xdriver.mmain_basep)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let tail_now = vecmax(v(xdriver.mmain_emitter))
  if tail_now gt $tail_max
    set tail_max = $&tail_now
  end
  let vce_now = vecmax((v(txn) - v(xdriver.mpost_emitter)) * (v(xdriver.mpost_basep) gt v(xdriver.mpost_basen)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let vce_now = vecmax((v(txp) - v(xdriver.mpost_emitter)) * (v(xdriver.mpost_basen) gt v(xdriver.mpost_basep)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let tail_now = vecmax(v(xdriver.mpost_emitter))
  if tail_now gt $tail_max
    set tail_max = $&tail_now
  end
  let vce_now = vecmax((v(txn) - v(xdriver.lpre_emitter)) * (v(xdriver.lpre_basep) gt v(xdriver.lpre_basen)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let vce_now = vecmax((v(txp) - v(xdriver.lpre_emitter)) * (v(xdriver.lpre_basen) gt v(xdriver.lpre_basep)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let tail_now = vecmax(v(xdriver.lpre_emitter))
  if tail_now gt $tail_max
    set tail_max = $&tail_now
  end
  let vce_now = vecmax((v(txn) - v(xdriver.lmain_emitter)) * (v(xdriver.lmain_basep) gt v(xdriver.lmain_basen)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let vce_now = vecmax((v(txp) - v(xdriver.lmain_emitter)) * (v(xdriver.lmain_basen) gt v(xdriver.lmain_basep)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let tail_now = vecmax(v(xdriver.lmain_emitter))
  if tail_now gt $tail_max
    set tail_max = $&tail_now
  end
  let vce_now = vecmax((v(txn) - v(xdriver.lpost_emitter)) * (v(xdriver.lpost_basep) gt v(xdriver.lpost_basen)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let vce_now = vecmax((v(txp) - v(xdriver.lpost_emitter)) * (v(xdriver.lpost_basen) gt v(xdriver.lpost_basep)))
  if vce_now gt $vce_max
    set vce_max = $&vce_now
  end
  let tail_now = vecmax(v(xdriver.lpost_emitter))
  if tail_now gt $tail_max
    set tail_max = $&tail_now
  end
  let pre_now = vecmax(v(xdriver.xpre_mpre.tail))
  if pre_now gt $pre_tail_max
    set pre_tail_max = $&pre_now
  end
  let pre_now = vecmax(v(xdriver.xpre_mmain.tail))
  if pre_now gt $pre_tail_max
    set pre_tail_max = $&pre_now
  end
  let pre_now = vecmax(v(xdriver.xpre_mpost.tail))
  if pre_now gt $pre_tail_max
    set pre_tail_max = $&pre_now
  end
  let pre_now = vecmax(v(xdriver.xpre_lpre.tail))
  if pre_now gt $pre_tail_max
    set pre_tail_max = $&pre_now
  end
  let pre_now = vecmax(v(xdriver.xpre_lmain.tail))
  if pre_now gt $pre_tail_max
    set pre_tail_max = $&pre_now
  end
  let pre_now = vecmax(v(xdriver.xpre_lpost.tail))
  if pre_now gt $pre_tail_max
    set pre_tail_max = $&pre_now
  end
  let const.level = const.level + 1
end
setplot const
let vmid = (levels[0] + levels[3]) / 2
let es1 = (levels[1] - vmid) / (levels[0] - vmid)
let es2 = (levels[2] - vmid) / (levels[3] - vmid)
let rlm_untrimmed = min(min(3*es1, 3*es2), min(2 - 3*es1, 2 - 3*es2))
let swing_mvppd = (levels[3] - levels[0]) * 1000
let level0_mv = levels[0] * 1000
let level1_mv = levels[1] * 1000
let level2_mv = levels[2] * 1000
let level3_mv = levels[3] * 1000
print level0_mv level1_mv level2_mv level3_mv swing_mvppd rlm_untrimmed

* walk every transition with FFE off
echo driver: transient, FFE off
alterparam static=0
alterparam pattern=0
reset
tran 0.5p 1.2n 0 1p
let vce_now = vecmax((v(txn) - v(xdriver.mpre_emitter)) * (v(xdriver.mpre_basep) gt v(xdriver.mpre_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.mpre_emitter)) * (v(xdriver.mpre_basen) gt v(xdriver.mpre_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let tail_now = vecmax(v(xdriver.mpre_emitter))
if tail_now gt $tail_max
  set tail_max = $&tail_now
end
let vce_now = vecmax((v(txn) - v(xdriver.mmain_emitter)) * (v(xdriver.mmain_basep) gt v(xdriver.mmain_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.mmain_emitter)) * (v(xdriver.mmain_basen) gt v(xdriver.mmain_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let tail_now = vecmax(v(xdriver.mmain_emitter))
if tail_now gt $tail_max
  set tail_max = $&tail_now
end
let vce_now = vecmax((v(txn) - v(xdriver.mpost_emitter)) * (v(xdriver.mpost_basep) gt v(xdriver.mpost_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.mpost_emitter)) * (v(xdriver.mpost_basen) gt v(xdriver.mpost_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let tail_now = vecmax(v(xdriver.mpost_emitter))
if tail_now gt $tail_max
  set tail_max = $&tail_now
end
let vce_now = vecmax((v(txn) - v(xdriver.lpre_emitter)) * (v(xdriver.lpre_basep) gt v(xdriver.lpre_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.lpre_emitter)) * (v(xdriver.lpre_basen) gt v(xdriver.lpre_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let tail_now = vecmax(v(xdriver.lpre_emitter))
if tail_now gt $tail_max
  set tail_max = $&tail_now
end
let vce_now = vecmax((v(txn) - v(xdriver.lmain_emitter)) * (v(xdriver.lmain_basep) gt v(xdriver.lmain_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.lmain_emitter)) * (v(xdriver.lmain_basen) gt v(xdriver.lmain_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let tail_now = vecmax(v(xdriver.lmain_emitter))
if tail_now gt $tail_max
  set tail_max = $&tail_now
end
let vce_now = vecmax((v(txn) - v(xdriver.lpost_emitter)) * (v(xdriver.lpost_basep) gt v(xdriver.lpost_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.lpost_emitter)) * (v(xdriver.lpost_basen) gt v(xdriver.lpost_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let tail_now = vecmax(v(xdriver.lpost_emitter))
if tail_now gt $tail_max
  set tail_max = $&tail_now
end
let pre_now = vecmax(v(xdriver.xpre_mpre.tail))
if pre_now gt $pre_tail_max
  set pre_tail_max = $&pre_now
end
let pre_now = vecmax(v(xdriver.xpre_mmain.tail))
if pre_now gt $pre_tail_max
  set pre_tail_max = $&pre_now
end
let pre_now = vecmax(v(xdriver.xpre_mpost.tail))
if pre_now gt $pre_tail_max
  set pre_tail_max = $&pre_now
end
let pre_now = vecmax(v(xdriver.xpre_lpre.tail))
if pre_now gt $pre_tail_max
  set pre_tail_max = $&pre_now
end
let pre_now = vecmax(v(xdriver.xpre_lmain.tail))
if pre_now gt $pre_tail_max
  set pre_tail_max = $&pre_now
end
let pre_now = vecmax(v(xdriver.xpre_lpost.tail))
if pre_now gt $pre_tail_max
  set pre_tail_max = $&pre_now
end
setplot const
let tail_vmax_ffe_off_v = $tail_max
let pre_tail_vmax_v = $pre_tail_max
print tail_vmax_ffe_off_v pre_tail_vmax_v

* long-channel preset, lone level 3
echo driver: transient, long-channel preset
alterparam pattern=1
alterparam mpre_units=1
alterparam mmain_units=11
alterparam mpost_units=4
alterparam lpre_units=1
alterparam lmain_units=10
alterparam lmain_fine=16
alterparam lpost_units=4
reset
tran 0.5p 800p 0 1p
let vce_now = vecmax((v(txn) - v(xdriver.mpre_emitter)) * (v(xdriver.mpre_basep) gt v(xdriver.mpre_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.mpre_emitter)) * (v(xdriver.mpre_basen) gt v(xdriver.mpre_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txn) - v(xdriver.mmain_emitter)) * (v(xdriver.mmain_basep) gt v(xdriver.mmain_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.mmain_emitter)) * (v(xdriver.mmain_basen) gt v(xdriver.mmain_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txn) - v(xdriver.mpost_emitter)) * (v(xdriver.mpost_basep) gt v(xdriver.mpost_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.mpost_emitter)) * (v(xdriver.mpost_basen) gt v(xdriver.mpost_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txn) - v(xdriver.lpre_emitter)) * (v(xdriver.lpre_basep) gt v(xdriver.lpre_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.lpre_emitter)) * (v(xdriver.lpre_basen) gt v(xdriver.lpre_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txn) - v(xdriver.lmain_emitter)) * (v(xdriver.lmain_basep) gt v(xdriver.lmain_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.lmain_emitter)) * (v(xdriver.lmain_basen) gt v(xdriver.lmain_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txn) - v(xdriver.lpost_emitter)) * (v(xdriver.lpost_basep) gt v(xdriver.lpost_basen)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
let vce_now = vecmax((v(txp) - v(xdriver.lpost_emitter)) * (v(xdriver.lpost_basen) gt v(xdriver.lpost_basep)))
if vce_now gt $vce_max
  set vce_max = $&vce_now
end
meas tran base_all find vd at=80p
meas tran peak_all max vd from=420p to=520p
let edge_level = base_all + 0.9*(peak_all - base_all)
meas tran time_rise when vd=edge_level rise=1 from=400p
meas tran time_fall when vd=edge_level fall=1 from=440p
let time_center = (time_rise + time_fall) / 2
set time_center = $&time_center
meas tran center_all find vd at=$time_center
set center_all = $&center_all
set peak_all = $&peak_all
set base_all = $&base_all
echo driver: pre tap alone
alterparam run_pre=1
alterparam run_main=0
alterparam run_post=0
reset
tran 0.5p 800p 0 1p
meas tran tap_center find vd at=$time_center
meas tran tap_base find vd at=80p
let tap_shift = tap_center - tap_base
set shift_pre = $&tap_shift
echo driver: main tap alone
alterparam run_pre=0
alterparam run_main=1
alterparam run_post=0
reset
tran 0.5p 800p 0 1p
meas tran tap_center find vd at=$time_center
meas tran tap_base find vd at=80p
let tap_shift = tap_center - tap_base
set shift_main = $&tap_shift
echo driver: post tap alone
alterparam run_pre=0
alterparam run_main=0
alterparam run_post=1
reset
tran 0.5p 800p 0 1p
meas tran tap_center find vd at=$time_center
meas tran tap_base find vd at=80p
let tap_shift = tap_center - tap_base
set shift_post = $&tap_shift
setplot const
let linear_sum = $base_all + $shift_pre + $shift_main + $shift_post
let compression_pct = 100 * (1 - ($center_all - $base_all) / (linear_sum - $base_all))
let peak_mv = $peak_all * 1000
let center_mv = $center_all * 1000
let linear_mv = linear_sum * 1000
print peak_mv center_mv linear_mv compression_pct
let vce_max_v = $vce_max
print vce_max_v
.endc

.end
