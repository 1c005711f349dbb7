* slot pulse
.subckt clk_pulse ap an bp bn out vbh vcc vss

* threshold at the clocks' common mode
XRthreshold_ap ap threshold vss rhigh w=0.5u l=15u        $ 40 kohm, the four take about 5 % off the clock swing
XRthreshold_an an threshold vss rhigh w=0.5u l=15u
XRthreshold_bp bp threshold vss rhigh w=0.5u l=15u
XRthreshold_bn bn threshold vss rhigh w=0.5u l=15u
XRraise vcc threshold vss rhigh w=0.5u l=6.6u             $ 18 kohm, 55 mV up, so adjacent pulses overlap about 12 ps
XCthreshold threshold vcc cap_cmim w=6u l=6u              $ 55 fF against the base current of the threshold device

* Both clocks come at H level and meet one threshold, so the common emitter moves only at the
* pulse edges. A series gate moved it on every lower-pair edge and bumped the idle selects.
XQa load an common vss npn13G2 Nx=1 selft=0               $ 0.6 mA on one emitter, fT 257 GHz (npn13g2_tt)
XQb load bp common vss npn13G2 Nx=1 selft=0
XQthreshold vcc threshold common vss npn13G2 Nx=1 selft=0
XRtail common tail vss rppd w=1u l=5.1u                   $ 1.4 kohm, puts the tail at its sized 0.7 V and its capacitance off the common emitter
XMtail tail vbh vss vss sg13_hv_nmos w=100u l=0.5u ng=20   $ five hv units, 0.6 mA at the tail's 0.7 V of drain, thick oxide because it rises near 2 V with no bias
XRload vcc load vss rppd w=1u l=1.48u                     $ 450 ohm, 0.27 V at 0.6 mA, which is the VBC of a conducting input device

* follower to L level
XQfollow vcc load out vss npn13G2 Nx=1 selft=0            $ 0.4 mA, fT about 220 GHz (npn13g2_tt)
* The sink hangs on the output with no drop resistor. Behind the 750 ohm drop that kept an npn13G2 sink's
* VCE down, the hv drain capacitance slowed the falling edge to 64 ps at slow.
XMsink out vbh vss vss sg13_hv_nmos w=68u l=0.5u ng=12    $ two drv_pre sinks, 0.4 mA for the falling edge
.ends clk_pulse
