* idac fine
.subckt idac_fine out b0 b1 b2 b3 b4 hold vbh vdd vss params: units=1

* binary sources, 21.48 uA per lsb step and unit
XMsource0 out gate0 vss vss sg13_hv_nmos w={3.35e-6*units} l=0.5u ng={1*units}    $ unit/16, one finger of the segment's width
XMsource1 out gate1 vss vss sg13_hv_nmos w={6.7e-6*units} l=0.5u ng={2*units}    $ unit/8
XMsource2 out gate2 vss vss sg13_hv_nmos w={13.4e-6*units} l=0.5u ng={4*units}    $ unit/4
XMsource3 out gate3 vss vss sg13_hv_nmos w={26.8e-6*units} l=0.5u ng={8*units}    $ unit/2
XMsource4 out gate4 vss vss sg13_hv_nmos w={53.6e-6*units} l=0.5u ng={16*units}    $ one unit, the segment's own layout

* gate switches, as in tail_seg
XMinvn0 en_b0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMinvp0 en_b0 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass0 gate0 en_b0 vbh vdd sg13_lv_pmos w=2u l=0.13u
XMground0 gate0 en_b0 vss vss sg13_lv_nmos w=1u l=0.13u
XMhold0 gate0 hold vss vss sg13_hv_nmos w=1u l=0.45u

XMinvn1 en_b1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMinvp1 en_b1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass1 gate1 en_b1 vbh vdd sg13_lv_pmos w=2u l=0.13u
XMground1 gate1 en_b1 vss vss sg13_lv_nmos w=1u l=0.13u
XMhold1 gate1 hold vss vss sg13_hv_nmos w=1u l=0.45u

XMinvn2 en_b2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMinvp2 en_b2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass2 gate2 en_b2 vbh vdd sg13_lv_pmos w=2u l=0.13u
XMground2 gate2 en_b2 vss vss sg13_lv_nmos w=1u l=0.13u
XMhold2 gate2 hold vss vss sg13_hv_nmos w=1u l=0.45u

XMinvn3 en_b3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMinvp3 en_b3 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass3 gate3 en_b3 vbh vdd sg13_lv_pmos w=2u l=0.13u
XMground3 gate3 en_b3 vss vss sg13_lv_nmos w=1u l=0.13u
XMhold3 gate3 hold vss vss sg13_hv_nmos w=1u l=0.45u

XMinvn4 en_b4 b4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMinvp4 en_b4 b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass4 gate4 en_b4 vbh vdd sg13_lv_pmos w=2u l=0.13u
XMground4 gate4 en_b4 vss vss sg13_lv_nmos w=1u l=0.13u
XMhold4 gate4 hold vss vss sg13_hv_nmos w=1u l=0.45u
.ends idac_fine
