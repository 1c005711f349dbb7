* cal sense
.subckt cal_sense padp padn side ladder sense reference vdd vss

* p divider, five units over four for a ratio of 4/9
XRp_top1 padp p_top1 vss rhigh w=1u l=3.3u                            $ 5 kohm unit, 45 kohm a divider loads the pad by 0.11 % of 50 ohm
XRp_top2 p_top1 p_top2 vss rhigh w=1u l=3.3u
XRp_top3 p_top2 p_top3 vss rhigh w=1u l=3.3u
XRp_top4 p_top3 p_top4 vss rhigh w=1u l=3.3u
XRp_top5 p_top4 tap_p vss rhigh w=1u l=3.3u
XRp_bottom1 tap_p p_bottom1 vss rhigh w=1u l=3.3u
XRp_bottom2 p_bottom1 p_bottom2 vss rhigh w=1u l=3.3u
XRp_bottom3 p_bottom2 p_bottom3 vss rhigh w=1u l=3.3u
XRp_bottom4 p_bottom3 vss vss rhigh w=1u l=3.3u

* n divider
XRn_top1 padn n_top1 vss rhigh w=1u l=3.3u
XRn_top2 n_top1 n_top2 vss rhigh w=1u l=3.3u
XRn_top3 n_top2 n_top3 vss rhigh w=1u l=3.3u
XRn_top4 n_top3 n_top4 vss rhigh w=1u l=3.3u
XRn_top5 n_top4 tap_n vss rhigh w=1u l=3.3u
XRn_bottom1 tap_n n_bottom1 vss rhigh w=1u l=3.3u
XRn_bottom2 n_bottom1 n_bottom2 vss rhigh w=1u l=3.3u
XRn_bottom3 n_bottom2 n_bottom3 vss rhigh w=1u l=3.3u
XRn_bottom4 n_bottom3 vss vss rhigh w=1u l=3.3u

* side select, 0 picks p
XMside_n side_b side vss vss sg13_lv_nmos w=0.3u l=0.13u
XMside_p side_b side vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass_pn tap_p side_b sense vss sg13_lv_nmos w=1u l=0.13u            $ a few kohm against the 11 kohm tap
XMpass_pp tap_p side sense vdd sg13_lv_pmos w=2u l=0.13u               $ passes the taps above vdd - VT
XMpass_nn tap_n side sense vss sg13_lv_nmos w=1u l=0.13u
XMpass_np tap_n side_b sense vdd sg13_lv_pmos w=2u l=0.13u
* ladder path, matched to a divider tap and its switch
* The comparator's kickback is common to both inputs only when both see the same source, so the
* ladder tap reaches the comparator through the divider's Thevenin resistance and a closed switch.
XRladder1 ladder ladder_a vss rhigh w=1u l=3.3u                       $ two units in series and four in parallel, 2.25 units against the tap's 2.22
XRladder2 ladder_a ladder_b vss rhigh w=1u l=3.3u
XRladder3 ladder_b ladder_filter vss rhigh w=1u l=3.3u
XRladder4 ladder_b ladder_filter vss rhigh w=1u l=3.3u
XRladder5 ladder_b ladder_filter vss rhigh w=1u l=3.3u
XRladder6 ladder_b ladder_filter vss rhigh w=1u l=3.3u
XMpass_ln ladder_filter vdd reference vss sg13_lv_nmos w=1u l=0.13u
XMpass_lp ladder_filter vss reference vdd sg13_lv_pmos w=2u l=0.13u

* kickback hold on both inputs
XCsense sense vss cap_cmim w=10u l=10u                                $ about 0.15 pF, 1.7 ns with the divider tap
* The ladder side also sees the ladder tap's own 5 to 67 kohm, so its kickback has not settled by the
* next decision (design review C1).
XCreference reference vss cap_cmim w=10u l=10u
.ends cal_sense
