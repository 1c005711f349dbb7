* drv pre
.subckt drv_pre inp inn outp outn vbn vbq vcc vss

* input followers
XQfollowp vcc inp followp vss npn13G2 Nx=1 selft=0                      $ 200 uA
XQfollown vcc inn follown vss npn13G2 Nx=1 selft=0
XQsinkp sinkp_c vbq sinkp_e vss npn13G2 Nx=1 selft=0                    $ unit sink
XQsinkn sinkn_c vbq sinkn_e vss npn13G2 Nx=1 selft=0
XRsinkp sinkp_e vss vss rppd w=1u l=3u
XRsinkn sinkn_e vss vss rppd w=1u l=3u

* These collector resistors take 0.3 V off the sinks, whose VCE would pass 1.6 V at the hot corner.
XRdropp followp sinkp_c vss rppd w=1u l=5.4u
XRdropn follown sinkn_c vss rppd w=1u l=5.4u

* switching pair
XQpairp outn followp tail vss npn13G2 Nx=2 selft=0                      $ 0.75 mA per emitter, fT 277 GHz (table npn13g2_tt)
XQpairn outp follown tail vss npn13G2 Nx=2 selft=0
XMtail tail vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=30        $ 15 unit tails, 1.5 mA

* fixed-drop loads
XRshift vcc top vss rppd w=4u l=5.5u                            $ about 0.65 V, sets the high level
XRloadp top outp vss rppd w=2u l=1.0u                           $ 250 mV swing
XRloadn top outn vss rppd w=2u l=1.0u
.ends drv_pre
