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
   source stepping could not recover it, so every npn13G2 instance was given selft=0. That hid a real
   effect: the conducting MSB main device of a static symbol heats by about 20 K and its VBE falls by about
   14 mV at tt, not "less than 10 mV" (see "Self-heating of the output stage" below). With self-heating
   off the lane's operating point converges in about 30 s.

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

Logic
-----

The figures in this section come from Icarus runs of the RTL in the logic bench or in ``benches/train.py``
around the readout of a project-written case, not from a transistor simulation.

Gray map on every serial clock
   The first gearbox mapped the held word into MSB and LSB lines inside its clk_ser process, so Icarus ran
   a 64-step loop on every edge of both halves. 456 us of a training took 40 s of Icarus alone, in a
   scratch testbench with a random comparator. The Gray
   map is now a set of continuous assignments in the word domain, and the clk_ser process only picks a
   half of the held planes, so 1 ms of simulation takes about 2 s.

Termination sweep
   Trying all 16 values of term_code took 64 readings of 11 decisions each, and one long-mode training
   took 456 us of simulated time (57 s for the whole bench). The sequencer now searches term_code by
   successive approximation on the summed drop and reads the neighbour of the result, 5 codes and 20
   readings, so the same training takes 181 us. The drop rises with the code at every corner (row
   ``driver_term_monotonic``), which the search needs.

Comparator callbacks
   A Python callback for each of the 16 comparisons of a decision, with the 278 output bits read as a
   LogicArray each time, cost about 1 ms a comparison, and one training took 13 s of CPU. The testbench
   now asks for the 16 decisions of a ladder code at once and plays them out on cmp_clk, marking them
   stale if any output pin moves first. The logic bench takes about 28 s of CPU for 17 cases.

Decisions left by a time-out
   With the ``trim_wraps`` fault applied to a copy, a trim that its time-out stopped in the middle of a
   decision left queued decisions in the testbench, and the next training in the same case reported a
   pin that moved while they were pending, which hid the real miss. The bench now
   drops queued decisions when a training ends.

Model
-----

The figures in this section come from the model bench (``benches/model.py``) run through ``signoff sim`` at
the corner each note names: transistor runs of the driver and its tails, and the model built on them.

Every operating point of the whole driver needs gmin stepping
   A DC sweep of the whole driver (pre-drivers, output stage, tails, bias, pads and channel) fell back to
   dynamic gmin stepping at nearly every point, even for a 1 mV step of a knob that moves nothing, so a
   point cost about 400 Newton iterations (2.5 s at tt) and the first case run, 768 points, took 665 s of
   CPU at tt. Raising itl1 and itl2 to 400 made it slower (84 s for 36 points), an rshunt of 10 Gohm made
   gmin stepping fail, and a start from a full .nodeset with gmin stepping off converged for small supply
   steps but not for a change of code. The bias, a pre-driver, drv_out and the tails each continue from
   point to point on their own. The bench therefore keeps the whole driver to the states that need it
   (termination against code, the four static symbols of each preset, the trained levels and both ends of
   the de-emphasis walk), and runs the fine DAC sweep and every step of the walk on the tails alone, with
   their emitters held at the voltages the whole driver gives them.

Termination from a transient
   Stepping term_code in a transient, 0.4 ns a code, left the termination between 41.8 and 43.2 ohm at tt
   against 42.2 to 56.8 ohm from the DC sweep: a trim switch turns off only as the level shifter's weak
   PMOS latch charges its gate, which takes far longer than a nanosecond. The termination stays a DC
   sweep, and the static codes need no faster shifter.

DC sweep after a transient
   A DC sweep of the static symbols that ran after a transient with the channel's links altered open and
   back gave both pads at 1.45 V at tt, so the case run holds no transient at all, and the trained run
   places its AC and pulse runs after every DC sweep.

Pulse windows that overlapped
   The first pulse run pulsed the six taps 22 UI apart and kept each response from 2 UI before its
   symbol, but a pulse reaches the far end about 22 UI after its launch, so every window held the tail of
   the previous tap, and the superposed eye came out at -503 mV with 82 bit errors at tt. Each response is
   now kept from 16 UI after its symbol for 22 UI, and the superposed eye of the same driver at tt
   came out at 88.6 mV with no error.

