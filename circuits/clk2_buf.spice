* clk2 buf
.subckt clk2_buf inp inn outp outn vbn vbq vcc vss

* input followers
* Shift the H-level input down one VBE so the pair can switch into collectors that sit at L level.
xqfp vcc inp fp vss npn13G2 Nx=1 selft=0     ; 0.4 mA, light load on the 1 kohm cml_in outputs
xqfn vcc inn fn vss npn13G2 Nx=1 selft=0
xrdp fp sinkp vss rppd w=1u l=3.1u   ; 870 ohm, 0.35 V off the sink VCE at hot
xrdn fn sinkn vss rppd w=1u l=3.1u
xqsp sinkp vbq esp vss npn13G2 Nx=2 selft=0  ; two vbq units, slews the 30 fF pair input 0.3 V in 25 ps
xqsn sinkn vbq esn vss npn13G2 Nx=2 selft=0
xresp esp vss vss rppd w=2u l=3u
xresn esn vss vss rppd w=2u l=3u

* pair
xqa outn fp tail vss npn13G2 Nx=1 selft=0    ; 2.5 mA on one emitter, near the 348 GHz fT peak (npn13g2_tt)
xqb outp fn tail vss npn13G2 Nx=1 selft=0
xtail tail vbn vss vss sg13_lv_nmos w=100u l=0.5u ng=50   ; 25 vbn units, 2.5 mA

* loads and level shift
xrla shift outn vss rppd w=4u l=1.6u ; 120 ohm, 0.3 V swing, 18 ps with 12 clock inputs and wire
xrlb shift outp vss rppd w=4u l=1.6u
xrs vcc shift vss rppd w=2u l=2.35u  ; 340 ohm, 0.85 V shift at the constant 2.5 mA
.ends clk2_buf
