* bias, behavioural
.subckt bias iref vbn vbh vbq vcas vcg vmid vcc vdd vss
riref iref vss 6k
bvbn vbn vss v = 0.595
bvbh vbh vss v = 0.83
bvbq vbq vss v = 0.98
bvcas vcas vss v = 1.9
bvcg vcg vss v = 1.35
bvmid vmid vss v = V(vdd, vss) / 2
.ends bias