Model bench CPU time
   The bench's budget is 3 CPU minutes a corner, and it is not met: one model bench run took 418 s of CPU
   at tt (108 s of it the block power run, which only tt makes), 487 s at slow, 270 s at fast, 285 s at
   cold and 307 s at hot, each run alone through ``signoff sim`` while other benches shared the machine.
   Most of the time goes to the whole driver's DC points, each of which falls back to gmin stepping (about
   2.5 s at tt and twice that at slow), and to the 9.6 ns pulse run. Three attempts did not shorten it. One
   2D sweep over symbol and case, with the mode and iref taken from a case knob, in place of six symbol
   sweeps, needed gmin stepping at every point and failed from a cold start at its first point (stopped
   after 3 minutes). The termination from a transient is the note above. A .nodeset of every node from a
   converged operating point at tt, with gmin stepping left on, still stepped gmin at every point, and the
   termination sweep had not ended after 5 minutes. One change did help: the pad currents at 99 and 101 uA
   are the nominal ones scaled by the tails' total current at that iref (0.9899 and 1.0101 at tt, from the
   tails run), which removed four of the six symbol sweeps of the whole driver.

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
   the pair bases sit 0.12 V below the follower outputs on a tap of the follower's drop resistor.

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
   has its base at the high level and its collector at the low level of a 0.33 V swing. The loads are now
   325 ohm (0.28 V).

Retimer line timing
   The retimer bench now measures the slots at the selects of a real main mux4 with its own slot pulses.
   At tt every line changed 5 to 10 ps before its slot s+2 opened, because the slot pulses lag the ck4
   pins by about 30 ps and the launch latches by about 27 ps. An rppd in each retimer clock line now delays
   the whole ck4 domain of the retimer, capture included. With 320 ohm on every line, lines 0 and 2 moved
   19 ps and lines 1 and 3 only 11 ps, because the 90 and 270 phases clock four latches and the others ten.
   With 490 ohm on the 0 and 180 phases and 880 ohm on the others, every line changed 18 to 25 ps after
   its slot opened at tt (one 10-word run at the lane's offset, scratch copy of the retimer bench). The
   design takes 950 ohm on the 90 and 270 phases to centre lines 1 and 3 a little more.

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
Driver, second cut
------------------

The figures below come from the driver bench through ``signoff sim signoff/lane.toml driver`` at the corner
named, on the schematic, unless a note names a scratch deck of the block alone.

Thin-oxide tails with no bias
   With iref at 0 the pre-driver loads pull the driver bases to vcc, and the emitters, which were the drains
   of the sg13_lv tail_seg and idac_fine switches, rose to 2.0 to 2.2 V. Every driver tail (tail_seg,
   idac_fine, the dump segments and the pre-driver tail) is now an sg13_hv NMOS mirrored from vbh. A static
   code switches the source's gate between vbh and ground through sg13_lv devices on vdd, which see only
   gate-level voltages, so no series device sits in the tail and none needs a level shifter. Over the power
   states the largest hv tail voltage is 2.40 V (fast), and the largest sg13_lv terminal voltage in the
   driver is vdd itself at every corner.

Tail gates with vdd absent
   With vdd at 0 a code and its inverse both sit at ground, so the pmos pass device of every tail gate
   conducts and all segments would turn on together (about 37 mA, enough to pull the pads into saturation).
   A small thick-oxide pulldown on each gate, driven by a hold node that an rhigh and an hv NMOS gated by vdd
   make in drv_out, holds the sources off until vdd returns. In every power state the driver then draws at
   most 33 uA from vcc (hot).

Finger width of the hv tails
   A narrow hv finger carries more current per micrometre than the reference's 5 um fingers (4.3 um fingers
   gave 5.6 % more at cold in a scratch deck), and the bias block's reference sits near 0.45 V of drain
   voltage while the driver's emitter nodes sit at 0.85 V (cold) to 1.32 V (hot). With 4.05 um fingers
   I_full came to about 18.7 mA at tt. The tails now use 3.35 um fingers, 16 to an LSB unit, and the fine
   DAC's LSB is one such finger, so a unit matches 16 LSBs by construction. I_full is 16.64 mA at tt, 16.73
   mA at cold and 16.40 mA at hot, but 18.34 mA (11 % high) at fast and 15.23 mA (7.7 % low) at slow, where
   the swing is 752 mVppd. A scratch deck of one unit on the bias block at slow gave 317 uA at 0.96 V of
   drain, so the spread lies in the ratio of a 3.35 um finger at the tails' drain voltage to a 5 um finger
   at the reference's 0.45 V, which moves with process and temperature. A reference with the driver's own
   finger width and a drain near 1 V would remove most of it.

