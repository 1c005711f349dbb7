* tx driver

.subckt tx_driver mprep mpren mmainp mmainn mpostp mpostn lprep lpren lmainp lmainn lpostp lpostn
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
+ term0 term1 term2 term3 txp txn vbn vbh vbq vcas vmid vcc vdd vss

* pre-drivers
* The main pre-drivers run at twice the current to hold down the pads' capacitance.
Xpre_mpre mprep mpren mpre_basep mpre_basen mpre_mid vbh vcc vss drv_pre
Xpre_mmain mmainp mmainn mmain_basep mmain_basen mmain_mid vbh vcc vss drv_pre units=2
Xpre_mpost mpostp mpostn mpost_basep mpost_basen mpost_mid vbh vcc vss drv_pre
Xpre_lpre lprep lpren lpre_basep lpre_basen lpre_mid vbh vcc vss drv_pre
Xpre_lmain lmainp lmainn lmain_basep lmain_basen lmain_mid vbh vcc vss drv_pre units=2
Xpre_lpost lpostp lpostn lpost_basep lpost_basen lpost_mid vbh vcc vss drv_pre

* output stage, dump pairs and termination
* Each dump pair's bases take the mid-level tap of its plane's main pre-driver.
Xout mpre_basep mpre_basen mpre_emitter mmain_basep mmain_basen mmain_emitter mpost_basep mpost_basen mpost_emitter lpre_basep lpre_basen lpre_emitter lmain_basep lmain_basen lmain_emitter lpost_basep lpost_basen lpost_emitter
+ mmain_mid mdump_emitter lmain_mid ldump_emitter hold
+ term0 term1 term2 term3 txp txn vcc vdd vss drv_out

* pads
Xesdp txp vcc vss pad_esd
Xesdn txn vcc vss pad_esd

* msb pre tails, two lsb units a cell
Xseg_mpre0 mpre_emitter mpre_t0 hold vbh vdd vss tail_seg units=2
Xseg_mpre1 mpre_emitter mpre_t1 hold vbh vdd vss tail_seg units=2
Xseg_mpre2 mpre_emitter mpre_t2 hold vbh vdd vss tail_seg units=2
Xfine_mpre mpre_emitter mpre_f0 mpre_f1 mpre_f2 mpre_f3 mpre_f4 hold vbh vdd vss idac_fine units=2

* msb main tails, two lsb units a cell
Xseg_mmain0 mmain_emitter mmain_t0 hold vbh vdd vss tail_seg units=2
Xseg_mmain1 mmain_emitter mmain_t1 hold vbh vdd vss tail_seg units=2
Xseg_mmain2 mmain_emitter mmain_t2 hold vbh vdd vss tail_seg units=2
Xseg_mmain3 mmain_emitter mmain_t3 hold vbh vdd vss tail_seg units=2
Xseg_mmain4 mmain_emitter mmain_t4 hold vbh vdd vss tail_seg units=2
Xseg_mmain5 mmain_emitter mmain_t5 hold vbh vdd vss tail_seg units=2
Xseg_mmain6 mmain_emitter mmain_t6 hold vbh vdd vss tail_seg units=2
Xseg_mmain7 mmain_emitter mmain_t7 hold vbh vdd vss tail_seg units=2
Xseg_mmain8 mmain_emitter mmain_t8 hold vbh vdd vss tail_seg units=2
Xseg_mmain9 mmain_emitter mmain_t9 hold vbh vdd vss tail_seg units=2
Xseg_mmain10 mmain_emitter mmain_t10 hold vbh vdd vss tail_seg units=2
Xseg_mmain11 mmain_emitter mmain_t11 hold vbh vdd vss tail_seg units=2
Xseg_mmain12 mmain_emitter mmain_t12 hold vbh vdd vss tail_seg units=2
Xseg_mmain13 mmain_emitter mmain_t13 hold vbh vdd vss tail_seg units=2
Xseg_mmain14 mmain_emitter mmain_t14 hold vbh vdd vss tail_seg units=2
Xseg_mmain15 mmain_emitter mmain_t15 hold vbh vdd vss tail_seg units=2
Xfine_mmain mmain_emitter mmain_f0 mmain_f1 mmain_f2 mmain_f3 mmain_f4 hold vbh vdd vss idac_fine units=2

