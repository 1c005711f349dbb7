* strongarm
.subckt strongarm inp inn clk out vdd vss

* input pair and clocked tail
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2                 $ fast discharge, the pair sets the current
XMinp dp inp tail vss sg13_lv_nmos w=8u l=0.3u ng=4                    $ large area for offset and noise, gm at a 0.75 V common mode
XMinn dn inn tail vss sg13_lv_nmos w=8u l=0.3u ng=4

* regenerative latch
XMlatchn_p outa outb dp vss sg13_lv_nmos w=2u l=0.13u
XMlatchn_n outb outa dn vss sg13_lv_nmos w=2u l=0.13u
XMlatchp_p outa outb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMlatchp_n outb outa vdd vdd sg13_lv_pmos w=2u l=0.13u

* precharge while clk is low
XMpre_a outa clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpre_b outb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpre_dp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u                     $ clears the pair's drains, so no decision leaves charge behind
XMpre_dn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* equal inverter loads, so the latch state puts no offset on outa and outb
XMia_n ia outa vss vss sg13_lv_nmos w=0.5u l=0.13u
XMia_p ia outa vdd vdd sg13_lv_pmos w=1u l=0.13u
XMib_n ib outb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMib_p ib outb vdd vdd sg13_lv_pmos w=1u l=0.13u

* SR latch holds the decision through precharge
XMqb_n1 qb ia vss vss sg13_lv_nmos w=0.5u l=0.13u
XMqb_n2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
XMqb_p1 qb_mid ia vdd vdd sg13_lv_pmos w=1u l=0.13u
XMqb_p2 qb q qb_mid vdd sg13_lv_pmos w=1u l=0.13u
XMq_n1 q ib vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq_n2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq_p1 q_mid ib vdd vdd sg13_lv_pmos w=1u l=0.13u
XMq_p2 q qb q_mid vdd sg13_lv_pmos w=1u l=0.13u

* output buffer
XMbuf1n q_b q vss vss sg13_lv_nmos w=0.6u l=0.13u
XMbuf1p q_b q vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMbuf2n out q_b vss vss sg13_lv_nmos w=2u l=0.13u                      $ drives the synchroniser's wire
XMbuf2p out q_b vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends strongarm
