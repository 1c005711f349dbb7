* drv pre
.subckt drv_pre inp inn outp outn mid vbh vcc vss params: units=1

* The main pre-drivers run at units=2. Twice the current into half the load holds the swing and
* halves the source resistance at the output pair's bases, which cuts the Miller share of the pad's
* capacitance.

* input followers
* The sinks are thick-oxide NMOS on vbh. An npn13G2 sink carried a few microamperes at 1.77 V of VCE
* while iref came up, because the follower then sits one small VBE under vcc.
XQfollowp vcc inp followp vss npn13G2 Nx=1 selft=0                      $ 200 uA
XQfollown vcc inn follown vss npn13G2 Nx=1 selft=0
XMsinkp sinkp_d vbh vss vss sg13_hv_nmos w=34u l=0.5u ng=6             $ 1.7 hv units, 180 to 210 uA at the 0.9 to 1.6 V of drain
XMsinkn sinkn_d vbh vss vss sg13_hv_nmos w=34u l=0.5u ng=6

* These resistors keep the sinks' drain capacitance off the pair bases.
XRdropp followp sinkp_d vss rppd w=1u l=5.4u
XRdropn follown sinkn_d vss rppd w=1u l=5.4u

* switching pair
XQpairp outn followp tail vss npn13G2 Nx=2 selft=0                      $ 0.75 mA per emitter a unit, 1.5 mA at units=2 is still under ikf
XQpairn outp follown tail vss npn13G2 Nx=2 selft=0
XMtail tail vbh vss vss sg13_hv_nmos w={247.9e-6*units} l=0.5u ng={74*units}      $ 74 fine-DAC fingers a unit, 1.5 mA; the emitter hangs two VBE under the input

* fixed-drop loads
XRshift vcc top vss rppd w={4e-6*units} l=4.6u                            $ about 0.55 V at any units, sets the high level
XRloadp top outp vss rppd w={2e-6*units} l=1.0u                           $ 250 mV swing at any units
XRloadn top outn vss rppd w={2e-6*units} l=1.0u

* mid-level tap for the dump pair
XRmidp outp mid vss rppd w=1u l=11u                             $ about 3 kohm, 5 % off the swing at units=1 and 2.5 % at units=2
XRmidn outn mid vss rppd w=1u l=11u
.ends drv_pre
