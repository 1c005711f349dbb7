* cal_vref
.subckt cal_vref vref vcc vss

* core
XQwide wide_collector bases wide_emitter vss npn13G2 Nx=8 selft=0  $ eight emitters, 54 mV of VBE difference
XQunit unit_collector bases core_emitter vss npn13G2 Nx=1 selft=0  $ 20 uA, well inside one emitter's range
XRptat wide_emitter core_emitter vss rppd w=1u l=10u               $ 2.7 kohm sets 20 uA of PTAT current
XRtail core_emitter vss vss rppd w=1u l=27u                        $ 7 kohm, PTAT share for a flat 1.04 V at the bases

* output divider
* The bandgap of the SiGe device is flat near 1.04 V, so the output is scaled up to 1.20 V.
XRupper vref bases vss rhigh w=1u l=5.8u                           $ with XRlower, gain 1.153
XRlower bases vss vss rhigh w=1u l=38u                             $ 52 kohm, 20 uA, large beside the base currents

* mirror
XMdiode wide_collector wide_collector vcc vcc sg13_hv_pmos w=40u l=2u   $ weak inversion, so the output keeps its VDS at cold
XMmirror follower_base wide_collector vcc vcc sg13_hv_pmos w=40u l=2u  $ long, for output resistance
XMbias cascode_bias wide_collector vcc vcc sg13_hv_pmos w=40u l=2u     $ feeds the cascode bias

* cascode
* The follower's base sits two VBE above the unit device's emitter, near 2 V at cold. The cascode
* holds the unit collector at vref so its VCE stays near 0.8 V.
XQbias cascode_bias cascode_bias vref vss npn13G2 Nx=1 selft=0     $ one VBE above vref
XQcascode follower_base cascode_bias unit_collector vss npn13G2 Nx=1 selft=0  $ unit size, carries the unit current

* output
* An emitter follower, so the ladder's charge kicks on a code change recover in a few ns.
XQfollow vcc follower_base vref vss npn13G2 Nx=2 selft=0           $ 0.12 mA an emitter, VCE = vcc - vref below 1.45 V
XCdominant follower_base vss cap_cmim w=18u l=18u                  $ about 0.5 pF, dominant pole of the loop
XCout vref vss cap_cmim w=50u l=50u                                $ about 3.7 pF against the bus kicks
XRbleed vref vss vss rppd w=1u l=77u                               $ 20 kohm keeps the follower on without the ladder

* start-up
* A copy of the core current holds the kick off. With no current the kick lifts the follower's base
* until the core conducts, so the block starts on any vcc ramp without a bias or vdd. A vref sense
* threshold let vref stall near 0.7 V at cold and fast, where the follower then saw 1.54 V of VCE.
XMsense kick_gate wide_collector vcc vcc sg13_hv_pmos w=40u l=2u   $ a mirror copy, 20 uA
XRkick kick_gate vss vss rhigh w=0.5u l=100u                       $ 270 kohm, kick off above 6 uA of core current
XMkick follower_base kick_gate vcc vcc sg13_hv_pmos w=1u l=2u      $ weak, so it cannot push vref far past its target
.ends cal_vref
