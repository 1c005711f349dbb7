* tail seg
.subckt tail_seg out en vbn vss
XMsource mid vbn vss vss sg13_lv_nmos w=13.75u l=0.5u ng=8    $ 3.4375 unit tails, 343.75 uA, gm/ID 6.7 at 25 uA/um (table nmos_lv_tt)
XMswitch out en mid vss sg13_lv_nmos w=12u l=0.13u ng=4       $ static code, wide because its source sits 0.4 V up
.ends tail_seg
