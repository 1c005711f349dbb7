* quarter rate mux
.subckt mux4 d0p d0n d1p d1n d2p d2n d3p d3n s0 s1 s2 s3 outp outn vbh vcc vss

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
XMtail tail vbh vss vss sg13_hv_nmos w=480u l=0.5u ng=96 $ 24 hv units, 2.5 mA, thick oxide because the tail rises near 2 V with no bias

* loads
XRloadp vcc outp vss rppd w=4u l=1.51u                   $ 115 ohm, 300 mV at tt in the mux4 bench
XRloadn vcc outn vss rppd w=4u l=1.51u
.ends mux4
