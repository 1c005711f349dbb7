Design notes
============

Each note records a failure met while the lane was brought up, with its cause and the fix now in the
design. Every figure comes from a schematic simulation at the corner the note names: the lane, retimer,
mux4 or driver bench run through ``signoff sim``, or a scratch deck of the block alone with the real bias,
which is not kept in the repository. No figure here comes from the model or an extracted layout.

Bias
----

Tails short of their current
   With the reference NMOS diode-connected at VDS = VGS, tails held at 0.3 V received 90 uA for 100 uA.
   An rppd drop of 0.3 V now places the reference at a tail's drain voltage. Two-level gates keep their
   tails at 0.6 to 1.1 V, where the l = 0.5 um device gives 14 to 20 % more current, so mux4 and
   clk_pulse are sized by their own drain voltage (22 and 5 units).

Starved sink mirror
   A 4 um thick-oxide cascode ran the 200 uA mirror dry (80 to 150 uA, mirror drain at 0.07 to 0.16 V)
   and pulled vcas down to 1.43 V. A 60 um cascode and wide sg13_hv PMOS devices fixed both.

Cascode reference against ground
   vcas was a diode and an rppd referred to ground, so at vcc = 2.625 V (fast and hot) the cascode waiting
   to switch in a cml_in saw 1.65 to 1.69 V of VCE, and raising vcas pushed the thin-oxide drains under the
   cascodes past 1.32 V at cold and slow. vcas is now a divider tap near 0.42 vcc plus one VBE, so the
   cascode emitters sit near 0.4 vcc at every temperature.

Replica sink VCE
   With the beta helper the replica's collector sits one VBE above vbq, and its VCE reached 1.62 to 1.72 V
   at tt, fast and cold. A 2 kohm rppd in its collector brings it to 1.07 to 1.33 V.

Clocks and retimer
------------------

cml_in against a fixed reference
   Compared with vmid (0.57 V at cold), the conducting device left its tail 27 mV of VDS, so the low
   swing fell to 110 mV and the falling delay grew by 93 ps. The pair now compares the line with its own
   CMOS complement.

Floating off-side drain in cml_in
   The off cascode let its emitter, and the thin-oxide drain below it, rise to 1.67 V. A 2.7 kohm rppd
   between the drains keeps a few tens of microamperes in the idle cascode. A current sink of 100 uA
   from each drain held the drain's turn-on kick lower still (about 60 mV in place of 0.10 to 0.15 V),
   but with it the lane's operating point at tt failed through every stepping method, so the resistor
   stayed. With the cascode reference below, the drains peak at 1.30 V and the cascodes at 1.51 V of
   VCE at hot and fast.

clk2_buf driven at H level
   An H-level input straight into the pair forward-biased the conducting base-collector junction by
   1.25 V, and an NMOS tail at vcc - VBE passed 1.32 V. Emitter followers on vbq sinks now shift the input
   down first.

Sink VCE at the hot corner
   Follower outputs and clock tails sit near vcc - VBE (about 1.85 V at hot), so their npn13G2 sinks saw
   1.7 V of VCE. An rppd drop of 0.3 to 0.5 V above each sink brings the worst to about 1.43 V. The same
   node ruled out an NMOS tail for clk_buf, whose tail is an npn13G2 sink.

ck2 edge from a shared receiver
   One cml_in (1 kohm loads) received ck2 for both planes and drove 30 fF of wire and two clk2_buf
   inputs, so its output edge was 133 to 164 ps and the edge at the latches 65 ps at slow. Each retimer
   now has its own ck2 receiver beside its clk2_buf, and the wire hangs on the CMOS ck2 net.

Retimer bench pattern
   With four symbols a line the bench could not tell a capture one cycle off from the right one, and it
   printed one window for all lines. Each line now carries eleven words, every retimer output is
   compared symbol by symbol, and each line's window is searched on its own. An aborted run could also
   pass the compare, because it read samples after the data ended, so every run must now reach its stop
   time.

Retimer bench operating point
   At slow the bench's operating point failed from zero volts. The deck gives .nodeset guesses for vbn,
   vbq and vcas.

Retimer bench time step
   The retimer bench stopped with "timestep too small" on the first rising data edge, where one step of
   5 ps diverged and the HBT thermal node kept the NaN. The bench now steps at 2 ps at most.

FFE
---

Lower-pair VCE in clk_pulse
   At turn-on a lower device took its current while its collector still sat near vcc, reaching 1.64 V
   (hot) and 1.82 V (cold). A 0.1 V shift and a cascode on the lower collector bring the worst to 1.43 V.

Follower sink VCE in clk_pulse
   The output follower's sink reached 1.71 V at hot. A 500 ohm rppd in series with its collector brings
   it to 1.43 V.

False slot start in the mux4 bench
   A glitch between two low pulses crossed the search level. The search now starts half a UI after the
   previous slot start.

Pulse edge read from ringing
   At fast the pulse top rang across the 90 % level taken from its peak, and the edge read 55 ps. The
   bench now averages the top level and searches the falling edge only after it.

Driver
------

