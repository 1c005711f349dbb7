* retimer, behavioural
.subckt tx_retimer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4_0 ck4_90 ck4_180 ck4_270
+ l0p l0n l1p l1n l2p l2n l3p l3n vbn vbh vbq vcas vmid vcc vdd vss

* Digital clocks from the CMOS ck2d and the differential ck4 phases
bck2 ck2_diff vss v = V(ck2) - V(vmid)
bck4a ck4a_diff vss v = V(ck4_0, ck4_180)
bck4b ck4b_diff vss v = V(ck4_90, ck4_270)
aclocks [ck2_diff ck4a_diff ck4b_diff] [ck2d ck4_0d ck4_90d] clock_bridge
ainvert_a ck4_0d ck4_180d inverter
ainvert_b ck4_90d ck4_270d inverter

* Data lines at half vdd
adata [d0 d1 d2 d3 d4 d5 d6 d7] [r0 r1 r2 r3 r4 r5 r6 r7] data_bridge

* Capture the word on ck2d
aw0 r0 ck2d null null w0 nw0 flop
aw1 r1 ck2d null null w1 nw1 flop
aw2 r2 ck2d null null w2 nw2 flop
aw3 r3 ck2d null null w3 nw3 flop
aw4 r4 ck2d null null w4 nw4 flop
aw5 r5 ck2d null null w5 nw5 flop
aw6 r6 ck2d null null w6 nw6 flop
aw7 r7 ck2d null null w7 nw7 flop

* Select the half word with ck2d
ainvert_c ck2d ck2b inverter
as0a [w0 ck2d] s0a and
as0b [w4 ck2b] s0b and
as0 [s0a s0b] m0 or
as1a [w1 ck2d] s1a and
as1b [w5 ck2b] s1b and
as1 [s1a s1b] m1 or
as2a [w2 ck2d] s2a and
as2b [w6 ck2b] s2b and
as2 [s2a s2b] m2 or
as3a [w3 ck2d] s3a and
as3b [w7 ck2b] s3b and
as3 [s3a s3b] m3 or

* Capture at mid-bit on ck4_180, then stagger so line s changes in slot s+2
ac0 m0 ck4_180d null null q0 nq0 flop
ac1 m1 ck4_180d null null c1 nc1 flop
ac2 m2 ck4_180d null null c2 nc2 flop
ac3 m3 ck4_180d null null c3 nc3 flop
al1 c1 ck4_270d null null q1 nq1 flop
al2 c2 ck4_0d null null q2 nq2 flop
al3 c3 ck4_90d null null q3 nq3 flop

* H-level outputs
aout [q0 q1 q2 q3] [a0 a1 a2 a3] out_bridge
bl0p l0p vss v = V(vcc) - 0.3 + 0.3 * V(a0)
bl0n l0n vss v = V(vcc) - 0.3 * V(a0)
bl1p l1p vss v = V(vcc) - 0.3 + 0.3 * V(a1)
bl1n l1n vss v = V(vcc) - 0.3 * V(a1)
bl2p l2p vss v = V(vcc) - 0.3 + 0.3 * V(a2)
bl2n l2n vss v = V(vcc) - 0.3 * V(a2)
bl3p l3p vss v = V(vcc) - 0.3 + 0.3 * V(a3)
bl3n l3n vss v = V(vcc) - 0.3 * V(a3)

* XSPICE defaults to 1 ns delays, so every delay is set here.
.model clock_bridge adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model data_bridge adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model out_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.ends tx_retimer
