* pad esd
.subckt pad_esd pad vcc vss
Xup vcc pad vss diodevdd_2kv m=3      $ three kit cells, about 145 fF with the clamp below at the pad's bias
Xdown vcc pad vss diodevss_2kv m=3

* The kit's bondpad model is empty, so the pad is modelled as 40 fF to substrate.
Cpad pad vss 40f
.ends pad_esd
