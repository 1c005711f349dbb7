* tx cal

.subckt tx_cal cal_en cal_isink0 cal_isink1
+ cal_coarse0 cal_coarse1 cal_coarse2 cal_coarse3 cal_coarse4 cal_coarse5
+ cal_fine0 cal_fine1 cal_fine2 cal_fine3 cal_fine4
+ cal_side cmp_clk cmp_out txp txn vbh vcg vcas vcc vdd vss

* reference and ladder
Xvref vref vcc vss cal_vref
Xladder vref cal_coarse0 cal_coarse1 cal_coarse2 cal_coarse3 cal_coarse4 cal_coarse5
+ cal_fine0 cal_fine1 cal_fine2 cal_fine3 cal_fine4 tap vdd vss cal_ladder
ctap tap vss 20f $ wire, est. (ladder to comparator, about 100 um)

* pad dividers, side select and the matched ladder path
Xsense txp txn cal_side tap sense reference vdd vss cal_sense
csense sense vss 10f $ wire, est.
creference reference vss 10f $ wire, est.

* test sinks on both pads, enabled by cal_en
Xsink txp txn cal_isink0 cal_isink1 cal_en vbh vcg vcas vcc vdd vss cal_sink

* comparator
Xcmp sense reference cmp_clk cmp_out vdd vss strongarm
.ends tx_cal
