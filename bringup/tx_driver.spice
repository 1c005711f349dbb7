* driver, behavioural
.subckt tx_driver
+ mprep mpren mmainp mmainn mpostp mpostn lprep lpren lmainp lmainn lpostp lpostn mpre_t0 mpre_t1
+ mpre_t2 mmain_t0 mmain_t1 mmain_t2 mmain_t3 mmain_t4 mmain_t5 mmain_t6 mmain_t7 mmain_t8 mmain_t9
+ mmain_t10 mmain_t11 mmain_t12 mmain_t13 mmain_t14 mmain_t15 mpost_t0 mpost_t1 mpost_t2 mpost_t3
+ mpost_t4 mpost_t5 lpre_t0 lpre_t1 lpre_t2 lmain_t0 lmain_t1 lmain_t2 lmain_t3 lmain_t4 lmain_t5
+ lmain_t6 lmain_t7 lmain_t8 lmain_t9 lmain_t10 lmain_t11 lmain_t12 lmain_t13 lmain_t14 lmain_t15
+ lpost_t0 lpost_t1 lpost_t2 lpost_t3 lpost_t4 lpost_t5 mpre_f0 mpre_f1 mpre_f2 mpre_f3 mpre_f4
+ mmain_f0 mmain_f1 mmain_f2 mmain_f3 mmain_f4 mpost_f0 mpost_f1 mpost_f2 mpost_f3 mpost_f4 lpre_f0
+ lpre_f1 lpre_f2 lpre_f3 lpre_f4 lmain_f0 lmain_f1 lmain_f2 lmain_f3 lmain_f4 lpost_f0 lpost_f1
+ lpost_f2 lpost_f3 lpost_f4
+ mdump_t0 mdump_t1 mdump_t2 mdump_t3 mdump_t4 mdump_t5 mdump_t6 mdump_t7
+ ldump_t0 ldump_t1 ldump_t2 ldump_t3 ldump_t4 ldump_t5 ldump_t6 ldump_t7
+ term0 term1 term2 term3 txp txn vbn vbh vbq vcas vmid vcc vdd vss

* Count the code pins, each on above half vdd
bmpre_units mpre_units vss v = high(V(mpre_t0, vss)) + high(V(mpre_t1, vss)) + high(V(mpre_t2, vss))
+ + (1*high(V(mpre_f0, vss)) + 2*high(V(mpre_f1, vss)) + 4*high(V(mpre_f2, vss)) + 8*high(V(mpre_f3, vss))
+ + 16*high(V(mpre_f4, vss))) / 16
bmmain_units mmain_units vss v = high(V(mmain_t0, vss)) + high(V(mmain_t1, vss)) + high(V(mmain_t2, vss))
+ + high(V(mmain_t3, vss)) + high(V(mmain_t4, vss)) + high(V(mmain_t5, vss)) + high(V(mmain_t6, vss))
+ + high(V(mmain_t7, vss)) + high(V(mmain_t8, vss)) + high(V(mmain_t9, vss)) + high(V(mmain_t10, vss))
+ + high(V(mmain_t11, vss)) + high(V(mmain_t12, vss)) + high(V(mmain_t13, vss)) + high(V(mmain_t14, vss))
+ + high(V(mmain_t15, vss)) + (1*high(V(mmain_f0, vss)) + 2*high(V(mmain_f1, vss))
+ + 4*high(V(mmain_f2, vss)) + 8*high(V(mmain_f3, vss)) + 16*high(V(mmain_f4, vss))) / 16
bmpost_units mpost_units vss v = high(V(mpost_t0, vss)) + high(V(mpost_t1, vss)) + high(V(mpost_t2, vss))
+ + high(V(mpost_t3, vss)) + high(V(mpost_t4, vss)) + high(V(mpost_t5, vss)) + (1*high(V(mpost_f0, vss))
+ + 2*high(V(mpost_f1, vss)) + 4*high(V(mpost_f2, vss)) + 8*high(V(mpost_f3, vss))
+ + 16*high(V(mpost_f4, vss))) / 16
blpre_units lpre_units vss v = high(V(lpre_t0, vss)) + high(V(lpre_t1, vss)) + high(V(lpre_t2, vss))
+ + (1*high(V(lpre_f0, vss)) + 2*high(V(lpre_f1, vss)) + 4*high(V(lpre_f2, vss)) + 8*high(V(lpre_f3, vss))
+ + 16*high(V(lpre_f4, vss))) / 16
blmain_units lmain_units vss v = high(V(lmain_t0, vss)) + high(V(lmain_t1, vss)) + high(V(lmain_t2, vss))
+ + high(V(lmain_t3, vss)) + high(V(lmain_t4, vss)) + high(V(lmain_t5, vss)) + high(V(lmain_t6, vss))
+ + high(V(lmain_t7, vss)) + high(V(lmain_t8, vss)) + high(V(lmain_t9, vss)) + high(V(lmain_t10, vss))
+ + high(V(lmain_t11, vss)) + high(V(lmain_t12, vss)) + high(V(lmain_t13, vss)) + high(V(lmain_t14, vss))
+ + high(V(lmain_t15, vss)) + (1*high(V(lmain_f0, vss)) + 2*high(V(lmain_f1, vss))
+ + 4*high(V(lmain_f2, vss)) + 8*high(V(lmain_f3, vss)) + 16*high(V(lmain_f4, vss))) / 16
blpost_units lpost_units vss v = high(V(lpost_t0, vss)) + high(V(lpost_t1, vss)) + high(V(lpost_t2, vss))
+ + high(V(lpost_t3, vss)) + high(V(lpost_t4, vss)) + high(V(lpost_t5, vss)) + (1*high(V(lpost_f0, vss))
+ + 2*high(V(lpost_f1, vss)) + 4*high(V(lpost_f2, vss)) + 8*high(V(lpost_f3, vss))
+ + 16*high(V(lpost_f4, vss))) / 16

