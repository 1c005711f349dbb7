* cal sink
.subckt cal_sink padp padn isink0 isink1 enable vbh vdh vcas vcc vdd vss

* p side: one 1 mA unit on isink0, two on isink1
* An hv cascode between each HBT and its mirror holds the mirror's drain at the replica's, which the
* drain amplifier holds at vdh, the bias reference's own drain voltage, at every corner.
XQp0 padp vcas emitter_p0 vss npn13G2 Nx=1 selft=0                    $ 1 mA, 0.44 mA per um of emitter, VCE held by vcas
XMcp0 emitter_p0 cascode_gate drain_p0 vss sg13_hv_nmos w=200u l=0.5u ng=40  $ ten units of the replica cascode, at its density
XMp0 drain_p0 gate0 vss vss sg13_hv_nmos w=200u l=0.5u ng=40           $ ten hv units of the bias reference, 1 mA
XQp1 padp vcas emitter_p1 vss npn13G2 Nx=1 selft=0
XMcp1 emitter_p1 cascode_gate drain_p1 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMp1 drain_p1 gate1 vss vss sg13_hv_nmos w=200u l=0.5u ng=40
XQp2 padp vcas emitter_p2 vss npn13G2 Nx=1 selft=0
XMcp2 emitter_p2 cascode_gate drain_p2 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMp2 drain_p2 gate1 vss vss sg13_hv_nmos w=200u l=0.5u ng=40

* n side
XQn0 padn vcas emitter_n0 vss npn13G2 Nx=1 selft=0
XMcn0 emitter_n0 cascode_gate drain_n0 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMn0 drain_n0 gate0 vss vss sg13_hv_nmos w=200u l=0.5u ng=40
XQn1 padn vcas emitter_n1 vss npn13G2 Nx=1 selft=0
XMcn1 emitter_n1 cascode_gate drain_n1 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMn1 drain_n1 gate1 vss vss sg13_hv_nmos w=200u l=0.5u ng=40
XQn2 padn vcas emitter_n2 vss npn13G2 Nx=1 selft=0
XMcn2 emitter_n2 cascode_gate drain_n2 vss sg13_hv_nmos w=200u l=0.5u ng=40
XMn2 drain_n2 gate1 vss vss sg13_hv_nmos w=200u l=0.5u ng=40

* drain replica, one unit of a sink
XQreplica_drop vcc vcc replica_collector vss npn13G2 Nx=1 selft=0     $ one VBE, keeps the replica's VCE near 0.7 V
XQreplica replica_collector vcas replica_emitter vss npn13G2 Nx=1 selft=0  $ puts the replica cascode's drain 0.08 to 0.12 V above the sinks' emitters
XMreplica_cascode replica_emitter cascode_gate replica_drain vss sg13_hv_nmos w=20u l=0.5u ng=4  $ one cascode unit
XMreplica replica_drain amp_gate vss vss sg13_hv_nmos w=20u l=0.5u ng=4   $ one hv unit, carries iref once its drain sits at vdh

* drain amplifier
* The pair's inputs sit near 0.45 V, too low for an hv NMOS pair, so PMOS followers lift both by one VSG.
XMfeed_bias feed_gate amp_gate vss vss sg13_hv_nmos w=20u l=0.5u ng=4   $ one hv unit, 100 uA
XMfeed_diode feed_gate feed_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=4   $ two feeders wide
XMfeed_replica shift_replica feed_gate vcc vcc sg13_hv_pmos w=10u l=1u ng=2    $ 50 uA into each follower
XMfeed_reference shift_reference feed_gate vcc vcc sg13_hv_pmos w=10u l=1u ng=2
XMshift_replica vss replica_drain shift_replica shift_replica sg13_hv_pmos w=10u l=0.5u ng=2   $ own well, no body effect
XMshift_reference vss vdh shift_reference shift_reference sg13_hv_pmos w=10u l=0.5u ng=2
XMpair_replica cascode_gate shift_replica amp_tail vss sg13_hv_nmos w=10u l=1u ng=2   $ 50 uA each, l = 1 um for gain
XMpair_reference load_gate shift_reference amp_tail vss sg13_hv_nmos w=10u l=1u ng=2
XMload_diode load_gate load_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=4        $ long, against the offset from the loads' unequal VDS
XMload cascode_gate load_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=4
XMtail amp_tail amp_gate vss vss sg13_hv_nmos w=20u l=0.5u ng=4           $ one hv unit, 100 uA

* bleeds
* With iref or vdd off every device on the cascode gate is off, and without a bleed the calfront
* bench's operating points failed gmin and source stepping and fell back to a transient. One bleed
* alone moved the replica's drain by 4 to 7 mV, so the load diode has its twin.
XRbleed cascode_gate vss vss rhigh w=0.5u l=300u                       $ about 0.8 Mohm, 1.9 to 3.4 uA (tt to hot)
XRbleed_load load_gate vss vss rhigh w=0.5u l=300u

* amplifier and replica on while enable is high, switched as the code bits are
XMinvn enable_b enable vss vss sg13_lv_nmos w=0.6u l=0.13u
XMinvp enable_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpassa amp_gate enable_b vbh vdd sg13_lv_pmos w=2u l=0.13u
XMgrounda amp_gate enable_b vss vss sg13_lv_nmos w=1u l=0.13u
XMholda amp_gate hold vss vss sg13_hv_nmos w=1u l=0.45u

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