Bleed removed
   The always-on bleed of the first lane flowed through its tap's pair and acted as a tap. It is gone, and a
   tap whose code is 0 carries no current (its source gates sit at ground). Its emitter node then floats
   to 1.67 V (tt) to 1.82 V (hot), which the hv sources hold with more than 1.7 V of margin.

Reduced swing and the dump pairs
   The review worked a half-swing preset without a dump to about 1.64 V of conducting VCE at cold. Each
   plane now has 8 dump segments on a common-mode pair with one collector on each pad and both bases at the
   main pre-driver's mid level, taken from two 3 kohm rppd between its outputs. The units on in a plane are
   always 16, so the high pad never rises above its full-swing level. With 8 dump units on, the dump emitter
   sits at 0.73 V at cold, 0.53 V above the 0.2 V that its tail needs. The half-swing preset gives 0.506 of
   the full swing. The largest conducting VCE over every state is 1.415 V at cold, set by a dump device
   during the half-swing transition walk, and 1.476 V at hot. At hot and fast the largest VCE falls as iref
   rises, the mark of the pre-driver's follower sinks, whose collector drop scales with iref.

Pre-driver high level
   The level-shift resistor of drv_pre is shorter, so the high level sits about 0.5 V below vcc in place of
   0.65 V, and a conducting device's VCE is lower by the same amount. The largest base-collector forward bias
   of a conducting HBT is 0.20 to 0.23 V in the static states (the low pad at term_code 15), and 0.325 V at
   fast during a transient, inside the 0.4 V limit.

Emitter node capacitance
   An hv source at 5 uA/um has about 7 times the drain capacitance of the thin-oxide switch it replaces
   (53 fF against 8 fF for one LSB unit).
   Measured with a scratch AC deck at cold (every source of the tap on, drain at 0.75 V), the MSB main
   emitter carries 1.12 pF, the LSB main emitter 0.49 pF and a pre-driver tail 158
   fF, beside 30 fF of wire. The node is the common mode of its pair, so it shapes the crossover and a
   common-mode step on the pads, not the settled levels. The lone level 3 of the long preset now lands 0.7
   to 1.1 % above the linear sum of its taps, where the first lane's sat 0.4 to 0.6 % below it (datasheet,
   driver figures), so the bench prints the signed figure and the row bounds its magnitude.

Self-heating of the output stage
   npn13G2 takes rth = 3260 (4/Nx)^0.9 K/W, and its subcircuit accepts both selft and an instance dtemp (the
   built-in VBIC, level 9). drv_out passes its own selfheat parameter and a start rise for each pair
   (rise_mmain and so on), so the lane can either start every device at its average rise with self-heating
   off, or run with selfheat=1 and its thermal nodes set by .ic before the first solve. Both work in the
   driver bench, and the transient with .ic at the measured rises kept the MSB main thermal node within
   0.3 K of its start over the walk. A static level 3 heats the conducting MSB main device by 19.9 K at tt
   (22.3 K at cold, 16.8 K at hot), which lowers its VBE by 14.4 mV (16.2 mV, 12.4 mV) and raises the swing
   by 0.3 to 0.6 %. The average rise over the transition walk with the long preset is 7.7 K for the MSB main
   pair and 7.4 K for the LSB main pair at tt, and a dump pair at half swing averages 17 to 18 K.

Driver bench run time
   A reset re-reads the whole driver, about 10 s at tt, so the bench first cost 12 s a state. Static
   settings (codes, signs of the symbol, supplies, iref) are now sources that the control section alters,
   and each preset runs its four levels as one DC sweep. Code pins made by B sources from a few setting
   nodes stopped the operating point from converging (the trim's level-shifter latch), so every code pin
   is its own independent source. A DC sweep run right after a reset failed at its second point and fell to
   a transient operating point, so the self-heating comparison uses one operating point a level. A corner
   takes 16 to 20 CPU minutes.
