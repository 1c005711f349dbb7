* FFE muxes, behavioural
.subckt tx_ffe ml0p ml0n ml1p ml1n ml2p ml2n ml3p ml3n ll0p ll0n ll1p ll1n ll2p ll2n ll3p ll3n
+ ck4_0 ck4_90 ck4_180 ck4_270
+ mprep mpren mmainp mmainn mpostp mpostn lprep lpren lmainp lmainn lpostp lpostn
+ vbn vbh vbq vcas vmid vcc vdd vss

* Slot windows from the two clock pairs
ba a vss v = tanh(V(ck4_0, ck4_180) / 0.05)
bb b vss v = tanh(V(ck4_90, ck4_270) / 0.05)
bslot0 slot0 vss v = (1 + V(a)) * (1 - V(b)) / 4
bslot1 slot1 vss v = (1 + V(a)) * (1 + V(b)) / 4
bslot2 slot2 vss v = (1 - V(a)) * (1 + V(b)) / 4
bslot3 slot3 vss v = (1 - V(a)) * (1 - V(b)) / 4

* Main takes line s in slot s, pre line s+1 and post line s-1, both inverted
bmmain mmain vss v = V(slot0)*V(ml0p,ml0n) + V(slot1)*V(ml1p,ml1n) + V(slot2)*V(ml2p,ml2n) + V(slot3)*V(ml3p,ml3n)
bmpre mpre vss v = -(V(slot0)*V(ml1p,ml1n) + V(slot1)*V(ml2p,ml2n) + V(slot2)*V(ml3p,ml3n) + V(slot3)*V(ml0p,ml0n))
bmpost mpost vss v = -(V(slot0)*V(ml3p,ml3n) + V(slot1)*V(ml0p,ml0n) + V(slot2)*V(ml1p,ml1n) + V(slot3)*V(ml2p,ml2n))
blmain lmain vss v = V(slot0)*V(ll0p,ll0n) + V(slot1)*V(ll1p,ll1n) + V(slot2)*V(ll2p,ll2n) + V(slot3)*V(ll3p,ll3n)
blpre lpre vss v = -(V(slot0)*V(ll1p,ll1n) + V(slot1)*V(ll2p,ll2n) + V(slot2)*V(ll3p,ll3n) + V(slot3)*V(ll0p,ll0n))
blpost lpost vss v = -(V(slot0)*V(ll3p,ll3n) + V(slot1)*V(ll0p,ll0n) + V(slot2)*V(ll1p,ll1n) + V(slot3)*V(ll2p,ll2n))

* H-level outputs through 200 ohm into 50 fF
xmpre mpre mprep mpren vcc vss ffe_output
xmmain mmain mmainp mmainn vcc vss ffe_output
xmpost mpost mpostp mpostn vcc vss ffe_output
xlpre lpre lprep lpren vcc vss ffe_output
xlmain lmain lmainp lmainn vcc vss ffe_output
xlpost lpost lpostp lpostn vcc vss ffe_output
.ends tx_ffe

.subckt ffe_output difference outp outn vcc vss
bp p vss v = V(vcc) - 0.15 + 0.15 * tanh(V(difference) / 0.15)
bn n vss v = V(vcc) - 0.15 - 0.15 * tanh(V(difference) / 0.15)
rp p outp 200
rn n outn 200
cp outp vss 50f
cn outn vss 50f
.ends ffe_output
