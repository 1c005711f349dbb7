* ser retime
.subckt ser_retime d ck q vdd vss

* local ck complement
xckb_p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u   ; 6 um of clock gates, so the overlap after each ck edge stays short
xckb_n ckb ck vss vss sg13_lv_nmos w=1u l=0.13u

* master, open while ck is high
* A transmission gate in place of a clocked inverter keeps the polarity of d and moves the sampling
* point nearer the ck fall. A clocked inverter behind an input inverter sampled about 125 ps before the
* fall at slow, where the last ser_mux2 changes about 60 ps after the ck rise.
xm_n d ck master vss sg13_lv_nmos w=1u l=0.13u   ; passes the low level
xm_p d ckb master vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS, passes the high level as fast

* slave, open while ck is low
* The clock devices sit beside the output as in ser_mux2, so an overlap of ck and ckb can only pull the
* slave the way the master no longer drives it.
xs_pd s_pmid master vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the NMOS, the stack switches near vdd/2
xs_pc slave ck s_pmid vdd sg13_lv_pmos w=4u l=0.13u
xs_nc slave ckb s_nmid vss sg13_lv_nmos w=2u l=0.13u
xs_nd s_nmid master vss vss sg13_lv_nmos w=2u l=0.13u   ; fan-out of about four into the output stage

* output
xq_p q slave vdd vdd sg13_lv_pmos w=6u l=0.13u   ; cml_in input and 100 um of line, about 40 fF
xq_n q slave vss vss sg13_lv_nmos w=3u l=0.13u
.ends ser_retime
