* idac fine
.subckt idac_fine out b0 b1 b2 b3 b4 vbn vss

* binary sources, 21.5 uA per LSB
XMsource0 mid0 vbn vss vss sg13_lv_nmos w=0.86u l=0.5u ng=1     $ unit/16
XMsource1 mid1 vbn vss vss sg13_lv_nmos w=1.72u l=0.5u ng=1     $ unit/8, same finger as a segment
XMsource2 mid2 vbn vss vss sg13_lv_nmos w=3.44u l=0.5u ng=2     $ unit/4
XMsource3 mid3 vbn vss vss sg13_lv_nmos w=6.88u l=0.5u ng=4     $ unit/2
XMsource4 mid4 vbn vss vss sg13_lv_nmos w=13.75u l=0.5u ng=8    $ one unit, the segment's own layout

* code switches
XMswitch0 out b0 mid0 vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMswitch1 out b1 mid1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMswitch2 out b2 mid2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XMswitch3 out b3 mid3 vss sg13_lv_nmos w=6u l=0.13u ng=2
XMswitch4 out b4 mid4 vss sg13_lv_nmos w=12u l=0.13u ng=4     $ as in tail_seg

* Keep 2.5 % of the plane flowing in every pair, so that the emitters of a tap that
* is switched off stay under 1.32 V for the lv tails at the hot corner. With 0.25 % the driver
* bench read 1.322 V there, and with 1 % 1.323 V once the pre-driver high level was raised.
XMbleed out vbn vss vss sg13_lv_nmos w=5.5u l=0.5u ng=2         $ about 140 uA
.ends idac_fine
