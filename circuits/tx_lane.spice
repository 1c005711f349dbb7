* transmitter lane
.subckt tx_lane
+ dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck2 ck4_0 ck4_90 ck4_180 ck4_270
+ iref mpre_t0 mpre_t1 mpre_t2 mmain_t0 mmain_t1 mmain_t2 mmain_t3 mmain_t4 mmain_t5 mmain_t6
+ mmain_t7 mmain_t8 mmain_t9 mmain_t10 mmain_t11 mmain_t12 mmain_t13 mmain_t14 mmain_t15 mpost_t0
+ mpost_t1 mpost_t2 mpost_t3 mpost_t4 mpost_t5 lpre_t0 lpre_t1 lpre_t2 lmain_t0 lmain_t1 lmain_t2
+ lmain_t3 lmain_t4 lmain_t5 lmain_t6 lmain_t7 lmain_t8 lmain_t9 lmain_t10 lmain_t11 lmain_t12
+ lmain_t13 lmain_t14 lmain_t15 lpost_t0 lpost_t1 lpost_t2 lpost_t3 lpost_t4 lpost_t5 mpre_f0
+ mpre_f1 mpre_f2 mpre_f3 mpre_f4 mmain_f0 mmain_f1 mmain_f2 mmain_f3 mmain_f4 mpost_f0 mpost_f1
+ mpost_f2 mpost_f3 mpost_f4 lpre_f0 lpre_f1 lpre_f2 lpre_f3 lpre_f4 lmain_f0 lmain_f1 lmain_f2
+ lmain_f3 lmain_f4 lpost_f0 lpost_f1 lpost_f2 lpost_f3 lpost_f4
+ mdump_t0 mdump_t1 mdump_t2 mdump_t3 mdump_t4 mdump_t5 mdump_t6 mdump_t7
+ ldump_t0 ldump_t1 ldump_t2 ldump_t3 ldump_t4 ldump_t5 ldump_t6 ldump_t7
+ term0 term1 term2 term3
+ cal_en cal_isink0 cal_isink1 cal_coarse0 cal_coarse1 cal_coarse2 cal_coarse3 cal_coarse4 cal_coarse5
+ cal_fine0 cal_fine1 cal_fine2 cal_fine3 cal_fine4 cal_side cmp_clk cmp_out txp txn
+ supply_vcc supply_vdd vss

* The supplies are named supply_vcc and supply_vdd here because numparam rewrites nets named vcc or
* vdd into parameter text on an instance line of more than about 100 nets, and the driver's line is one.

* bias
xbias iref vbn vbh vbq vcas vcg vmid supply_vcc supply_vdd vss bias

* ck2 to both retimers, each with its own receiver
cck2 ck2 vss 30f $ wire, est. (to both retimers, about 150 um)

* ck4 phases to both retimers and six mux4
cck4_0 ck4_0 vss 40f $ wire, est. (about 200 um)
cck4_90 ck4_90 vss 40f $ wire, est.
cck4_180 ck4_180 vss 40f $ wire, est.
cck4_270 ck4_270 vss 40f $ wire, est.

* retimers
xretimer_msb dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 ck2 ck4_0 ck4_90 ck4_180 ck4_270
+ ml0p ml0n ml1p ml1n ml2p ml2n ml3p ml3n vbn vbh vbq vcas vmid supply_vcc supply_vdd vss tx_retimer
xretimer_lsb dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck2 ck4_0 ck4_90 ck4_180 ck4_270
+ ll0p ll0n ll1p ll1n ll2p ll2n ll3p ll3n vbn vbh vbq vcas vmid supply_vcc supply_vdd vss tx_retimer