* msb post tails, two lsb units a cell
Xseg_mpost0 mpost_emitter mpost_t0 hold vbh vdd vss tail_seg units=2
Xseg_mpost1 mpost_emitter mpost_t1 hold vbh vdd vss tail_seg units=2
Xseg_mpost2 mpost_emitter mpost_t2 hold vbh vdd vss tail_seg units=2
Xseg_mpost3 mpost_emitter mpost_t3 hold vbh vdd vss tail_seg units=2
Xseg_mpost4 mpost_emitter mpost_t4 hold vbh vdd vss tail_seg units=2
Xseg_mpost5 mpost_emitter mpost_t5 hold vbh vdd vss tail_seg units=2
Xfine_mpost mpost_emitter mpost_f0 mpost_f1 mpost_f2 mpost_f3 mpost_f4 hold vbh vdd vss idac_fine units=2

* lsb pre tails
Xseg_lpre0 lpre_emitter lpre_t0 hold vbh vdd vss tail_seg
Xseg_lpre1 lpre_emitter lpre_t1 hold vbh vdd vss tail_seg
Xseg_lpre2 lpre_emitter lpre_t2 hold vbh vdd vss tail_seg
Xfine_lpre lpre_emitter lpre_f0 lpre_f1 lpre_f2 lpre_f3 lpre_f4 hold vbh vdd vss idac_fine

* lsb main tails
Xseg_lmain0 lmain_emitter lmain_t0 hold vbh vdd vss tail_seg
Xseg_lmain1 lmain_emitter lmain_t1 hold vbh vdd vss tail_seg
Xseg_lmain2 lmain_emitter lmain_t2 hold vbh vdd vss tail_seg
Xseg_lmain3 lmain_emitter lmain_t3 hold vbh vdd vss tail_seg
Xseg_lmain4 lmain_emitter lmain_t4 hold vbh vdd vss tail_seg
Xseg_lmain5 lmain_emitter lmain_t5 hold vbh vdd vss tail_seg
Xseg_lmain6 lmain_emitter lmain_t6 hold vbh vdd vss tail_seg
Xseg_lmain7 lmain_emitter lmain_t7 hold vbh vdd vss tail_seg
Xseg_lmain8 lmain_emitter lmain_t8 hold vbh vdd vss tail_seg
Xseg_lmain9 lmain_emitter lmain_t9 hold vbh vdd vss tail_seg
Xseg_lmain10 lmain_emitter lmain_t10 hold vbh vdd vss tail_seg
Xseg_lmain11 lmain_emitter lmain_t11 hold vbh vdd vss tail_seg
Xseg_lmain12 lmain_emitter lmain_t12 hold vbh vdd vss tail_seg
Xseg_lmain13 lmain_emitter lmain_t13 hold vbh vdd vss tail_seg
Xseg_lmain14 lmain_emitter lmain_t14 hold vbh vdd vss tail_seg
Xseg_lmain15 lmain_emitter lmain_t15 hold vbh vdd vss tail_seg
Xfine_lmain lmain_emitter lmain_f0 lmain_f1 lmain_f2 lmain_f3 lmain_f4 hold vbh vdd vss idac_fine

* lsb post tails
Xseg_lpost0 lpost_emitter lpost_t0 hold vbh vdd vss tail_seg
Xseg_lpost1 lpost_emitter lpost_t1 hold vbh vdd vss tail_seg
Xseg_lpost2 lpost_emitter lpost_t2 hold vbh vdd vss tail_seg
Xseg_lpost3 lpost_emitter lpost_t3 hold vbh vdd vss tail_seg
Xseg_lpost4 lpost_emitter lpost_t4 hold vbh vdd vss tail_seg
Xseg_lpost5 lpost_emitter lpost_t5 hold vbh vdd vss tail_seg
Xfine_lpost lpost_emitter lpost_f0 lpost_f1 lpost_f2 lpost_f3 lpost_f4 hold vbh vdd vss idac_fine

