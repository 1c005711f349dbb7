* cml mux2
.subckt cml_mux2 ap an bp bn selp seln outp outn vbh vcc vss

* loads
xrp vcc outp vss rppd w=1u l=0.9u   ; 300 ohm, 0.23 V at the tail's 0.75 mA, so a conducting data device keeps VBC near 0.35 V
xrn vcc outn vss rppd w=1u l=0.9u

* data pairs
xqa1 outn ap ea vss npn13G2 Nx=1 selft=0    ; one emitter carries the whole tail, under ikf
xqa2 outp an ea vss npn13G2 Nx=1 selft=0
xqb1 outn bp eb vss npn13G2 Nx=1 selft=0
xqb2 outp bn eb vss npn13G2 Nx=1 selft=0

* select pair
xqs1 ea selp tail vss npn13G2 Nx=1 selft=0  ; L-level bases keep VBC under 0.2 V
xqs2 eb seln tail vss npn13G2 Nx=1 selft=0

* tail
xtail tail vbh vss vss sg13_hv_nmos w=140u l=0.5u ng=28   ; seven hv units, 0.75 mA, thick oxide because the tail rises near 2 V with no bias
.ends cml_mux2