MSB units with m = 2
   The subcircuit multiplier did not double the MSB tail segments, so both planes carried LSB current
   (11.3 mA in all at tt). Each MSB unit is now two explicit tail_seg instances.

Tail segment switch
   A 6 um switch dropped 0.38 V because its source sits 0.4 V above ground. It is now 12 um in four
   fingers.

drv_pre high level
   The tail carries about 1.7 mA, so the first shift resistor put the high level 0.82 V below vcc. The
   shift resistor was shortened to about 400 ohm.

drv_pre input
   A pair driven straight from H level saturates, so input followers were added. Their sinks would see
   1.73 V at hot, so a 1.5 kohm collector rppd takes 0.3 V off them.

Driver VCE at cold in the lane
   With the pre-driver high level at vcc - 0.7 V, the MSB main device reached 1.608 V of VCE at cold
   during the PRBS run, where the driver bench's patterns gave 1.51 V. A conducting device's VCE is the
   pad level less its emitter, which sits one VBE under its base, so a lower base raises it: a high level
   50 mV lower gave 1.665 V. The level-shift resistor of drv_pre is now 7 % shorter than the first cut,
   which raises the high level to about vcc - 0.65 V. The base-collector junction of a device at the low
   pad then stays within a few millivolts of zero.

Bleed in a switched-off tap
   With 0.25 % of the plane current, a tap that is switched off still let its emitters reach 1.322 V at
   hot. A bleed of 1 % gave 1.279 V, until the pre-driver high level was raised for the VCE at cold, which
   lifted the emitters to 1.323 V in the sign-off run. The bleed is now 2.5 % of the plane.

Beta helper VCE at hot
   The lane's overstress count at hot flagged the beta helper of the sink bias. When the clocks start,
   the sinks kick vbq and the helper current falls to about 20 uA for a few hundred picoseconds, so a
   collector resistor (2 kohm, then 3.3 kohm) dropped almost nothing and VCE reached 1.66 V. A
   diode-connected npn13G2 now sits above the helper, which drops one VBE at any current, and vbq has
   1.3 pF in place of 0.6 pF. The helper's static VCE is 0.48 to 1.0 V over the corners.

Lane
----

Supply nets named like the corner parameters
   On an instance line of more than about 100 nodes, ngspice replaced a net called vcc or vdd with the
   parameter's text, which floated the driver (and set vmid to 0 in the bring-up deck). Top-level decks
   name their supply nets supply_vcc and supply_vdd.

HBT self-heating
   The operating point of the whole lane failed, with NaN on every node, because the npn13G2 thermal node
   received NaN in the first iterations ("temperature limiting function received NaN"), and gmin and
   source stepping could not recover it. Every npn13G2 instance now has selft=0. At the largest driver
   pair (Nx = 6, 8 mA, VCE 1.45 V, tt) self-heating moves VBE by less than 10 mV at a fixed base current,
   and every current in the lane is set by a tail, so the error is well inside the corner spread. With
   self-heating off the lane's operating point converges in about 30 s.

Behavioural channel in the bring-up deck
   An XSPICE s_xfer channel stalled the time step at 8.1 ns, and .option interp with XSPICE in the deck
   gave nonsense source values. The bring-up deck uses the project's channel models and no interp.

Sink bias loaded by its own sinks
   About 190 npn13G2 sink units share vbq, and their base current took a large part of the 200 uA
   reference, so at slow a unit sank 123 uA in place of 200 uA (172 uA at tt), and the lane's operating
   point failed at slow and cold. A beta helper now senses the replica's collector and supplies every
   base current from vcc. A unit then sinks 188 to 223 uA over the five corners with 190 units loaded.

Lane operating point
   The bench drives iref with a current into a diode-connected NMOS that Newton iteration starts off,
   and at slow the operating point failed through gmin and source stepping. The lane deck now gives
   .nodeset guesses for the bias nodes, and with them the operating point at slow converges through gmin
   stepping in about 90 s.

Tails, bias and CML after the first lane
----------------------------------------

Thick-oxide tails
   With iref at 0 every CML load pulls its node to vcc and the followers carry only leakage, so the
   sg13_lv tails of cml_latch, cml_mux2, clk2_buf, clk_pulse and mux4 rose to 1.9 to 2.4 V. Each is now
   an sg13_hv NMOS on vbh, a whole number of the 20 um by 0.5 um unit at 5 uA per um. In a lane operating
   point with iref at 0 the largest tail voltage is 2.29 V at hot and 2.36 V at cold, against 3.6 V. The
   figures come from scratch decks of the whole lane (schematic) built from the lane bench's deck with a
   one-step transient, at hot and cold.

hv reference and mirror
   iref feeds the hv reference itself, through a 4 kohm rppd that puts its drain 0.38 to 0.47 V below its
   gate, near the two-level tails' drains at cold. An hv mirror of two units feeds the sg13_hv PMOS mirror
   that makes vbn, vbq and vcas, so no output of the bias needs vdd. The mirror's cascode takes its gate
   from a tap 0.2 V above the cascode divider (1.25 to 1.34 V), which holds the mirror drain at 0.34 to
   0.57 V over cold, tt and hot. No start-up is needed because every current comes from iref.

