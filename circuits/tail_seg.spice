* tail seg
.subckt tail_seg out en hold vbh vdd vss params: units=1

* unit source
XMsource out gate vss vss sg13_hv_nmos w={53.6e-6*units} l=0.5u ng={16*units}    $ 343.75 uA per lsb unit; 3.35 um fingers give it at the emitter node's drain voltage

* gate switch
XMinvn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMinvp en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass gate en_b vbh vdd sg13_lv_pmos w=2u l=0.13u              $ vbh of 0.73 to 0.89 V leaves 0.4 V of overdrive
XMground gate en_b vss vss sg13_lv_nmos w=1u l=0.13u

* With vdd absent, en_b sits at ground and the pass device conducts, so this
* thick-oxide pulldown holds the source off until vdd returns.
XMhold gate hold vss vss sg13_hv_nmos w=1u l=0.45u
.ends tail_seg
