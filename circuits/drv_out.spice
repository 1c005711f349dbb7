* drv out
.subckt drv_out mprep mpren mpre_e mmainp mmainn mmain_e mpostp mpostn mpost_e
+ lprep lpren lpre_e lmainp lmainn lmain_e lpostp lpostn lpost_e
+ mdump_b mdump_e ldump_b ldump_e hold
+ term0 term1 term2 term3 padp padn vcc vdd vss
+ params: selfheat=0 rise_mpre=0 rise_mmain=0 rise_mpost=0 rise_lpre=0 rise_lmain=0 rise_lpost=0 rise_mdump=0 rise_ldump=0

* Self-heating is a parameter because a lane operating point with selft=1 on every device
* fails. The lane starts each pair at its average rise over a PRBS pattern (rise_*, in K),
* which the driver bench measures with selfheat=1.

* msb pairs
XQmprep padn mprep mpre_e vss npn13G2 Nx=2 selft={selfheat} dtemp={rise_mpre}  $ 3.4 mA at most, 1.7 mA per emitter
XQmpren padp mpren mpre_e vss npn13G2 Nx=2 selft={selfheat} dtemp={rise_mpre}
XQmmainp padn mmainp mmain_e vss npn13G2 Nx=6 selft={selfheat} dtemp={rise_mmain}  $ 11 mA at most, 1.8 mA per emitter, fT 339 GHz (table npn13g2_tt)
XQmmainn padp mmainn mmain_e vss npn13G2 Nx=6 selft={selfheat} dtemp={rise_mmain}
XQmpostp padn mpostp mpost_e vss npn13G2 Nx=3 selft={selfheat} dtemp={rise_mpost}  $ 5.5 mA at most
XQmpostn padp mpostn mpost_e vss npn13G2 Nx=3 selft={selfheat} dtemp={rise_mpost}

* lsb pairs
XQlprep padn lprep lpre_e vss npn13G2 Nx=1 selft={selfheat} dtemp={rise_lpre}  $ 1.7 mA at most
XQlpren padp lpren lpre_e vss npn13G2 Nx=1 selft={selfheat} dtemp={rise_lpre}
XQlmainp padn lmainp lmain_e vss npn13G2 Nx=3 selft={selfheat} dtemp={rise_lmain}  $ 5.5 mA at most
XQlmainn padp lmainn lmain_e vss npn13G2 Nx=3 selft={selfheat} dtemp={rise_lmain}
XQlpostp padn lpostp lpost_e vss npn13G2 Nx=2 selft={selfheat} dtemp={rise_lpost}  $ 2.7 mA at most
XQlpostn padp lpostn lpost_e vss npn13G2 Nx=2 selft={selfheat} dtemp={rise_lpost}

* dump pairs, common mode on both pads
XQmdumpp padp mdump_b mdump_e vss npn13G2 Nx=2 selft={selfheat} dtemp={rise_mdump}  $ 2.75 mA at most, 1.4 mA per emitter
XQmdumpn padn mdump_b mdump_e vss npn13G2 Nx=2 selft={selfheat} dtemp={rise_mdump}
XQldumpp padp ldump_b ldump_e vss npn13G2 Nx=1 selft={selfheat} dtemp={rise_ldump}  $ 1.4 mA at most
XQldumpn padn ldump_b ldump_e vss npn13G2 Nx=1 selft={selfheat} dtemp={rise_ldump}
XCmdump mdump_b vss cap_cmim w=10u l=10u                                                 $ about 0.15 pF, holds the tap against edge skew
XCldump ldump_b vss cap_cmim w=10u l=10u

* fixed termination
XRtermp vcc padp vss rppd w=20u l=4.1u               $ 57 ohm with every trim branch off
XRtermn vcc padn vss rppd w=20u l=4.1u

* trim branches, binary in conductance
XRbranch0p branch0p padp vss rppd w=1u l=4.6u        $ 2.4 kohm with its switch, 2 % of 50 ohm, short for the pad capacitance
XRbranch0n branch0n padn vss rppd w=1u l=4.6u
XRbranch1p branch1p padp vss rppd w=2u l=4.6u
XRbranch1n branch1n padn vss rppd w=2u l=4.6u
XRbranch2p branch2p padp vss rppd w=4u l=4.6u
XRbranch2n branch2n padn vss rppd w=4u l=4.6u
XRbranch3p branch3p padp vss rppd w=8u l=4.6u
XRbranch3n branch3n padn vss rppd w=8u l=4.6u

* trim switches, off when the code bit is high
XMswitch0p branch0p gate0 vcc vcc sg13_hv_pmos w=5u l=0.4u ng=2     $ 1.2 kohm, half the branch, small for the pad's capacitance
XMswitch0n branch0n gate0 vcc vcc sg13_hv_pmos w=5u l=0.4u ng=2
XMswitch1p branch1p gate1 vcc vcc sg13_hv_pmos w=10u l=0.4u ng=4
XMswitch1n branch1n gate1 vcc vcc sg13_hv_pmos w=10u l=0.4u ng=4
XMswitch2p branch2p gate2 vcc vcc sg13_hv_pmos w=20u l=0.4u ng=8
XMswitch2n branch2n gate2 vcc vcc sg13_hv_pmos w=20u l=0.4u ng=8
XMswitch3p branch3p gate3 vcc vcc sg13_hv_pmos w=40u l=0.4u ng=16
XMswitch3n branch3n gate3 vcc vcc sg13_hv_pmos w=40u l=0.4u ng=16

* level shifters, vdd to vcc
XMinv0n term0_b term0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv0p term0_b term0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpull0a shift0 term0 vss vss sg13_hv_nmos w=2u l=0.45u            $ strong against the pmos latch at vdd 1.14 V
XMpull0b gate0 term0_b vss vss sg13_hv_nmos w=2u l=0.45u
XMlatch0a shift0 gate0 vcc vcc sg13_hv_pmos w=0.5u l=1u            $ weak latch
XMlatch0b gate0 shift0 vcc vcc sg13_hv_pmos w=0.5u l=1u

XMinv1n term1_b term1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv1p term1_b term1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpull1a shift1 term1 vss vss sg13_hv_nmos w=2u l=0.45u
XMpull1b gate1 term1_b vss vss sg13_hv_nmos w=2u l=0.45u
XMlatch1a shift1 gate1 vcc vcc sg13_hv_pmos w=0.5u l=1u
XMlatch1b gate1 shift1 vcc vcc sg13_hv_pmos w=0.5u l=1u

XMinv2n term2_b term2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv2p term2_b term2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpull2a shift2 term2 vss vss sg13_hv_nmos w=2u l=0.45u
XMpull2b gate2 term2_b vss vss sg13_hv_nmos w=2u l=0.45u
XMlatch2a shift2 gate2 vcc vcc sg13_hv_pmos w=0.5u l=1u
XMlatch2b gate2 shift2 vcc vcc sg13_hv_pmos w=0.5u l=1u

XMinv3n term3_b term3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv3p term3_b term3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpull3a shift3 term3 vss vss sg13_hv_nmos w=2u l=0.45u
XMpull3b gate3 term3_b vss vss sg13_hv_nmos w=2u l=0.45u
XMlatch3a shift3 gate3 vcc vcc sg13_hv_pmos w=0.5u l=1u
XMlatch3b gate3 shift3 vcc vcc sg13_hv_pmos w=0.5u l=1u

* tail hold while vdd is absent
XRhold vcc hold vss rhigh w=0.5u l=40u                          $ about 100 kohm, 25 uA
XMhold hold vdd vss vss sg13_hv_nmos w=2u l=0.45u
.ends drv_out