bdump_units dump_units vss v = 2*(high(V(mdump_t0, vss)) + high(V(mdump_t1, vss)) + high(V(mdump_t2, vss)) + high(V(mdump_t3, vss))
+ + high(V(mdump_t4, vss)) + high(V(mdump_t5, vss)) + high(V(mdump_t6, vss)) + high(V(mdump_t7, vss)))
+ + high(V(ldump_t0, vss)) + high(V(ldump_t1, vss)) + high(V(ldump_t2, vss)) + high(V(ldump_t3, vss))
+ + high(V(ldump_t4, vss)) + high(V(ldump_t5, vss)) + high(V(ldump_t6, vss)) + high(V(ldump_t7, vss))

* Steer each tap's current, MSB unit 0.6875 mA and LSB unit 0.34375 mA
bmpre_share mpre_share vss v = (1 + tanh(V(mprep, mpren) / 0.06)) / 2
bmmain_share mmain_share vss v = (1 + tanh(V(mmainp, mmainn) / 0.06)) / 2
bmpost_share mpost_share vss v = (1 + tanh(V(mpostp, mpostn) / 0.06)) / 2
blpre_share lpre_share vss v = (1 + tanh(V(lprep, lpren) / 0.06)) / 2
blmain_share lmain_share vss v = (1 + tanh(V(lmainp, lmainn) / 0.06)) / 2
blpost_share lpost_share vss v = (1 + tanh(V(lpostp, lpostn) / 0.06)) / 2

bsinkp txp vss i = 0.6875m*V(mpre_units)*(1 - V(mpre_share))
+ + 0.6875m*V(mmain_units)*(1 - V(mmain_share)) + 0.6875m*V(mpost_units)*(1 - V(mpost_share))
+ + 0.34375m*V(lpre_units)*(1 - V(lpre_share)) + 0.34375m*V(lmain_units)*(1 - V(lmain_share))
+ + 0.34375m*V(lpost_units)*(1 - V(lpost_share)) + 0.34375m*V(dump_units)/2
bsinkn txn vss i = 0.6875m*V(mpre_units)*V(mpre_share) + 0.6875m*V(mmain_units)*V(mmain_share)
+ + 0.6875m*V(mpost_units)*V(mpost_share) + 0.34375m*V(lpre_units)*V(lpre_share)
+ + 0.34375m*V(lmain_units)*V(lmain_share) + 0.34375m*V(lpost_units)*V(lpost_share)
+ + 0.34375m*V(dump_units)/2

* Pads: termination, ESD and pad capacitance
rtermp vcc txp 50
rtermn vcc txn 50
cpadp txp vss 190f
cpadn txn vss 190f
.func high(x) {(1 + tanh((x - 0.6) / 0.05)) / 2}
.ends tx_driver
