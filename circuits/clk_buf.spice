* clk buf
.subckt clk_buf inp inn hp hn lp ln vbn vbq vcc vss

* input pair
xqa hn inp tail vss npn13G2 Nx=1 selft=0    ; 1.8 mA on one emitter, fT 339 GHz (npn13g2_tt), half the input load of Nx=2
xqb hp inn tail vss npn13G2 Nx=1 selft=0
xrla vcc hn vss rppd w=2u l=1.05u   ; 170 ohm, 1.8 mA gives 0.3 V
xrlb vcc hp vss rppd w=2u l=1.05u

* tail sink
* The tail sits at vcc - 0.05 V - VBE, so it drops 0.3 V in rppd before the sink to keep VCE under 1.4 V at hot.
xrdt tail tailsink vss rppd w=2u l=1.05u   ; 170 ohm at 1.8 mA
xqt tailsink vbq et vss npn13G2 Nx=9 selft=0       ; nine vbq units, 1.8 mA
xret et vss vss rppd w=9u l=3u             ; unit degeneration scaled by 9

* followers to L level
xqfp vcc hp lp vss npn13G2 Nx=1 selft=0     ; 0.6 mA, fT 257 GHz (npn13g2_tt), output at vcc - VBE
xqfn vcc hn ln vss npn13G2 Nx=1 selft=0
xrdp lp sinkp vss rppd w=1u l=2u    ; 590 ohm, 0.35 V off the sink VCE at hot
xrdn ln sinkn vss rppd w=1u l=2u
xqsp sinkp vbq esp vss npn13G2 Nx=3 selft=0 ; three vbq units, 0.6 mA pulls 130 fF down 0.3 V in 65 ps
xqsn sinkn vbq esn vss npn13G2 Nx=3 selft=0
xresp esp vss vss rppd w=3u l=3u
xresn esn vss vss rppd w=3u l=3u
.ends clk_buf
