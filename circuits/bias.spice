* bias
.subckt bias iref vbn vbh vbq vcas vcg vmid vcc vdd vss

* hv reference
XRhdrop iref href_drain vss rppd w=1u l=15u                       $ 0.4 V drop puts the reference near a tail's VDS
XMhref href_drain vbh vss vss sg13_hv_nmos w=20u l=0.5u ng=4      $ the hv unit, carries iref
XRhfilter iref vbh vss rppd w=1u l=20u                            $ carries no DC, filters tail kicks with Cvbh
XCvbh vbh vss cap_cmim w=30u l=30u                                $ about 1.3 pF against 190 hv tail gates

* pmos mirror from vcc
* The hv mirror and its cascode need no vdd, so vbn and vbq come up with vcc and iref alone.
XMmirror mirror_drain vbh vss vss sg13_hv_nmos w=40u l=0.5u ng=8  $ two hv units, 200 uA
XMcascode pmos_gate cascode_gate mirror_drain vss sg13_hv_nmos w=60u l=0.45u ng=10  $ holds XMmirror near the reference's VDS
XMpdiode pmos_gate pmos_gate vcc vcc sg13_hv_pmos w=80u l=0.6u ng=8        $ wide, so 0.37 V is enough headroom at cold
XMpsink vbq_collector pmos_gate vcc vcc sg13_hv_pmos w=80u l=0.6u ng=8    $ 200 uA into the sink replica
XMpvbn vbn_feed pmos_gate vcc vcc sg13_hv_pmos w=40u l=0.6u ng=4  $ 100 uA into the lv reference

* test sink cascode gate
* A replica of the hv reference at twice its size and current puts drain_copy at href_drain, and a
* cascode diode on top adds the sink cascodes' VGS, so the sinks' mirror drains sit at the reference's
* drain voltage at every corner without a loop.
XMpcopy copy_feed pmos_gate vcc vcc sg13_hv_pmos w=40u l=0.6u ng=4 $ iref into the replica's gate
XRpcopy copy_feed copy_gate vss rppd w=1u l=20u                   $ about 5 kohm, brings the output's VSD near the diode's
XRcopy copy_gate drain_copy vss rppd w=1u l=15u                   $ as XRhdrop, so drain_copy is href_drain
XMcopy drain_copy copy_gate vss vss sg13_hv_nmos w=40u l=0.5u ng=8 $ two hv units at 2 iref, the reference's density
XMpcg vcg pmos_gate vcc vcc sg13_hv_pmos w=40u l=0.6u ng=4        $ iref into the cascode unit
XMcg vcg vcg drain_copy vss sg13_hv_nmos w=16u l=0.5u ng=4        $ 0.8 of a cascode unit, its VGS at 0.9 V of VDS matches the sinks' at 0.5 V

* bleeds
* Without a path to ground the replica's nodes float with vcc off, and in the calfront bench every
* operating point of that state fell back to a transient. The bleed at drain_copy takes 0.5 uA of
* the replica's 200 uA, so it moves the gate by a fraction of a millivolt.
XRcg vcg vss vss rhigh w=0.5u l=300u                              $ about 0.8 Mohm, holds vcg low with iref off
XRcopy_bleed drain_copy vss vss rhigh w=0.5u l=300u               $ about 0.8 Mohm

* lv reference
XRdrop vbn_feed ref_drain vss rppd w=1u l=11u                     $ 0.3 V drop puts the reference at a tail's VDS
XMref ref_drain vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2         $ lv unit, 100 uA
XRfilter vbn_feed vbn vss rppd w=1u l=20u                         $ carries no DC, filters tail kicks with Cvbn
XCvbn vbn vss cap_cmim w=20u l=20u                                $ about 0.6 pF

* sink replica with a beta helper
* A diode drop above the replica, as above the helper: a 2 kohm rppd here dropped nothing while iref
* came up, and the replica's VCE reached 1.61 V at cold with 4 to 21 uA.
XQreplica_drop vbq_collector vbq_collector replica_collector vss npn13G2 Nx=1 selft=0  $ replica VCE 0.71 to 0.85 V at any current
XQsink replica_collector vbq sink_emitter vss npn13G2 Nx=1 selft=0  $ unit sink, its collector sensed by the helper
XRsink sink_emitter vss vss rppd w=1u l=3u                        $ unit degeneration
XQhelper helper_collector vbq_collector vbq vss npn13G2 Nx=1 selft=0  $ supplies the base current of about 180 sink units
* A diode drop, not a resistor, above the helper: when the clocks start, the sinks kick vbq and the
* helper current falls to about 20 uA, where a resistor drops nothing and VCE reached 1.66 V at hot.
XQhelper_drop vcc vcc helper_collector vss npn13G2 Nx=8 selft=0     $ one VBE at any current, eight emitters keep the helper's VBC near 0.34 V at cold
* With iref at 0 the helper's base is left to leakage, and it sat in open-base breakdown at 1.6 to
* 1.65 V of VCE with 10 to 18 uA. A resistor across its base and emitter holds it off.
XRbe vbq_collector vbq vss rhigh w=0.5u l=147u                    $ about 400 kohm, 0.7 % of the replica current
XRbleed vbq vss vss rppd w=1u l=30u                               $ about 100 uA, so the helper never starves
XCvbq vbq vss cap_cmim w=30u l=30u                                $ about 1.3 pF against the sinks' kicks

* cascode reference
* Divide vcc and add back one VBE, so the cascode emitters sit near 0.42 vcc at every temperature.
* A vcas referenced to ground puts more than 1.6 V across the idle cascode at vcc 2.625 V. The diode
* is fed from vcc, not from iref: with iref low the cml_in bleeds still hold their cascodes on, and
* a vcas 0.4 V low put 1.77 V across them.
XRupper vcc cascode_gate vss rppd w=1u l=14u                      $ 3.6 kohm, about 0.37 mA of divider current
XRgate cascode_gate cascode_tap vss rppd w=1u l=2.5u              $ 650 ohm, mirror cascode gate 0.23 V above the tap
XRlower cascode_tap vss vss rppd w=1u l=10u                       $ 2.6 kohm, stiff, so the diode current lifts the tap 0.13 V at most
XRcas vcc vcas vss rppd w=1u l=40u                                $ 10.4 kohm, 40 to 80 uA, two to eight times the cascode base current
XQcas vcas vcas cascode_tap vss npn13G2 Nx=1 selft=0               $ its VBE cancels the cascode VBE
XCvcas vcas vss cap_cmim w=20u l=20u                              $ about 0.6 pF, holds vcas within 35 mV when 17 converters switch

* cmos reference
XRmid1 vdd vmid vss rppd w=1u l=25u                               $ 90 uA divider
XRmid2 vmid vss vss rppd w=1u l=25u
.ends bias
