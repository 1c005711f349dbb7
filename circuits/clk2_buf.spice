* clk2 buf
.subckt clk2_buf inp inn outp outn vbh vcc vss

* input followers
* Take the pair bases 0.12 V below the follower outputs. From the outputs themselves the conducting
* collector sat 0.77 V under its base at the slow corner.
* The sinks are thick-oxide NMOS on vbh, as in clk_buf.
xqfp vcc inp fp vss npn13G2 Nx=1 selft=0     ; 0.4 mA, light load on the 1 kohm cml_in outputs
xqfn vcc inn fn vss npn13G2 Nx=1 selft=0
xrtp fp basep vss rppd w=1u l=0.9u   ; 300 ohm, 0.12 V base shift
xrtn fn basen vss rppd w=1u l=0.9u
xrdp basep sinkp vss rppd w=1u l=1.95u   ; 570 ohm, keeps the sink's drain capacitance off the pair base
xrdn basen sinkn vss rppd w=1u l=1.95u
xmsp sinkp vbh vss vss sg13_hv_nmos w=68u l=0.5u ng=12   ; two drv_pre sinks, 0.4 mA, slews the pair input 0.3 V in 25 ps
xmsn sinkn vbh vss vss sg13_hv_nmos w=68u l=0.5u ng=12

* pair
xqa outn basep tail vss npn13G2 Nx=2 selft=0    ; 1.25 mA per emitter, under ikf
xqb outp basen tail vss npn13G2 Nx=2 selft=0
xtail tail vbh vss vss sg13_hv_nmos w=480u l=0.5u ng=96   ; 24 hv units, 2.5 mA at the tail's 0.3 to 0.8 V of drain

* loads and level shift
* Shift by one VBE, so the clock's high level follows the emitters of the data pairs it sits under.
* A 300 ohm shift left the clock 0.2 V above them at fast and cold, and the ck2 latches' clock devices
* reached 0.44 V of VBC.
xrla shift outn vss rppd w=4u l=1.6u ; 120 ohm, 0.3 V swing, 18 ps with 12 clock inputs and wire
xrlb shift outp vss rppd w=4u l=1.6u
xqshift vcc vcc shift vss npn13G2 Nx=2 selft=0   ; 1.25 mA per emitter, a little above the data pairs' VBE
.ends clk2_buf
