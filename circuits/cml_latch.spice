* cml latch
.subckt cml_latch dp dn ckp ckn qp qn vbh vcc vss

* loads
xrp vcc qp vss rppd w=1u l=0.9u     ; 300 ohm, 0.23 V at the tail's 0.75 mA, so a conducting data or hold device keeps VBC near 0.35 V
xrn vcc qn vss rppd w=1u l=0.9u

* track pair
xq1 qn dp track vss npn13G2 Nx=1 selft=0    ; one emitter carries the whole tail, under ikf
xq2 qp dn track vss npn13G2 Nx=1 selft=0

* hold pair
xq3 qn qp hold vss npn13G2 Nx=1 selft=0     ; same size as the track pair, so loop gain is above 1
xq4 qp qn hold vss npn13G2 Nx=1 selft=0

* clock pair
xq5 track ckp tail vss npn13G2 Nx=1 selft=0 ; L-level bases keep VBC under 0.2 V
xq6 hold ckn tail vss npn13G2 Nx=1 selft=0

* tail
xtail tail vbh vss vss sg13_hv_nmos w=140u l=0.5u ng=28   ; seven hv units, 0.75 mA, thick oxide because the tail rises near 2 V with no bias
.ends cml_latch