Lane operating point with the hv reference
   The hv reference's gate is the iref node, and Newton starts it off. Without a guess for vbh the retimer
   bench's operating point failed at tt through gmin and source stepping ("singular matrix: check node
   iref"). The retimer bench now sets vbh = 0.83 V as a .nodeset. A lane deck at tt did not converge in
   10 minutes with vbh added to its guesses, while the same deck converged at hot and cold.

cml_in drains with vdd at 0
   With vdd at 0 both inputs of the sg13_lv pair are low, and the bleed between the two drains carried
   nothing, so each drain could float to vcas less a leakage VBE, about 1.5 V at hot. A 40 kohm rhigh from
   each drain to vss keeps about 25 uA in each cascode in every state. The largest sg13_lv terminal
   voltage in the lane with vdd at 0 is 1.15 V at hot and 1.10 V at cold.

clk2_buf saturation
   At slow the 25-unit sg13_lv tail carried about 2.9 mA at its 0.8 V drain, the shift and loads dropped
   1.48 V, and the conducting collector sat 0.77 V under its base. The pair now has two emitters, its tail
   is 24 hv units (2.5 mA at the tail's real drain voltage), the shift is 300 ohm in place of 340 ohm, and
   the pair bases sit 0.12 V below the follower outputs on a tap of the follower's drop resistor. The
   largest base-collector forward bias of any conducting HBT in the retimer bench is now 0.39 V at tt and
   at slow (iref 95 to 105 uA, signoff sim, schematic).

Base-collector forward bias in clk_pulse
   The retimer and mux4 benches now print the largest base-collector forward bias of any conducting HBT
   from terminal voltages. In clk_pulse the off-side upper device has its base at the clock's H level and
   its collector below the shift and the whole swing, so it reaches 0.51 V at tt (mux4 bench, iref 105 uA)
   with the first sizing on a five-unit hv tail. Three changes were tried, each in the mux4 bench at tt:

   * Five units, a 440 ohm load and a 100 ohm shift gave 0.40 V at 100 uA, but the idle selects then
     rose about 0.2 V whenever their lower pair switched while the upper pair was off.
   * The same without a shift resistor gave 0.38 V, and those bumps crossed the select's middle, so the
     pulse overlap read 75 ps against 31 ps.
   * A 44 kohm keep-alive from the upper emitters to vss, and a 300 ohm rppd between the tail node and the
     hv device, each left the bumps unchanged (0.2 V, scratch copy of the mux4 bench).

   clk_pulse therefore keeps its first sizing, and row mux4_vbc fails at 0.51 V. The bump comes from the
   upper emitters, which carry no current while the lower pair steers into the cascode, so the upper pair
   must charge them before it takes the current.

Latch swing and VBC
   With 380 ohm loads and 0.86 mA of hv tail, the data and hold devices of cml_latch and cml_mux2 reached
   0.44 V of base-collector forward bias at tt (retimer bench, iref 100 uA), because a conducting device
   has its base at the high level and its collector at the low level of a 0.33 V swing. 325 ohm loads gave
   0.39 V at tt and 0.40 V at slow with iref at 100 uA, so the loads are now 300 ohm (0.26 V).

Retimer line timing
   The retimer bench now measures the slots at the selects of a real main mux4 with its own slot pulses.
   At tt every line changed 5 to 10 ps before its slot s+2 opened, because the slot pulses lag the ck4
   pins by about 30 ps and the launch latches by about 27 ps. An rppd in each retimer clock line now delays
   the whole ck4 domain of the retimer, capture included. With 320 ohm on every line, lines 0 and 2 moved
   19 ps and lines 1 and 3 only 11 ps, because the 90 and 270 phases clock four latches and the others ten.
   With 490 ohm on the 0 and 180 phases and 880 ohm on the others, every line changed 18 to 25 ps after
   its slot opened at tt (one 10-word run at the lane's offset, scratch copy of the retimer bench). The
   design takes 950 ohm on the 90 and 270 phases to centre lines 1 and 3 a little more. In the retimer
   bench at tt (signoff sim, schematic, iref 95 to 105 uA) every line changes 13 to 19 ps after its slot
   opens, and the capture window runs from -85 to 155 ps of ck4_0 after ck2, 135 and 105 ps from the
   lane's 50 ps.

Block currents
   The table gives each block's vcc current at tt with iref at 100 uA, from one operating point of the bias
   and one instance of each block at static CML levels (scratch deck, schematic). Each plane's retimer
   holds nine cml_in, one clk2_buf, two clk_buf, 22 cml_latch and four cml_mux2, about 35 mA.

   .. list-table::
      :header-rows: 1

      * - Block
        - Current (mA)
        - Nominal (mA)
      * - bias
        - 0.88
        - 1
      * - cml_in
        - 0.37
        - 0.3
      * - clk2_buf
        - 3.31
        - 2.5 and 0.8 of followers
      * - cml_latch
        - 0.86
        - 0.8
      * - cml_mux2
        - 0.86
        - 0.8
      * - clk_buf
        - 2.97
        - 3
      * - clk_pulse
        - 0.94
        - 1
      * - mux4
        - 2.57
        - 2.5
