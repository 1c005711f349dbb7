* tx retimer
.subckt tx_retimer d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4_0 ck4_90 ck4_180 ck4_270
+ l0p l0n l1p l1n l2p l2n l3p l3n vbn vbh vbq vcas vmid vcc vdd vss

* line receivers
xin0 d0 received0p received0n vbn vcas vmid vcc vdd vss cml_in
xin1 d1 received1p received1n vbn vcas vmid vcc vdd vss cml_in
xin2 d2 received2p received2n vbn vcas vmid vcc vdd vss cml_in
xin3 d3 received3p received3n vbn vcas vmid vcc vdd vss cml_in
xin4 d4 received4p received4n vbn vcas vmid vcc vdd vss cml_in
xin5 d5 received5p received5n vbn vcas vmid vcc vdd vss cml_in
xin6 d6 received6p received6n vbn vcas vmid vcc vdd vss cml_in
xin7 d7 received7p received7n vbn vcas vmid vcc vdd vss cml_in

* ck2 for this plane
* Each plane receives ck2 itself, so the 1 kohm receiver drives only its own clk2_buf and no wire.
* Shared, it gave a 65 ps ck2 edge at slow.
xck2in ck2 received_ck2p received_ck2n vbn vcas vmid vcc vdd vss cml_in
cwreceived_ck2p received_ck2p vss 5f   ; wire, est.
cwreceived_ck2n received_ck2n vss 5f   ; wire, est.
xck2 received_ck2p received_ck2n clock2p clock2n vbh vcc vss clk2_buf
cwclock2p clock2p vss 30f   ; wire, est.
cwclock2n clock2n vss 30f   ; wire, est.

* ck4 phases at L level
xck4a ck4_0 ck4_180 high0p high0n early0 early180 vbh vcc vss clk_buf
xck4b ck4_90 ck4_270 high90p high90n early90 early270 vbh vcc vss clk_buf

* retimer clock delay
* Delay every retimer clock by about 25 ps, so that each line changes near the middle of its slot
* s+2. Undelayed, the lines changed 5 to 10 ps before the slot pulses of the FFE opened their slot.
* The 90 and 270 phases clock four latches and the others ten, so their resistors are longer.
xrdelay0 early0 low0 vss rppd w=2u l=3.5u       ; 490 ohm into ten latch clock inputs
xrdelay180 early180 low180 vss rppd w=2u l=3.5u
xrdelay90 early90 low90 vss rppd w=2u l=7u      ; 950 ohm into four latch clock inputs
xrdelay270 early270 low270 vss rppd w=2u l=7u
cwlow0 low0 vss 20f   ; wire, est.
cwlow180 low180 vss 20f   ; wire, est.
cwlow90 low90 vss 20f   ; wire, est.
cwlow270 low270 vss 20f   ; wire, est.

* 8:4 on ck2
* Line s is held while ck2 is high and line s+4 while it is low, so each selector output
* carries symbol 8k+s while ck2 is high and 8k+s+4 while it is low.
xha0 received0p received0n clock2n clock2p hold_a0p hold_a0n vbh vcc vss cml_latch
xhb0 received4p received4n clock2p clock2n hold_b0p hold_b0n vbh vcc vss cml_latch
xsel0 hold_a0p hold_a0n hold_b0p hold_b0n clock2p clock2n select0p select0n vbh vcc vss cml_mux2
xha1 received1p received1n clock2n clock2p hold_a1p hold_a1n vbh vcc vss cml_latch
xhb1 received5p received5n clock2p clock2n hold_b1p hold_b1n vbh vcc vss cml_latch
xsel1 hold_a1p hold_a1n hold_b1p hold_b1n clock2p clock2n select1p select1n vbh vcc vss cml_mux2
xha2 received2p received2n clock2n clock2p hold_a2p hold_a2n vbh vcc vss cml_latch
xhb2 received6p received6n clock2p clock2n hold_b2p hold_b2n vbh vcc vss cml_latch
xsel2 hold_a2p hold_a2n hold_b2p hold_b2n clock2p clock2n select2p select2n vbh vcc vss cml_mux2
xha3 received3p received3n clock2n clock2p hold_a3p hold_a3n vbh vcc vss cml_latch
xhb3 received7p received7n clock2p clock2n hold_b3p hold_b3n vbh vcc vss cml_latch
xsel3 hold_a3p hold_a3n hold_b3p hold_b3n clock2p clock2n select3p select3n vbh vcc vss cml_mux2

* capture on ck4_180 rising, line 0 straight out
xcm0 select0p select0n low0 low180 master0p master0n vbh vcc vss cml_latch
xcs0 master0p master0n low180 low0 l0p l0n vbh vcc vss cml_latch
xcm1 select1p select1n low0 low180 master1p master1n vbh vcc vss cml_latch
xcs1 master1p master1n low180 low0 flop1p flop1n vbh vcc vss cml_latch
xcm2 select2p select2n low0 low180 master2p master2n vbh vcc vss cml_latch
xcs2 master2p master2n low180 low0 flop2p flop2n vbh vcc vss cml_latch
xcm3 select3p select3n low0 low180 master3p master3n vbh vcc vss cml_latch
xcs3 master3p master3n low180 low0 flop3p flop3n vbh vcc vss cml_latch

* stagger by quarter phases
xs1a flop1p flop1n low270 low90 l1p l1n vbh vcc vss cml_latch
xs2a flop2p flop2n low270 low90 stage2p stage2n vbh vcc vss cml_latch
xs2b stage2p stage2n low0 low180 l2p l2n vbh vcc vss cml_latch
xs3a flop3p flop3n low270 low90 stage3p stage3n vbh vcc vss cml_latch
xs3b stage3p stage3n low0 low180 second3p second3n vbh vcc vss cml_latch
xs3c second3p second3n low90 low270 l3p l3n vbh vcc vss cml_latch

.ends tx_retimer
