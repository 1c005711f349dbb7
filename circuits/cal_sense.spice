* cal sense
.subckt cal_sense padp padn side ladder sense reference vdd vss

* Placement the layout must keep: the 36 divider units in one array, p and n alternating, the top and
* bottom units of each side spread evenly along it (common centroid), and the two half-width pad-end
* units side by side at the edge nearest the pads. A gradient then moves every string alike.

* p divider, ten 2.54 kohm units over eight for a ratio of 4/9
XRp_top1 padp p_top1 vss rhigh w=3.5u l=6.27u                         $ half width at the pad end halves the pad's load at 8 GHz
XRp_top2 p_top1 p_top2 vss rhigh w=8u l=14.67u                        $ 18 units, 45.7 kohm a divider, 0.11 % of the pad's 50 ohm
XRp_top3 p_top2 p_top3 vss rhigh w=8u l=14.67u                        $ about 2000 um2 a divider for 0.39 % of ratio at three sigma
XRp_top4 p_top3 p_top4 vss rhigh w=8u l=14.67u
XRp_top5 p_top4 p_top5 vss rhigh w=8u l=14.67u
XRp_top6 p_top5 p_top6 vss rhigh w=8u l=14.67u
XRp_top7 p_top6 p_top7 vss rhigh w=8u l=14.67u
XRp_top8 p_top7 p_top8 vss rhigh w=8u l=14.67u
XRp_top9 p_top8 p_top9 vss rhigh w=8u l=14.67u
XRp_top10 p_top9 tap_p vss rhigh w=8u l=14.67u
XRp_bottom1 tap_p p_bottom1 vss rhigh w=8u l=14.67u
XRp_bottom2 p_bottom1 p_bottom2 vss rhigh w=8u l=14.67u
XRp_bottom3 p_bottom2 p_bottom3 vss rhigh w=8u l=14.67u
XRp_bottom4 p_bottom3 p_bottom4 vss rhigh w=8u l=14.67u
XRp_bottom5 p_bottom4 p_bottom5 vss rhigh w=8u l=14.67u
XRp_bottom6 p_bottom5 p_bottom6 vss rhigh w=8u l=14.67u
XRp_bottom7 p_bottom6 p_bottom7 vss rhigh w=8u l=14.67u
XRp_bottom8 p_bottom7 vss vss rhigh w=8u l=14.67u

* n divider
XRn_top1 padn n_top1 vss rhigh w=3.5u l=6.27u
XRn_top2 n_top1 n_top2 vss rhigh w=8u l=14.67u
XRn_top3 n_top2 n_top3 vss rhigh w=8u l=14.67u
XRn_top4 n_top3 n_top4 vss rhigh w=8u l=14.67u
XRn_top5 n_top4 n_top5 vss rhigh w=8u l=14.67u
XRn_top6 n_top5 n_top6 vss rhigh w=8u l=14.67u
XRn_top7 n_top6 n_top7 vss rhigh w=8u l=14.67u
XRn_top8 n_top7 n_top8 vss rhigh w=8u l=14.67u
XRn_top9 n_top8 n_top9 vss rhigh w=8u l=14.67u
XRn_top10 n_top9 tap_n vss rhigh w=8u l=14.67u
XRn_bottom1 tap_n n_bottom1 vss rhigh w=8u l=14.67u
XRn_bottom2 n_bottom1 n_bottom2 vss rhigh w=8u l=14.67u
XRn_bottom3 n_bottom2 n_bottom3 vss rhigh w=8u l=14.67u
XRn_bottom4 n_bottom3 n_bottom4 vss rhigh w=8u l=14.67u
XRn_bottom5 n_bottom4 n_bottom5 vss rhigh w=8u l=14.67u
XRn_bottom6 n_bottom5 n_bottom6 vss rhigh w=8u l=14.67u
XRn_bottom7 n_bottom6 n_bottom7 vss rhigh w=8u l=14.67u
XRn_bottom8 n_bottom7 vss vss rhigh w=8u l=14.67u

* side select, 0 picks p
XMside_n side_b side vss vss sg13_lv_nmos w=0.3u l=0.13u
XMside_p side_b side vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass_pn tap_p side_b sense vss sg13_lv_nmos w=1u l=0.13u            $ a few kohm against the 11.3 kohm tap
XMpass_pp tap_p side sense vdd sg13_lv_pmos w=2u l=0.13u               $ passes the taps above vdd - VT
XMpass_nn tap_n side sense vss sg13_lv_nmos w=1u l=0.13u
XMpass_np tap_n side_b sense vdd sg13_lv_pmos w=2u l=0.13u

* ladder path, matched to a divider tap and its switch
* The ladder tap reaches the comparator through the divider tap's resistance and a closed switch, so
* the comparator's kickback starts alike on both inputs. The divider's spread capacitance is not copied
* here, because behind the ladder's own 5 to 67 kohm a copy slowed the ladder side past the calkick rows.
XRladder ladder ladder_filter vss rhigh w=1u l=7.52u                  $ 11.3 kohm, the tap's ten units in parallel with its eight
XMpass_ln ladder_filter vdd reference vss sg13_lv_nmos w=1u l=0.13u
XMpass_lp ladder_filter vss reference vdd sg13_lv_pmos w=2u l=0.13u

* kickback hold on both inputs
XCsense sense vss cap_cmim w=10u l=10u                                $ about 0.15 pF
* The ladder side also sees the ladder tap's own 5 to 67 kohm, so its kickback has not settled by the
* next decision (design review C1).
XCreference reference vss cap_cmim w=10u l=10u
.ends cal_sense