* retimer lines to three mux4 each
cml0p ml0p vss 20f $ wire, est. (about 100 um)
cml0n ml0n vss 20f $ wire, est.
cml1p ml1p vss 20f $ wire, est.
cml1n ml1n vss 20f $ wire, est.
cml2p ml2p vss 20f $ wire, est.
cml2n ml2n vss 20f $ wire, est.
cml3p ml3p vss 20f $ wire, est.
cml3n ml3n vss 20f $ wire, est.
cll0p ll0p vss 20f $ wire, est.
cll0n ll0n vss 20f $ wire, est.
cll1p ll1p vss 20f $ wire, est.
cll1n ll1n vss 20f $ wire, est.
cll2p ll2p vss 20f $ wire, est.
cll2n ll2n vss 20f $ wire, est.
cll3p ll3p vss 20f $ wire, est.
cll3n ll3n vss 20f $ wire, est.

* FFE muxes
xffe ml0p ml0n ml1p ml1n ml2p ml2n ml3p ml3n ll0p ll0n ll1p ll1n ll2p ll2n ll3p ll3n
+ ck4_0 ck4_90 ck4_180 ck4_270
+ mprep mpren mmainp mmainn mpostp mpostn lprep lpren lmainp lmainn lpostp lpostn
+ vbn vbh vbq vcas vmid supply_vcc supply_vdd vss tx_ffe

* mux4 outputs to the pre-drivers
cmprep mprep vss 15f $ wire, est. (about 75 um)
cmpren mpren vss 15f $ wire, est.
cmmainp mmainp vss 15f $ wire, est.
cmmainn mmainn vss 15f $ wire, est.
cmpostp mpostp vss 15f $ wire, est.
cmpostn mpostn vss 15f $ wire, est.
clprep lprep vss 15f $ wire, est.
clpren lpren vss 15f $ wire, est.
clmainp lmainp vss 15f $ wire, est.
clmainn lmainn vss 15f $ wire, est.
clpostp lpostp vss 15f $ wire, est.
clpostn lpostn vss 15f $ wire, est.

* driver
xdriver mprep mpren mmainp mmainn mpostp mpostn lprep lpren lmainp lmainn lpostp lpostn
+ mpre_t0 mpre_t1 mpre_t2 mmain_t0 mmain_t1 mmain_t2 mmain_t3 mmain_t4 mmain_t5 mmain_t6
+ mmain_t7 mmain_t8 mmain_t9 mmain_t10 mmain_t11 mmain_t12 mmain_t13 mmain_t14 mmain_t15 mpost_t0
+ mpost_t1 mpost_t2 mpost_t3 mpost_t4 mpost_t5 lpre_t0 lpre_t1 lpre_t2 lmain_t0 lmain_t1 lmain_t2
+ lmain_t3 lmain_t4 lmain_t5 lmain_t6 lmain_t7 lmain_t8 lmain_t9 lmain_t10 lmain_t11 lmain_t12
+ lmain_t13 lmain_t14 lmain_t15 lpost_t0 lpost_t1 lpost_t2 lpost_t3 lpost_t4 lpost_t5 mpre_f0
+ mpre_f1 mpre_f2 mpre_f3 mpre_f4 mmain_f0 mmain_f1 mmain_f2 mmain_f3 mmain_f4 mpost_f0 mpost_f1
+ mpost_f2 mpost_f3 mpost_f4 lpre_f0 lpre_f1 lpre_f2 lpre_f3 lpre_f4 lmain_f0 lmain_f1 lmain_f2
+ lmain_f3 lmain_f4 lpost_f0 lpost_f1 lpost_f2 lpost_f3 lpost_f4
+ mdump_t0 mdump_t1 mdump_t2 mdump_t3 mdump_t4 mdump_t5 mdump_t6 mdump_t7
+ ldump_t0 ldump_t1 ldump_t2 ldump_t3 ldump_t4 ldump_t5 ldump_t6 ldump_t7
+ term0 term1 term2 term3 txp txn
+ vbn vbh vbq vcas vmid supply_vcc supply_vdd vss tx_driver

* calibration front end on the pads
xcal cal_en cal_isink0 cal_isink1 cal_coarse0 cal_coarse1 cal_coarse2 cal_coarse3 cal_coarse4 cal_coarse5
+ cal_fine0 cal_fine1 cal_fine2 cal_fine3 cal_fine4 cal_side cmp_clk cmp_out txp txn
+ vbh vcg vcas supply_vcc supply_vdd vss tx_cal
.ends tx_lane
