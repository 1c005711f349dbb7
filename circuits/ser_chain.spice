* ser chain
.subckt ser_chain ck2 ck1 ck1b ck500 ck500b ck250 ck250b clk_word vdd vss

* The 16 branches and clk_ser share this one chain, so every branch starts in the same phase.
* clk_ser is ck250b: the logic launches on its rising edge, half a period from the tree's sampling edge.

* 2 GHz to 1 GHz
xdiv1 ck2 vss ck1 ck1b vdd vss ser_div2 drive=4   ; 16 last stages and the next divider, about 350 fF a phase
cwck1 ck1 vss 80f   ; wire, est. (spine along the 16 branches, about 400 um)
cwck1b ck1b vss 80f   ; wire, est.

* 1 GHz to 500 MHz
xdiv2 ck1 ck1b ck500 ck500b vdd vss ser_div2 drive=6   ; 32 middle stages, about 550 fF a phase
cwck500 ck500 vss 80f   ; wire, est.
cwck500b ck500b vss 80f   ; wire, est.

* 500 MHz to 250 MHz
xdiv3 ck500 ck500b ck250 ck250b vdd vss ser_div2 drive=8   ; 64 first stages and clk_ser, about 1 pF a phase
cwck250 ck250 vss 80f   ; wire, est.
cwck250b ck250b vss 100f   ; wire, est. (with the clk_ser route to the logic)

* 125 MHz clk_word
* The fourth divider is clocked by the ck500 rises that raise ck250b, gated by ck250, so clk_word and
* clk_ser leave the same ck500 edge, each through one divider.
xgate ck500 ck500b ck250 word_ck vdd vss ser_gate
xdiv4 word_ck vss clk_word clk_wordb vdd vss ser_div2 drive=2   ; about 170 fF on clk_word
cwword clk_word vss 100f   ; wire, est. (about 500 um to the logic's clock root)
cwordtree clk_word vss 70f   ; the logic's clock root, est. as four sg13g2_buf_16 inputs of 17 fF
cwwordb clk_wordb vss 20f   ; wire, est. (the complement stays inside the chain)
.ends ser_chain
