* ser gate
.subckt ser_gate ck ckb enable gck vdd vss

* enable latch, open while ck is low
* No keeper: the latch holds for half a ck period, 1 ns at 500 MHz.
xl_pd l_pmid enable vdd vdd sg13_lv_pmos w=1u l=0.13u
xl_pc held_b ck l_pmid vdd sg13_lv_pmos w=1u l=0.13u
xl_nc held_b ckb l_nmid vss sg13_lv_nmos w=0.5u l=0.13u
xl_nd l_nmid enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xh_p held held_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xh_n held held_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* ck and held
* Narrow on purpose, so that the divider behind the gate switches clearly after the divider that shares
* its ck edge. With 1 um in the NAND and twice the output inverter, clk_word rose only 5 ps after clk_ser
* at slow.
xg_pa gated_b ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xg_pb gated_b held vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xg_na gated_b ck g_nmid vss sg13_lv_nmos w=0.5u l=0.13u
xg_nb g_nmid held vss vss sg13_lv_nmos w=0.5u l=0.13u
xo_p gck gated_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xo_n gck gated_b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends ser_gate
