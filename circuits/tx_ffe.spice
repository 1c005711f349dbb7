* ffe data path
.subckt tx_ffe ml0p ml0n ml1p ml1n ml2p ml2n ml3p ml3n ll0p ll0n ll1p ll1n ll2p ll2n ll3p ll3n
+ ck4_0 ck4_90 ck4_180 ck4_270 mprep mpren mmainp mmainn mpostp mpostn lprep lpren lmainp lmainn
+ lpostp lpostn vbn vbh vbq vcas vmid vcc vdd vss

* phase buffers
* The slot pulses take both clocks at H level, so the L outputs drive nothing here.
Xbuffer0 ck4_0 ck4_180 h0p h0n l0p l0n vbh vcc vss clk_buf
Xbuffer1 ck4_90 ck4_270 h1p h1n l1p l1n vbh vcc vss clk_buf
Xbuffer2 ck4_180 ck4_0 h2p h2n l2p l2n vbh vcc vss clk_buf
Xbuffer3 ck4_270 ck4_90 h3p h3n l3p l3n vbh vcc vss clk_buf
* clock wires to six mux4 sites
Ch0p h0p vss 30f $ wire, est.
Ch0n h0n vss 30f $ wire, est.
Ch1p h1p vss 30f $ wire, est.
Ch1n h1n vss 30f $ wire, est.
Ch2p h2p vss 30f $ wire, est.
Ch2n h2n vss 30f $ wire, est.
Ch3p h3p vss 30f $ wire, est.
Ch3n h3n vss 30f $ wire, est.

* msb pre, line s+1 in slot s, inverted
Xpulse_msb_pre0 h0p h0n h1p h1n msb_pre_select0 vbh vcc vss clk_pulse
Xpulse_msb_pre1 h1p h1n h2p h2n msb_pre_select1 vbh vcc vss clk_pulse
Xpulse_msb_pre2 h2p h2n h3p h3n msb_pre_select2 vbh vcc vss clk_pulse
Xpulse_msb_pre3 h3p h3n h0p h0n msb_pre_select3 vbh vcc vss clk_pulse
Cmsb_pre_select0 msb_pre_select0 vss 5f $ wire, est.
Cmsb_pre_select1 msb_pre_select1 vss 5f $ wire, est.
Cmsb_pre_select2 msb_pre_select2 vss 5f $ wire, est.
Cmsb_pre_select3 msb_pre_select3 vss 5f $ wire, est.
Xmux_msb_pre ml1p ml1n ml2p ml2n ml3p ml3n ml0p ml0n msb_pre_select0 msb_pre_select1 msb_pre_select2 msb_pre_select3 mpren mprep vbh vcc vss mux4
Cmpren mpren vss 10f $ wire, est.
Cmprep mprep vss 10f $ wire, est.

* msb main, line s in slot s
Xpulse_msb_main0 h0p h0n h1p h1n msb_main_select0 vbh vcc vss clk_pulse
Xpulse_msb_main1 h1p h1n h2p h2n msb_main_select1 vbh vcc vss clk_pulse
Xpulse_msb_main2 h2p h2n h3p h3n msb_main_select2 vbh vcc vss clk_pulse
Xpulse_msb_main3 h3p h3n h0p h0n msb_main_select3 vbh vcc vss clk_pulse
Cmsb_main_select0 msb_main_select0 vss 5f $ wire, est.
Cmsb_main_select1 msb_main_select1 vss 5f $ wire, est.
Cmsb_main_select2 msb_main_select2 vss 5f $ wire, est.
Cmsb_main_select3 msb_main_select3 vss 5f $ wire, est.
Xmux_msb_main ml0p ml0n ml1p ml1n ml2p ml2n ml3p ml3n msb_main_select0 msb_main_select1 msb_main_select2 msb_main_select3 mmainp mmainn vbh vcc vss mux4
Cmmainp mmainp vss 10f $ wire, est.
Cmmainn mmainn vss 10f $ wire, est.

