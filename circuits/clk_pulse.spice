* slot pulse
.subckt clk_pulse ap an bp bn out vbh vbq vcc vss

* and gate, phase a on top, phase b below
XQupper_on top ap upper vss npn13G2 Nx=1 selft=0                 $ 0.6 mA on one emitter, fT 257 GHz (npn13g2_tt)
XQupper_off low an upper vss npn13G2 Nx=1 selft=0
XQlower_on upper bn tail vss npn13G2 Nx=1 selft=0
XQlower_off lower_collector bp tail vss npn13G2 Nx=1 selft=0
XMtail tail vbh vss vss sg13_hv_nmos w=100u l=0.5u ng=20 $ five hv units, 0.6 mA at the tail's 0.7 V of drain, thick oxide because it rises near 2 V with no bias
XRload top low vss rppd w=1u l=1.67u                     $ 500 ohm, 300 mV at 0.6 mA

* Take the lower pair's current through a cascode at the shifted node. Without it the lower
* device turns on with its collector near vcc and sees 1.8 V VCE at cold.
XQcascode low top lower_collector vss npn13G2 Nx=1 selft=0

* Drop the whole gate current in XRshift, so that the output sits at the l level.
XRshift vcc top vss rppd w=2u l=1.02u                    $ 167 ohm at 0.6 mA

* follower to l level
XQfollow vcc low out vss npn13G2 Nx=1 selft=0                    $ 0.4 mA, fT about 220 GHz (npn13g2_tt)
XRdrop out sink vss rppd w=1u l=1.67u                    $ 500 ohm, keeps the sink VCE under 1.6 V at hot
XQsink sink vbq sink_emitter vss npn13G2 Nx=2 selft=0           $ two sink units, 0.4 mA for the falling edge
XRsink sink_emitter vss vss rppd w=2u l=3u               $ two units of degeneration
.ends clk_pulse
