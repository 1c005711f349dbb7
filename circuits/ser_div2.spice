* ser div2
.subckt ser_div2 ck ck_balance q qb vdd vss params: drive=1

* local ck complement
xckb_p ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u   ; 10 um of clock gates, so the slave pulls up nearly as soon as it pulls down
xckb_n ckb ck vss vss sg13_lv_nmos w=2u l=0.13u

* toggle loop, master open while ck is low and slave while it is high
* The loop holds three inversions and every node is driven once a cycle, so it toggles from any
* start, mid-rail included.
xm_pd m_pmid feedback vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_pc master ck m_pmid vdd sg13_lv_pmos w=2u l=0.13u
xm_nc master ckb m_nmid vss sg13_lv_nmos w=1u l=0.13u
xm_nd m_nmid feedback vss vss sg13_lv_nmos w=1u l=0.13u
xs_pd s_pmid master vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the master, the slave launches every edge of the phase
xs_pc slave ckb s_pmid vdd sg13_lv_pmos w=4u l=0.13u
xs_nc slave ck s_nmid vss sg13_lv_nmos w=2u l=0.13u
xs_nd s_nmid master vss vss sg13_lv_nmos w=2u l=0.13u
xfb_p feedback slave vdd vdd sg13_lv_pmos w=1u l=0.13u
xfb_n feedback slave vss vss sg13_lv_nmos w=0.5u l=0.13u

* complement copy
* A second master and slave take the loop's own slave, so the copy is its complement launched by the
* same ck edge and both buffers start together. The copy is no loop, so every cycle overwrites it.
xcm_pd cm_pmid slave vdd vdd sg13_lv_pmos w=2u l=0.13u
xcm_pc copy_master ck cm_pmid vdd sg13_lv_pmos w=2u l=0.13u
xcm_nc copy_master ckb cm_nmid vss sg13_lv_nmos w=1u l=0.13u
xcm_nd cm_nmid slave vss vss sg13_lv_nmos w=1u l=0.13u
xcs_pd cs_pmid copy_master vdd vdd sg13_lv_pmos w=4u l=0.13u
xcs_pc copy_slave ckb cs_pmid vdd sg13_lv_pmos w=4u l=0.13u
xcs_nc copy_slave ck cs_nmid vss sg13_lv_nmos w=2u l=0.13u
xcs_nd cs_nmid copy_master vss vss sg13_lv_nmos w=2u l=0.13u
xcfb_p copy_feedback copy_slave vdd vdd sg13_lv_pmos w=3u l=0.13u   ; the loop's feedback and the copy's master, so both slaves carry one load
xcfb_n copy_feedback copy_slave vss vss sg13_lv_nmos w=1.5u l=0.13u

* dummy clock input
* Copies the gates that ck drives onto the complementary phase of the divider before, so that its two
* phases carry equal loads. Unbalanced, ck1b ran 26 ps ahead of ck1 at tt.
xbal_p vdd ck_balance vdd vdd sg13_lv_pmos w=8u l=0.13u
xbal_n vss ck_balance vss vss sg13_lv_nmos w=6u l=0.13u

* buffers, a fan-out of about four a stage
xq1_p q1 slave vdd vdd sg13_lv_pmos w={0.5u*drive} l=0.13u
xq1_n q1 slave vss vss sg13_lv_nmos w={0.2u*drive} l=0.13u
xq2_p q2 q1 vdd vdd sg13_lv_pmos w={2.5u*drive} l=0.13u
xq2_n q2 q1 vss vss sg13_lv_nmos w={1u*drive} l=0.13u
xq3_p q q2 vdd vdd sg13_lv_pmos w={10u*drive} l=0.13u   ; 2.5 times the NMOS for equal edges; drive 1 suits about 80 fF
xq3_n q q2 vss vss sg13_lv_nmos w={4u*drive} l=0.13u
xqb1_p qb1 copy_slave vdd vdd sg13_lv_pmos w={0.5u*drive} l=0.13u
xqb1_n qb1 copy_slave vss vss sg13_lv_nmos w={0.2u*drive} l=0.13u
xqb2_p qb2 qb1 vdd vdd sg13_lv_pmos w={2.5u*drive} l=0.13u
xqb2_n qb2 qb1 vss vss sg13_lv_nmos w={1u*drive} l=0.13u
xqb3_p qb qb2 vdd vdd sg13_lv_pmos w={10u*drive} l=0.13u
xqb3_n qb qb2 vss vss sg13_lv_nmos w={4u*drive} l=0.13u
.ends ser_div2
