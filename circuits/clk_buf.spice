* clk buf
.subckt clk_buf inp inn hp hn lp ln vbh vcc vss

* input pair
xqa hn inp tail vss npn13G2 Nx=1 selft=0    ; 1.8 mA on one emitter, fT 339 GHz (npn13g2_tt), half the input load of Nx=2
xqb hp inn tail vss npn13G2 Nx=1 selft=0
xrla vcc hn vss rppd w=2u l=1.05u   ; 170 ohm, 1.8 mA gives 0.3 V
xrlb vcc hp vss rppd w=2u l=1.05u

* tail sink
* The tail and follower sinks are thick-oxide NMOS on vbh. npn13G2 sinks on vbq carried 9 to 44 uA at
* up to 1.99 V of VCE while iref came up, because the emitters then sit one small VBE under vcc.
xrdt tail tailsink vss rppd w=2u l=1.05u   ; 170 ohm, keeps the sink's drain capacitance off the common emitter
xmt tailsink vbh vss vss sg13_hv_nmos w=306u l=0.5u ng=54   ; nine drv_pre sinks of 34 um, 1.8 mA

* followers to L level
xqfp vcc hp lp vss npn13G2 Nx=1 selft=0     ; 0.6 mA, fT 257 GHz (npn13g2_tt), output at vcc - VBE
xqfn vcc hn ln vss npn13G2 Nx=1 selft=0
xrdp lp sinkp vss rppd w=1u l=2u    ; 590 ohm, keeps the sink's drain capacitance off the output
xrdn ln sinkn vss rppd w=1u l=2u
xmsp sinkp vbh vss vss sg13_hv_nmos w=102u l=0.5u ng=18   ; three drv_pre sinks, 0.6 mA pulls 130 fF down 0.3 V in 65 ps
xmsn sinkn vbh vss vss sg13_hv_nmos w=102u l=0.5u ng=18
.ends clk_buf
