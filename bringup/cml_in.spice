* CMOS to CML converter, behavioural
.subckt cml_in d outp outn vbn vcas vmid vcc vdd vss
bswing swing vss v = tanh((V(d) - V(vmid)) / 0.05)
bp outp_src vss v = V(vcc) - 0.15 + 0.15 * V(swing)
bn outn_src vss v = V(vcc) - 0.15 - 0.15 * V(swing)
* Follow the sources with 1 kohm into 15 fF, the real converter's load resistor and its own output capacitance
rp outp_src outp 1k
rn outn_src outn 1k
cp outp vss 15f
cn outn vss 15f
.ends cml_in
