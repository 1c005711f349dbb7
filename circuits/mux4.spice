* quarter rate mux
.subckt mux4 d0p d0n d1p d1n d2p d2n d3p d3n s0 s1 s2 s3 outp outn vbn vcc vss

* data pairs
XQdata0p outn d0p e0 vss npn13G2 Nx=2 selft=0                   $ 1.25 mA per emitter, below ikf, fT about 320 GHz (npn13g2_tt)
XQdata0n outp d0n e0 vss npn13G2 Nx=2 selft=0
XQdata1p outn d1p e1 vss npn13G2 Nx=2 selft=0
XQdata1n outp d1n e1 vss npn13G2 Nx=2 selft=0
XQdata2p outn d2p e2 vss npn13G2 Nx=2 selft=0
XQdata2n outp d2n e2 vss npn13G2 Nx=2 selft=0
XQdata3p outn d3p e3 vss npn13G2 Nx=2 selft=0
XQdata3n outp d3n e3 vss npn13G2 Nx=2 selft=0

* slot select
XQselect0 e0 s0 tail vss npn13G2 Nx=2 selft=0                   $ same current density as the data pairs
XQselect1 e1 s1 tail vss npn13G2 Nx=2 selft=0
XQselect2 e2 s2 tail vss npn13G2 Nx=2 selft=0
XQselect3 e3 s3 tail vss npn13G2 Nx=2 selft=0
XMtail tail vbn vss vss sg13_lv_nmos w=88u l=0.5u ng=44  $ 22 units give 2.5 mA at tt, the drain sits 0.4 V above the bias reference

* loads
XRloadp vcc outp vss rppd w=4u l=1.51u                   $ 115 ohm, 300 mV at tt in the mux4 bench
XRloadn vcc outn vss rppd w=4u l=1.51u
.ends mux4
