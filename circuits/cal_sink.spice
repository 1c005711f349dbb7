* cal sink
.subckt cal_sink padp padn isink0 isink1 enable vbh vcg vcas vcc vdd vss

* p side: one 1 mA unit on isink0, two on isink1
* The cascodes on vcg hold every mirror's drain at the hv reference's drain voltage, which the bias
* replicates for them.
XQp0 padp vcas emitter_p0 vss npn13G2 Nx=1 selft=0                    $ 1 mA, 0.44 mA per um of emitter, VCE held by vcas
XMcp0 emitter_p0 vcg drain_p0 vss sg13_hv_nmos w=200u l=0.5u ng=40    $ ten hv units, the density of the bias's cascode replica
XMp0 drain_p0 gate0 vss vss sg13_hv_nmos w=200u l=0.5u ng=40           $ ten hv units of the bias reference, 1 mA
XQp1 padp vcas emitter_p1 vss npn13G2 Nx=1 selft=0
XMcp1 emitter_p1 vcg drain_p1 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMp1 drain_p1 gate1 vss vss sg13_hv_nmos w=200u l=0.5u ng=40
XQp2 padp vcas emitter_p2 vss npn13G2 Nx=1 selft=0
XMcp2 emitter_p2 vcg drain_p2 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMp2 drain_p2 gate1 vss vss sg13_hv_nmos w=200u l=0.5u ng=40

* n side
XQn0 padn vcas emitter_n0 vss npn13G2 Nx=1 selft=0
XMcn0 emitter_n0 vcg drain_n0 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMn0 drain_n0 gate0 vss vss sg13_hv_nmos w=200u l=0.5u ng=40
XQn1 padn vcas emitter_n1 vss npn13G2 Nx=1 selft=0
XMcn1 emitter_n1 vcg drain_n1 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMn1 drain_n1 gate1 vss vss sg13_hv_nmos w=200u l=0.5u ng=40
XQn2 padn vcas emitter_n2 vss npn13G2 Nx=1 selft=0
XMcn2 emitter_n2 vcg drain_n2 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMn2 drain_n2 gate1 vss vss sg13_hv_nmos w=200u l=0.5u ng=40

* gate switches as in tail_seg, each code bit gated by enable
XMnandn0a en_b0 isink0 stack0 vss sg13_lv_nmos w=0.6u l=0.13u
XMnandn0b stack0 enable vss vss sg13_lv_nmos w=0.6u l=0.13u
XMnandp0a en_b0 isink0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMnandp0b en_b0 enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass0 gate0 en_b0 vbh vdd sg13_lv_pmos w=2u l=0.13u
XMground0 gate0 en_b0 vss vss sg13_lv_nmos w=1u l=0.13u
XMhold0 gate0 hold vss vss sg13_hv_nmos w=1u l=0.45u

XMnandn1a en_b1 isink1 stack1 vss sg13_lv_nmos w=0.6u l=0.13u
XMnandn1b stack1 enable vss vss sg13_lv_nmos w=0.6u l=0.13u
XMnandp1a en_b1 isink1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMnandp1b en_b1 enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass1 gate1 en_b1 vbh vdd sg13_lv_pmos w=2u l=0.13u
XMground1 gate1 en_b1 vss vss sg13_lv_nmos w=1u l=0.13u
XMhold1 gate1 hold vss vss sg13_hv_nmos w=1u l=0.45u

* gate hold while vdd is absent, as in drv_out
XRhold vcc hold vss rhigh w=0.5u l=160u                               $ about 400 kohm, 6 uA
XMhold hold vdd vss vss sg13_hv_nmos w=2u l=0.45u
.ends cal_sink
