* cml in
.subckt cml_in d outp outn vbn vcas vmid vcc vdd vss

* complement of d
* The pair compares d with its own complement, because against vmid (0.57 V at cold) the conducting
* reference device left the tail 27 mV of VDS and the low-state swing fell to 110 mV.
xmip dbar d vdd vdd sg13_lv_pmos w=2u l=0.13u    ; twice the NMOS width for a centred threshold
xmin dbar d vss vss sg13_lv_nmos w=1u l=0.13u    ; drives 12 fF of pair gate in about 10 ps

* loads
xrp vcc outp vss rppd w=1u l=3.6u    ; 1 kohm, 0.3 mA gives 0.3 V
xrn vcc outn vss rppd w=1u l=3.6u

* cascode
xqcp outn vcas drainp vss npn13G2 Nx=1 selft=0   ; holds the lv drains near vcas - VBE, about 1.1 V at tt
xqcn outp vcas drainn vss npn13G2 Nx=1 selft=0

* drain bleeds
* Keep about 25 uA in each cascode in every state, so an lv drain never floats up to vcas less a leakage
* VBE. With vdd at 0 both inputs are low, and a bleed between the drains let them reach 1.6 V at hot.
xrbleedp drainp vss vss rhigh w=0.5u l=15u   ; 40 kohm, needs no bias
xrbleedn drainn vss vss rhigh w=0.5u l=15u

* input pair
xmp drainp d source vss sg13_lv_nmos w=6u l=0.13u ng=2       ; 50 uA/um, VGS 0.65 V (nmos_lv_tt), small Cgd limits the drain kick at turn-on
xmn drainn dbar source vss sg13_lv_nmos w=6u l=0.13u ng=2

* tail
xtail source vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=6     ; three vbn units, 0.3 mA
.ends cml_in
