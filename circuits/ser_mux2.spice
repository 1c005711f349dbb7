* ser mux2
.subckt ser_mux2 a b ck ckb out vdd vss

* b inverted, so its three latches end in the mux's polarity
xbin_p b_inverted b vdd vdd sg13_lv_pmos w=1u l=0.13u
xbin_n b_inverted b vss vss sg13_lv_nmos w=0.5u l=0.13u

* a: flip-flop on ck rising
* Every latch is a clocked inverter with its clock devices beside the output, so an overlap of ck and
* ckb can only pull a stage the way the next stage cannot pass on.
xa1_pd a1_pmid a vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice the NMOS width, the stack switches near vdd/2
xa1_pc a1 ck a1_pmid vdd sg13_lv_pmos w=1u l=0.13u
xa1_nc a1 ckb a1_nmid vss sg13_lv_nmos w=0.5u l=0.13u
xa1_nd a1_nmid a vss vss sg13_lv_nmos w=0.5u l=0.13u    ; minimum load on the stage before
xa2_pd a2_pmid a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xa2_pc a2 ckb a2_pmid vdd sg13_lv_pmos w=1u l=0.13u
xa2_nc a2 ck a2_nmid vss sg13_lv_nmos w=0.5u l=0.13u
xa2_nd a2_nmid a1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* b: flip-flop on ck rising, then a latch open while ck is low
xb1_pd b1_pmid b_inverted vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1_pc b1 ck b1_pmid vdd sg13_lv_pmos w=1u l=0.13u
xb1_nc b1 ckb b1_nmid vss sg13_lv_nmos w=0.5u l=0.13u
xb1_nd b1_nmid b_inverted vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2_pd b2_pmid b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2_pc b2 ckb b2_pmid vdd sg13_lv_pmos w=1u l=0.13u
xb2_nc b2 ck b2_nmid vss sg13_lv_nmos w=0.5u l=0.13u
xb2_nd b2_nmid b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3_pd b3_pmid b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb3_pc b3 ck b3_pmid vdd sg13_lv_pmos w=1u l=0.13u
xb3_nc b3 ckb b3_nmid vss sg13_lv_nmos w=0.5u l=0.13u
xb3_nd b3_nmid b2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* select a while ck is low, b while it is high
xsa_pd sa_pmid a2 vdd vdd sg13_lv_pmos w=2u l=0.13u   ; with the 1.4 um NMOS the selected node rises and falls alike
xsa_pc selected ck sa_pmid vdd sg13_lv_pmos w=2u l=0.13u
xsa_nc selected ckb sa_nmid vss sg13_lv_nmos w=1.4u l=0.13u
xsa_nd sa_nmid a2 vss vss sg13_lv_nmos w=1.4u l=0.13u
xsb_pd sb_pmid b3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xsb_pc selected ckb sb_pmid vdd sg13_lv_pmos w=2u l=0.13u
xsb_nc selected ck sb_nmid vss sg13_lv_nmos w=1.4u l=0.13u
xsb_nd sb_nmid b3 vss vss sg13_lv_nmos w=1.4u l=0.13u

* output
xout_p out selected vdd vdd sg13_lv_pmos w=4u l=0.13u   ; cml_in input and 100 um of line, about 40 fF
xout_n out selected vss vss sg13_lv_nmos w=2u l=0.13u
.ends ser_mux2