* msb post, line s-1 in slot s, inverted
Xpulse_msb_post0 h0p h0n h1p h1n msb_post_select0 vbh vcc vss clk_pulse
Xpulse_msb_post1 h1p h1n h2p h2n msb_post_select1 vbh vcc vss clk_pulse
Xpulse_msb_post2 h2p h2n h3p h3n msb_post_select2 vbh vcc vss clk_pulse
Xpulse_msb_post3 h3p h3n h0p h0n msb_post_select3 vbh vcc vss clk_pulse
Cmsb_post_select0 msb_post_select0 vss 5f $ wire, est.
Cmsb_post_select1 msb_post_select1 vss 5f $ wire, est.
Cmsb_post_select2 msb_post_select2 vss 5f $ wire, est.
Cmsb_post_select3 msb_post_select3 vss 5f $ wire, est.
Xmux_msb_post ml3p ml3n ml0p ml0n ml1p ml1n ml2p ml2n msb_post_select0 msb_post_select1 msb_post_select2 msb_post_select3 mpostn mpostp vbh vcc vss mux4
Cmpostn mpostn vss 10f $ wire, est.
Cmpostp mpostp vss 10f $ wire, est.

* lsb pre, line s+1 in slot s, inverted
Xpulse_lsb_pre0 h0p h0n h1p h1n lsb_pre_select0 vbh vcc vss clk_pulse
Xpulse_lsb_pre1 h1p h1n h2p h2n lsb_pre_select1 vbh vcc vss clk_pulse
Xpulse_lsb_pre2 h2p h2n h3p h3n lsb_pre_select2 vbh vcc vss clk_pulse
Xpulse_lsb_pre3 h3p h3n h0p h0n lsb_pre_select3 vbh vcc vss clk_pulse
Clsb_pre_select0 lsb_pre_select0 vss 5f $ wire, est.
Clsb_pre_select1 lsb_pre_select1 vss 5f $ wire, est.
Clsb_pre_select2 lsb_pre_select2 vss 5f $ wire, est.
Clsb_pre_select3 lsb_pre_select3 vss 5f $ wire, est.
Xmux_lsb_pre ll1p ll1n ll2p ll2n ll3p ll3n ll0p ll0n lsb_pre_select0 lsb_pre_select1 lsb_pre_select2 lsb_pre_select3 lpren lprep vbh vcc vss mux4
Clpren lpren vss 10f $ wire, est.
Clprep lprep vss 10f $ wire, est.

* lsb main, line s in slot s
Xpulse_lsb_main0 h0p h0n h1p h1n lsb_main_select0 vbh vcc vss clk_pulse
Xpulse_lsb_main1 h1p h1n h2p h2n lsb_main_select1 vbh vcc vss clk_pulse
Xpulse_lsb_main2 h2p h2n h3p h3n lsb_main_select2 vbh vcc vss clk_pulse
Xpulse_lsb_main3 h3p h3n h0p h0n lsb_main_select3 vbh vcc vss clk_pulse
Clsb_main_select0 lsb_main_select0 vss 5f $ wire, est.
Clsb_main_select1 lsb_main_select1 vss 5f $ wire, est.
Clsb_main_select2 lsb_main_select2 vss 5f $ wire, est.
Clsb_main_select3 lsb_main_select3 vss 5f $ wire, est.
Xmux_lsb_main ll0p ll0n ll1p ll1n ll2p ll2n ll3p ll3n lsb_main_select0 lsb_main_select1 lsb_main_select2 lsb_main_select3 lmainp lmainn vbh vcc vss mux4
Clmainp lmainp vss 10f $ wire, est.
Clmainn lmainn vss 10f $ wire, est.

* lsb post, line s-1 in slot s, inverted
Xpulse_lsb_post0 h0p h0n h1p h1n lsb_post_select0 vbh vcc vss clk_pulse
Xpulse_lsb_post1 h1p h1n h2p h2n lsb_post_select1 vbh vcc vss clk_pulse
Xpulse_lsb_post2 h2p h2n h3p h3n lsb_post_select2 vbh vcc vss clk_pulse
Xpulse_lsb_post3 h3p h3n h0p h0n lsb_post_select3 vbh vcc vss clk_pulse
Clsb_post_select0 lsb_post_select0 vss 5f $ wire, est.
Clsb_post_select1 lsb_post_select1 vss 5f $ wire, est.
Clsb_post_select2 lsb_post_select2 vss 5f $ wire, est.
Clsb_post_select3 lsb_post_select3 vss 5f $ wire, est.
Xmux_lsb_post ll3p ll3n ll0p ll0n ll1p ll1n ll2p ll2n lsb_post_select0 lsb_post_select1 lsb_post_select2 lsb_post_select3 lpostn lpostp vbh vcc vss mux4
Clpostn lpostn vss 10f $ wire, est.
Clpostp lpostp vss 10f $ wire, est.
.ends tx_ffe