* msb dump tails, two lsb units a cell
Xseg_mdump0 mdump_emitter mdump_t0 hold vbh vdd vss tail_seg units=2
Xseg_mdump1 mdump_emitter mdump_t1 hold vbh vdd vss tail_seg units=2
Xseg_mdump2 mdump_emitter mdump_t2 hold vbh vdd vss tail_seg units=2
Xseg_mdump3 mdump_emitter mdump_t3 hold vbh vdd vss tail_seg units=2
Xseg_mdump4 mdump_emitter mdump_t4 hold vbh vdd vss tail_seg units=2
Xseg_mdump5 mdump_emitter mdump_t5 hold vbh vdd vss tail_seg units=2
Xseg_mdump6 mdump_emitter mdump_t6 hold vbh vdd vss tail_seg units=2
Xseg_mdump7 mdump_emitter mdump_t7 hold vbh vdd vss tail_seg units=2

* lsb dump tails
Xseg_ldump0 ldump_emitter ldump_t0 hold vbh vdd vss tail_seg
Xseg_ldump1 ldump_emitter ldump_t1 hold vbh vdd vss tail_seg
Xseg_ldump2 ldump_emitter ldump_t2 hold vbh vdd vss tail_seg
Xseg_ldump3 ldump_emitter ldump_t3 hold vbh vdd vss tail_seg
Xseg_ldump4 ldump_emitter ldump_t4 hold vbh vdd vss tail_seg
Xseg_ldump5 ldump_emitter ldump_t5 hold vbh vdd vss tail_seg
Xseg_ldump6 ldump_emitter ldump_t6 hold vbh vdd vss tail_seg
Xseg_ldump7 ldump_emitter ldump_t7 hold vbh vdd vss tail_seg

* wire loads outside drv_out
* The collector buses, the termination and the dump-base straps are in drv_out's extraction. Its base
* and mid-tap ports sit on the HBTs' own base contacts, so the wires from the pre-drivers, and the
* emitter wires along the tail row, are still estimates.
Cwire_mprep mpre_basep vss 15f   $ wire, est., pre-driver to base
Cwire_mpren mpre_basen vss 15f   $ wire, est.
Cwire_mmainp mmain_basep vss 15f   $ wire, est., pre-driver to base
Cwire_mmainn mmain_basen vss 15f   $ wire, est.
Cwire_mpostp mpost_basep vss 15f   $ wire, est., pre-driver to base
Cwire_mpostn mpost_basen vss 15f   $ wire, est.
Cwire_lprep lpre_basep vss 15f   $ wire, est., pre-driver to base
Cwire_lpren lpre_basen vss 15f   $ wire, est.
Cwire_lmainp lmain_basep vss 15f   $ wire, est., pre-driver to base
Cwire_lmainn lmain_basen vss 15f   $ wire, est.
Cwire_lpostp lpost_basep vss 15f   $ wire, est., pre-driver to base
Cwire_lpostn lpost_basen vss 15f   $ wire, est.
Cwire_mmain_mid mmain_mid vss 10f   $ wire, est., tap to the dump bases
Cwire_lmain_mid lmain_mid vss 10f   $ wire, est., tap to the dump bases
Cwire_mpre_emitter mpre_emitter vss 30f   $ wire, est., spread over the tail row
Cwire_mmain_emitter mmain_emitter vss 30f   $ wire, est., spread over the tail row
Cwire_mpost_emitter mpost_emitter vss 30f   $ wire, est., spread over the tail row
Cwire_lpre_emitter lpre_emitter vss 30f   $ wire, est., spread over the tail row
Cwire_lmain_emitter lmain_emitter vss 30f   $ wire, est., spread over the tail row
Cwire_lpost_emitter lpost_emitter vss 30f   $ wire, est., spread over the tail row
Cwire_mdump_emitter mdump_emitter vss 30f   $ wire, est., spread over the tail row
Cwire_ldump_emitter ldump_emitter vss 30f   $ wire, est., spread over the tail row
.ends tx_driver
