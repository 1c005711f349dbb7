Design notes
============

Each note records a failure met while the lane was brought up, with its cause and the fix now in the
design. Figures come from simulations at the corner each note names: a bench run through ``signoff sim``, a
run of ``.ci/run``, or a scratch deck of the block alone with the real bias, which is not kept in the
repository. The Logic section's figures come from Icarus runs of the RTL around project-written cases, and
the Model section says where a figure is the model's. Notes before the Output stage layout section are from
the schematic. From that section on, every bench that holds drv_out simulates its extraction, and each note
says whether a figure is from the extracted output stage or the schematic.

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
   cascode emitters sit near 0.4 vcc at every temperature. The diode is fed from vcc (see "Cascode
   reference with iref low").

Replica sink VCE
   With the beta helper the replica's collector sits one VBE above vbq, and its VCE reached 1.62 to 1.72 V
   at tt, fast and cold. A 2 kohm rppd in its collector brought it to 1.07 to 1.33 V. A diode has since
   taken its place (see "Replica VCE while iref comes up").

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
   1.25 V, and an NMOS tail at vcc - VBE passed 1.32 V. Emitter followers now shift the input down
   first.

Sink VCE at the hot corner
   Follower outputs and clock tails sit near vcc - VBE (about 1.85 V at hot), so their npn13G2 sinks saw
   1.7 V of VCE. An rppd drop of 0.3 to 0.5 V above each sink brought the worst to about 1.43 V. The same
   node ruled out an sg13_lv tail for clk_buf. These sinks and the clk_buf tail are now sg13_hv NMOS on
   vbh (see "Clock sinks while iref comes up"). The drops of clk_buf and clk2_buf stay to keep the drain
   capacitance off the followers and the common emitter, and clk_pulse has lost its drop.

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
   (hot) and 1.82 V (cold). A 0.1 V shift and a cascode on the lower collector brought the worst to
   1.43 V. The gate is now single-level (see "Base-collector forward bias in clk_pulse") and has no lower
   pair.

Follower sink VCE in clk_pulse
   The output follower's sink reached 1.71 V at hot. A 500 ohm rppd in series with its collector brought
   it to 1.43 V. Without the shift the follower sits 0.1 V higher, so the rppd is now 750 ohm, and the
   sink's VCE was 1.45 V at hot (mux4 bench). The sink is now an sg13_hv NMOS on the output itself, with
   no drop (see "Clock sinks while iref comes up").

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

Termination readings at the ladder's bottom
   The termination step read both pads at symbol 0, where pad p carries the full main current and the test
   current. At cold its first reading sat 11.6 mV above the ladder's bottom at the comparator, and the
   logic retried a reading at either end of the ladder until its time-out, so a few percent of rppd, offset
   or divider error would have ended the training in term_timeout with term_code 8. Each pad is now read at
   the symbol that leaves the small current on it (txp at 3, txn at 0). A reading at either end is a
   decision of the search, toward the ladder's middle, and a code with such a reading is never kept. A
   search that reads no code inside the ladder starts again until its limit, so the out-of-range case still
   ends in term_timeout (row ``logic_timeout``). The smallest distance of a visited reading to either end,
   row ``term_read_margin``, is 104.8 mV at cold and 166.5 mV at tt (``signoff sim`` runs of the model
   bench on commits 45c326e and adaf8c0).

Codes of a training that ended badly
   The model and lane benches printed the training's flags and used its codes regardless, so a training
   that timed out in the termination step signed off on reset codes. The model, lane and cal benches now
   fail on a training that is not done, has no valid termination, or raised a time-out, saturation or
   trim_flat flag, and name the flag. The cal bench's training runs inside the sample's ngspice run, whose
   log shows only a missing result, so the training writes its failure to a file that the bench reports.

Codes that moved during the termination step
   Before the first preset load the applied codes followed the live preset registers, so a mode write
   during the 720 us termination step moved each pad's current by about 1 mA between a side's two
   readings. The training request now copies the preset, and the codes hold until the training ends. A mode
   written during a training is served after it, with busy held high so that a poll does not see the gap.

Flat levels and the preset limit
   Four equal level readings (a dead driver) gave a trim error of 0, and the trim ended done with no flag.
   The trim now needs the two MSB steps to sum to 32 ladder codes or more, against 659 in long mode and 499
   in short mode at cold, and sets trim_flat otherwise. The preset step lasts at most 257 cycles, while its
   limit counted ticks of 1024 cycles, so preset_timeout could never fire, and a limit of 0 moved the
   sequencer between idle and the preset load on every cycle. PRESET_LIMIT now counts cycles (reset value
   1024), a limit of 0 means no limit on every step, and a preset time-out drops the mode change written
   during it.

Registered code pins and the bench's run time
   The first version of the registered driver pins assigned each thermometer bit in a loop inside the
   clocked process. Icarus ran that loop on every edge, and the logic bench took 152 s of CPU in place of
   about 90 s. The decode is again a set of continuous assignments, and one flip-flop word holds all 96
   pins, which costs 63.2 thousand instructions a cycle against 59.7 thousand before (callgrind on a
   scratch testbench of 20000 cycles). With the new cases the bench simulates about 62 ms, and one Icarus
   process took 185 to 194 s of CPU beside other runs. The cases are now shared among four Icarus
   processes by their simulated time, so the bench takes 53 s of wall time and 193 s of CPU at tt beside a
   model bench run, and 44 s and 161 s beside a lane run (``signoff sim`` on commit 557fafa). The CPU stays
   over the bench's two-minute budget, and ``signoff/pending`` lists it (``logic-bench-cpu``).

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

Operating points straight to gmin stepping
   Every operating point of the whole driver and of the whole lane first spent up to 100 Newton
   iterations from a cold start, which never converged, and then converged through dynamic gmin stepping
   in about 300 more. The driver, pulse and block power decks now set ``noopiter``, so they go straight to
   gmin stepping. In a scratch copy of the trained run at tt the iterations of its DC sweeps fell from
   5247 to 4236, and every settled level, walk point and return-loss point stayed within 0.5 nV. Note
   that an operating point is only as exact as Newton's tolerance, so two runs that reach it by different
   paths can differ by tens of microvolts (155 uV at a pad in one pair of runs).

Termination from a small-signal current
   The termination took 32 operating points, both test currents at each code, because a dc sweep of the
   whole driver restarts from gmin stepping at every point. The bench now holds both pads at half the
   test current (1 mA) and reads each pad's impedance from a 1 kHz AC analysis, one operating point a
   code. The slope in the middle of the test current differs from the secant over it only by the
   third-order bend of the pad's V-I curve. At tt code 0 agreed with the old sweep within 0.0004 ohm, and codes 1 to 15 came out
   0.005 to 0.024 ohm higher, because the dc sweep had left its 2 mA points 10 to 48 uV away from a
   plain operating point of the same state. At code 1 and 2 mA, a separate ``op`` gave txp at
   1.879518 V, the sweep 1.879566 V, and the settling run below 1.879518 V.

Base of the pulse responses
   With ``noopiter`` in the trained deck, the model's peak-distortion eye at tt fell from 19.19 to
   13.00 mV and the superposed eye from 80.77 to 79.31 mV, although no pulse response changed its shape.
   All six had moved by the same 58 uV. The base was read in the 4 UI before the first launch at 0.3 ns,
   while the far end still held the operating point's own error, which the driver's settled level only
   replaced 1.35 ns into the run, after crossing the channel. The peak-distortion eye adds the
   magnitudes of about 130 cursors, so an offset of 58 uV moves it by about 7 mV. The pulse run now
   stays quiet for 2 ns and reads its base in the last 4 UI of that time. Read from the quiet far end
   between 1.45 and 1.70 ns, the old run and the new one gave 80.77 and 80.75 mV, and 19.19 and
   19.06 mV.

Block power in the lane bench
   The block power run solves the whole lane once at tt, about 60 s of CPU (dynamic gmin stepping fails
   and true gmin stepping converges), and no row of the model bench reads it. It now runs in the lane
   bench at tt, which prints ``lane.block_power_mw`` and gave the same blocks to 0.1 mW in a run of the
   lane bench at tt on the model's tt codes (bias 2.4, each retimer 87.9, FFE 123.7, driver 70.8 mW).

Static states from a settling transient
   This fourth attempt at the operating points stepped the whole driver through all its static states in
   one transient, each state held 2 to 4 us after a ramp and read at the end of its hold. At tt the 40
   case states took 701 time points and 2148 iterations with gear integration, where the dc sweeps take
   about 450 iterations a point, and the pad states agreed with the dc sweeps within 30 nV. The
   channel's T lines drifted by volts at steps of a microsecond, with trapezoidal integration as well,
   so the run loaded the pads with the channel's DC resistance (1.12 ohm a line, from an operating point
   of the channel alone). It is not used, because the transitions between states failed with "timestep
   too small" in an HBT (xbias.xqsink, xbias.xqhelper, the pre-driver pairs and followers): with 200 ns
   ramps at slow, fast, cold and hot, with 20 ns ramps for the trained states at tt, and with 1 ps ramps at
   nearly every corner. Even steps of 1e-18 s did not converge there.

Termination on the output stage alone
   The fifth attempt ran the termination sweep on a deck of the bias, tails, output stage and pads, with
   the pre-driver outputs held at the voltages of a whole-driver operating point, because the output
   stage and the tails continue from point to point on their own. Together they did not: after 5 minutes
   of CPU at tt the sweep had restarted gmin stepping six times and finished no code.

Model bench CPU, second round
   The table gives ``model.cpu_s`` from ``signoff sim`` of bench model before and after the changes
   above (``noopiter``, the termination from AC, the 2 ns pulse lead and the block power moved to the
   lane bench), with other jobs sharing the machine in every run, so the figures scatter by 10 to 20 %.

   .. list-table::
      :header-rows: 1

      * - Run
        - Case run
        - Trained run
        - Tails runs
        - Block power
        - Total
      * - Before, tt
        - 71 s
        - 62 s
        - 16 s
        - 62 s
        - 218 s
      * - Before, cold
        - 61 s
        - 74 s
        - 23 s
        - none
        - 164 s
      * - After, tt
        - 48 s
        - 81 s
        - 17 s
        - none
        - 151 s
      * - After, cold
        - 39 s
        - 58 s
        - 20 s
        - none
        - 124 s

   The figures at tt before and after are below. They are the same to within the 58 uV base offset
   above, except the termination, which moved by the dc sweep's error. At cold the eyes were unchanged
   (83.207 and 21.712 mV) and the termination rose from 49.347 to 49.367 ohm and from 49.557 to
   49.590 ohm.

   In the sign-off run of ``.ci/run`` on commit 0616cc0, with eight jobs on eight cores, the model bench
   took 151, 205, 137, 132 and 170 CPU s at tt, slow, fast, cold and hot. Slow still misses the 180 s
   budget, so the budget stays open in ``signoff/pending`` after these five attempts.

   .. list-table::
      :header-rows: 1

      * - Figure at tt
        - Before
        - After
      * - Termination, txp and txn
        - 49.869, 49.750 ohm
        - 49.886, 49.762 ohm
      * - Termination calibrated at 99 uA
        - 50.901, 50.794 ohm
        - 50.917, 50.805 ohm
      * - RLM
        - 0.99902
        - 0.99902
      * - De-emphasis, largest and post off
        - 8.5514 dB, 2.26e-8 dB
        - 8.5514 dB, 2.36e-8 dB
      * - Largest walk step
        - 0.78403 %
        - 0.78403 %
      * - Swing and return loss
        - 835.12 mVppd, 7.924 dB
        - 835.12 mVppd, 7.924 dB
      * - Superposed and peak-distortion eyes
        - 80.77, 19.19 mV
        - 80.80, 19.29 mV

   The 180 s budget is met at cold and at tt in these runs, but not with margin at tt, and the sign-off
   run with eight jobs on eight cores took 1.5 to 1.8 times the CPU of a run on a quieter machine. What is
   left is about 50 operating points of the whole driver, each about 300 Newton iterations of gmin
   stepping, and the 11.4 ns pulse run, and no way was found to make Newton continue from one operating
   point of the whole driver to the next.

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
   that makes vbn and vbq, and vcas comes from vcc alone, so no output of the bias needs vdd. The mirror's
   cascode takes its gate from a tap about 0.23 V above the cascode divider's (1.19 to 1.35 V), which
   holds the mirror drain at 0.30 to 0.58 V over the five corners (0.34 to 0.57 V over cold, tt and hot
   before vcas was fed from vcc). No start-up is needed because every current comes from iref or, for
   vcas, from vcc.

Lane operating point with the hv reference
   The hv reference's gate is the iref node, and Newton starts it off. Without a guess for vbh the retimer
   bench's operating point failed at tt through gmin and source stepping ("singular matrix: check node
   iref"). The retimer bench now sets vbh = 0.83 V as a .nodeset. A lane deck at tt did not converge in
   10 minutes with vbh added to its guesses, while the same deck converged at hot and cold.

cml_in drains with vdd at 0
   With vdd at 0 both inputs of the sg13_lv pair are low, and the bleed between the two drains carried
   nothing, so each drain could float to vcas less a leakage VBE, about 1.5 V at hot. A 40 kohm rhigh from
   each drain to vss keeps about 25 uA in each cascode in every state. The largest sg13_lv terminal
   voltage in the lane with vdd at 0 is 1.15 V at hot and 1.10 V at cold. Because the bleeds hold the
   cascodes on with iref at 0 too, vcas must be there without iref (see "Cascode reference with iref
   low").

clk2_buf saturation
   At slow the 25-unit sg13_lv tail carried about 2.9 mA at its 0.8 V drain, the shift and loads dropped
   1.48 V, and the conducting collector sat 0.77 V under its base. The pair now has two emitters, its tail
   is 24 hv units (2.5 mA at the tail's real drain voltage), the shift is 300 ohm in place of 340 ohm, and
   the pair bases sit 0.12 V below the follower outputs on a tap of the follower's drop resistor. The
   largest base-collector forward bias of any conducting HBT in the retimer bench is now 0.39 V at tt and
   at slow (iref 95 to 105 uA, signoff sim, schematic).

Base-collector forward bias in clk_pulse
   The retimer and mux4 benches now print the largest base-collector forward bias of any conducting HBT
   from terminal voltages. The first clk_pulse was a series gate, phase a at H level on the upper pair and
   phase b at L level on the lower pair. Its off-side upper device had its base at the clock's H level and
   its collector below the shift and the whole swing, so it reached 0.51 V at tt (mux4 bench, iref 105 uA)
   with the first sizing on a five-unit hv tail. Three changes were tried, each in the mux4 bench at tt:

   * Five units, a 440 ohm load and a 100 ohm shift gave 0.40 V at 100 uA, but the idle selects then
     rose about 0.2 V whenever their lower pair switched while the upper pair was off.
   * The same without a shift resistor gave 0.38 V, and those bumps crossed the select's middle, so the
     pulse overlap read 75 ps against 31 ps.
   * A 44 kohm keep-alive from the upper emitters to vss, and a 300 ohm rppd between the tail node and the
     hv device, each left the bumps unchanged (0.2 V, scratch copy of the mux4 bench).

   The levels in a scratch copy of the mux4 bench (tt, iref 105 uA) show why. The H level is vcc and rings
   about 20 mV above it, and the off-side collector sat 0.1 V of shift and 0.3 V of swing below vcc. The
   gate current was not steady either. At every lower-pair edge both lower bases crossed 0.17 V under
   their high level, the tail node (mostly the hv drain) followed them down and back, and the idle upper
   emitters had to fall 0.3 V before the upper pair took the current. The lower pair's current fell from
   0.62 to 0.28 mA and then overshot to 0.83 mA. The overshoot deepened the output low by 0.1 V, which took
   VBC from 0.40 to 0.51 V. Where the lower pair handed the current from the cascode to the idle upper pair,
   both paths fed the output load, so the same dip lifted the idle select by 0.21 V (62 % of its swing).
   A smaller swing only brought that bump nearer the select's middle, as the second change showed.

   clk_pulse is now a single-level emitter-coupled gate. Phase a (pin an) and phase b (pin bp) both come at
   H level, each on its own device with its collector on the output load, against a third device on a
   threshold near the clocks' common mode. The output is high only while both inputs are under the
   threshold. In the idle state one input device always holds the current, so the common emitter moves only
   at the pulse edges. Four 40 kohm rhigh from the clock pins set the threshold, an 18 kohm rhigh to vcc
   lifts it about 55 mV so that adjacent pulses overlap, and 55 fF of MIM holds it against the base current
   of the threshold device. The load hangs from vcc with no shift, so a conducting input device sees only
   the output swing as VBC (450 ohm, 0.27 V at 0.6 mA), and the follower puts the select high at vcc - VBE,
   the L level. A 1.4 kohm rppd between the common emitter and the hv tail keeps the tail at its sized 0.7 V
   and its capacitance off the emitter. The gate draws 0.94 to 0.95 mA at tt with iref at 100 uA (scratch
   deck of one instance at static levels). tx_ffe and the mux4 and retimer benches take phase b from the H
   outputs of clk_buf, so the L outputs of the four FFE buffers now drive nothing.

   The steps toward it, each in a scratch copy of the mux4 bench (worst over iref 95 to 105 uA):

   * A 250 ohm tap in the follower's drop resistor kept the select at its old level, but the pulse edge
     grew to 33 ps at tt and 46 ps at slow, the pulses no longer overlapped (-3.5 ps at tt), and settling
     at slow fell to 91.7 %. clk_pulse's own devices stayed at 0.28 V, and the row read 0.376 V at tt and
     0.379 V at slow, set by the mux4 data pairs.
   * Without the tap and with the threshold capacitor the edge was 21 ps at tt and 28 ps at slow, but the
     pulses crossed at their middle (overlap 2.5 ps), and the mux4 data pairs reached 0.404 V at slow and
     cold.
   * A 1 kohm or 2 kohm rppd in series with the phase-b base delayed the falling edge. The overlap rose to
     9 and 15 ps at tt and the row fell to 0.384 and 0.370 V at slow, but with 2 kohm the edge took 61 ps
     at slow.
   * The threshold was raised instead, with 25, 18 and 14 kohm to vcc (about 45, 55 and 65 mV). The overlap
     was 9 to 16 ps, the row at slow 0.380, 0.373 and 0.367 V, and the edge at slow 33, 36 and 40 ps. The
     design takes 18 kohm. A 500 ohm load raised the row to 0.381 V at slow, and without the capacitor the
     edge took 68 ps at slow.

   The mux4 data pairs now set the row. A conducting data device has its base at the high data level and
   its collector at the output low, so its VBC is the peak output swing. With the series gate the mux4's own
   24-unit tail dipped at every select handover in the same way, its current swung from 1.5 to 3.6 mA, and
   the data pairs reached 0.405 V at tt, 0.419 V at slow and 0.414 V at cold (iref 105 uA, scratch copy of
   the mux4 bench), behind the 0.51 V of clk_pulse. With the overlapping pulses one select stays high through each handover, and the
   current stays within 2.1 to 3.0 mA. The idle selects move by at most 32 mV (12 % of their swing) at tt
   and slow, against 0.21 V before. The slots open about 10 ps earlier after ck4_0 (slot delay 17.9 ps at
   tt against 27.5 ps).

   The table gives the mux4 rows with the single-level gate, from ``signoff sim`` of bench mux4 at each
   corner (schematic, worst over iref 95 to 105 uA). Every row is met at every corner.

   .. list-table::
      :header-rows: 1

      * - Row
        - tt
        - slow
        - fast
        - cold
        - hot
      * - mux4_vbc (V)
        - 0.351
        - 0.372
        - 0.332
        - 0.357
        - 0.336
      * - mux4_settle (%)
        - 96.9
        - 94.9
        - 97.6
        - 96.6
        - 96.8
      * - mux4_pulse_edge (ps)
        - 27.1
        - 36.4
        - 21.1
        - 28.1
        - 28.3
      * - mux4_pulse_overlap (ps)
        - 12.2
        - 13.2
        - 10.7
        - 13.5
        - 10.8
      * - mux4_swing (mV)
        - 299
        - 325
        - 280
        - 310
        - 284
      * - mux4_vce (V)
        - 1.235
        - 1.150
        - 1.358
        - 1.245
        - 1.448
      * - mux4_hv_tail (V)
        - 0.906
        - 0.783
        - 1.044
        - 0.702
        - 1.148
      * - mux4_tail_headroom (V)
        - 0.728
        - 0.639
        - 0.804
        - 0.509
        - 1.005

   In the lane bench (``signoff sim``, schematic) every row is met at tt and slow with no bit error.
   lane_vbc is 0.370 V at tt and 0.380 V at slow, both at a retimer select device, so no clk_pulse device
   comes higher. The lane has not been run at fast, cold and hot with the new gate.

Latch swing and VBC
   With 380 ohm loads and 0.86 mA of hv tail, the data and hold devices of cml_latch and cml_mux2 reached
   0.44 V of base-collector forward bias at tt (retimer bench, iref 100 uA), because a conducting device
   has its base at the high level and its collector at the low level of a 0.33 V swing. 325 ohm loads gave
   0.39 V at tt and 0.40 V at slow with iref at 100 uA, so the loads are now 300 ohm (0.26 V). The tails
   have since dropped to seven hv units (0.23 V, see the next note).

ck2 levels and VBC in the retimer
   In the sign-off run row retimer_vbc failed at fast (0.444 V) and cold (0.417 V). A scratch copy of the
   retimer bench repeats both figures and names the devices: the clock devices of the ck2 hold latches
   (xha0 to xha3, xq5 on clock2n), with iref at 95 uA. The 300 ohm shift of clk2_buf holds the high
   level of ck2 a fixed drop below vcc (0.66 V at fast), while the emitters of the data pair above sit one
   VBE (0.9 V) below the receiver outputs and fall about 0.2 V more where the cml_in outputs cross low,
   because the falling output drops fast with its turn-on kick and the other rises through 1 kohm. A
   smaller iref lowers the shift further. Next came the data devices of cml_mux2 (0.395 V at cold, iref
   105 uA), whose collectors dip 0.1 V below the low level as the select pair's tail climbs back after the
   ck2 crossing, the hold devices of the ck2 latches (0.386 V) and the bias's beta helper (0.394 V at cold,
   iref 105 uA), whose collector sits one diode drop below vcc.

   The bench tested conduction on each device's current after a reset, which ngspice then returns as the
   value at the stop time, so a device off at the end of a run was never checked. Each run now saves the
   currents again after its reset. The corrected test gave the same figures at fast and cold.

   Three changes were tried in scratch copies of the retimer bench (one 10-word run at the lane's offset
   for each iref, schematic):

   * A diode-connected two-emitter npn13G2 as the shift, so the clock's high level follows the data
     emitters' VBE: the ck2 clock devices fell to 0.19 V and the clk2_buf pair rose to 0.25 to 0.30 V, but
     the figure was still 0.364 V at fast (cml_mux2 data devices) and 0.396 V at cold (the helper).
   * The diode shift, 270 ohm loads in cml_latch and cml_mux2 and eight emitters in the helper's diode:
     0.325 V at fast and 0.328 V at cold (iref 100 uA only), but every line changed about 1 ps earlier and
     the line margin at fast fell to 9.6 ps against 10 ps.
   * The diode shift, seven hv units in place of eight in cml_latch and cml_mux2 (0.75 mA, 0.23 V across
     300 ohm) and the eight-emitter helper diode: 0.325 V at fast, 0.345 V at cold, 0.343 V at slow,
     0.339 V at tt and 0.318 V at hot, with the line margin at fast at 10.3 ps.

   The design takes the third change, which also saves about 3 mA in each retimer. The table gives the
   retimer bench's figures after it (signoff sim, schematic, iref 95 to 105 uA). Against the sign-off run
   the ck2 edge is 3 to 4 ps slower and the line margin at fast 0.4 ps smaller.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - cold
        - hot
      * - Capture window (ps)
        - 240
        - 240
        - 240
        - 235
        - 245
      * - Margin from the lane's offset to the early / late window edge (ps)
        - 135 / 105
        - 125 / 115
        - 140 / 100
        - 120 / 115
        - 145 / 100
      * - Smallest margin of a line inside its slot s + 2 (ps)
        - 12.8
        - 14.5
        - 10.3
        - 14.6
        - 11.0
      * - ck2 edge, 10 to 90 % (ps)
        - 40.8
        - 52.1
        - 33.4
        - 46.0
        - 38.0
      * - Largest conducting VBC (V)
        - 0.339
        - 0.343
        - 0.325
        - 0.345
        - 0.318
      * - Largest conducting VCE (V)
        - 1.465
        - 1.390
        - 1.556
        - 1.374
        - 1.551
      * - Largest sg13_lv terminal voltage (V)
        - 1.281
        - 1.240
        - 1.298
        - 1.287
        - 1.295
      * - Largest / least hv tail drain voltage (V)
        - 1.69 / 0.48
        - 1.63 / 0.45
        - 1.78 / 0.55
        - 1.52 / 0.27
        - 1.89 / 0.75

   Lane runs on these circuits (``signoff sim`` of the lane bench at tt and cold, schematic, iref 100 uA)
   give 0.341 V at tt and 0.359 V at cold as the largest VBC of a retimer device, against 0.379 V at tt on
   the circuits before the change. At cold the clk_buf tail sinks (xck4a.xqt) set it, and the bias helper
   reaches 0.371 V. Row lane_vbc then still failed on the old clk_pulse (0.505 V at tt, 0.523 V at cold), and the mux4
   data devices under the retimer lines reach 0.403 V at tt (0.402 V before) and 0.411 V at cold. At tt
   the lane draws 369.6 mW in place of 383.3 mW, and its eye rose from 84.11 to 88.19 mV, so the model
   error grew from 3.96 to 8.41 %.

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
   lane's 50 ps. The single-level clk_pulse (see "Base-collector forward bias in clk_pulse") opens the
   slots about 10 ps earlier, so every line now changes 25 to 29 ps after its slot opens and 32 to 36 ps
   before it closes (row retimer_line_slot 25.2 ps). The window and offsets are unchanged, and every
   retimer row is met (retimer bench at tt, signoff sim, schematic). The other corners have not been run
   with the new gate.

Block currents
   The table gives each block's vcc current at tt with iref at 100 uA, from one operating point of the bias
   and one instance of each block at static CML levels (scratch deck, schematic). Each plane's retimer
   holds nine cml_in, one clk2_buf, two clk_buf, 22 cml_latch and four cml_mux2, about 32 mA.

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
        - 3.32
        - 2.5 and 0.8 of followers
      * - cml_latch
        - 0.75
        - 0.8
      * - cml_mux2
        - 0.75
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

Lane run time, self-heating and power-up
----------------------------------------

The figures in this section come from the lane and power-up benches on the schematic, run one corner at
a time with no other ngspice run of the lane beside them. Runs marked "copy" used a scratch copy of the
circuits in which only the supply nets inside tx_lane were renamed (see "Supply net renamed inside
tx_lane" below). None comes from the model or an extracted layout.

Where the lane spends its time
   ``rusage all`` at the end of the lane's control block gives the split below, for the first-cut lane
   at tt with a 2 ps ceiling and the Sparse 1.3 solver (``signoff sim`` of bench lane, corner tt).

   .. list-table::
      :header-rows: 1

      * - Item
        - Value
      * - Accepted time points (rejected)
        - 7855 (3)
      * - Newton iterations in the transient
        - 29836, about 3.8 a point
      * - Operating point
        - 44 s
      * - Device evaluation in the transient
        - 403 s
      * - LU factor and solve in the transient
        - 240 s
      * - Whole analysis
        - 731 s

   The step count is set by the ceiling (12.5 ns over 7855 points is 1.6 ps a point, against the 2 ps
   ceiling), and a third of the time went into the sparse solver.

Time-step ceiling against a 1 ps run
   The ceiling was chosen after one comparison with a 1 ps run of the same deck. Every run in the table is
   the first-cut lane at tt with the hand-chosen long preset (term_code 8), no driver heating, and the eye
   of the same 127 compared symbols (first symbol 23).

   .. list-table::
      :header-rows: 1

      * - Run
        - Ceiling
        - Solver
        - Worst eye
        - Eyes 1, 2, 3
        - Time points
        - CPU
      * - Reference, scratch deck
        - 1 ps
        - Sparse
        - 82.82 mV
        - 86.6, 82.8, 90.9 mV
        - 14225
        - 1131 s (1085 s transient)
      * - First cut, ``signoff sim``
        - 2 ps
        - Sparse
        - 82.94 mV
        - 86.6, 82.9, 90.8 mV
        - 7855
        - 731 s (687 s transient)
      * - Lane bench, copy
        - 2 ps
        - KLU
        - 82.98 mV
        - 84.9, 83.0, 90.8 mV
        - 7855
        - 455 s transient
      * - Lane bench, copy
        - 3 ps
        - KLU
        - 83.04 mV
        - 84.9, 83.0, 90.7 mV
        - 5858
        - 350 s transient
      * - Lane bench, copy
        - 4 ps
        - KLU
        - 83.30 mV
        - 84.9, 83.3, 90.3 mV
        - 4691 (38 rejected)
        - 326 s transient

   The worst eye at 3 ps is 0.22 mV from the 1 ps run, inside the 2 mV that the comparison allows, so the
   lane now runs with a 3 ps ceiling on KLU. A 4 ps ceiling still agreed (0.48 mV) but saved only 7 %,
   because it rejected more steps and needed 4.3 iterations a point. Looser Newton tolerances (vntol 10 uV,
   abstol 0.1 nA) at 3 ps gave the same eye (83.04 mV) and 347 s, so the defaults stay. The first eye of the two KLU runs sits 1.7 mV lower than in
   the Sparse runs. They start from a different operating point, and the termination trim's level
   shifters in that lane had a floating vdd (see below), so their latches could settle either way. The
   worst eye, which the rows judge, is not the one that moved.

Transient on KLU from a first solve
   The bench first solves the operating point in a run of its own (Sparse, the bias guesses as nodesets),
   then runs the transient on KLU with every transistor terminal given the first solve's value as a
   nodeset. KLU cannot add the diagonal entry that a nodeset needs on a net that touches only kit
   resistors (vmid), so only transistor terminals are set. A plain op analysis of the lane failed through
   gmin and source stepping where the operating point of a transient converged by dynamic gmin stepping,
   so the first solve is a transient of one step. Even from the first solve's nodes, KLU's operating point
   needed gmin stepping at tt (122 to 153 s), while at cold it took 4 s. Holding the terminals by ``.ic``
   did not shorten it and moved the eye by 1 mV, so the nodeset stays. The lane prints the transient's CPU
   as ``lane.cpu_s`` (row ``lane_cpu``), both operating points as ``lane.op_cpu_s``, and the two ngspice
   processes together as ``lane.total_cpu_s``.

Stimulus without breakpoints
   At the 3 ps ceiling 2769 of the 5864 time points at cold lay below the ceiling, most of them just
   after a breakpoint. Every corner of a pwl or pulse source is a breakpoint, ngspice cuts the step to a
   tenth after each one, and the four ck4 phases, ck2 and the sixteen data lines set about 1300 of them
   in 12.5 ns. The clocks and data lines are now B-sources whose value is a pwl of time, the same
   waveforms with no breakpoints, each ending on a flat point past the run because a B-source pwl extends
   its last segment. The table compares them with a 1 ps run of the same deck. All runs are copies of
   the lane bench at cold on the current circuits, with the codes of a model bench run at cold (term_code
   4) from a file and other jobs sharing the machine, so the CPU figures scatter and the iterations are
   the better measure.

   .. list-table::
      :header-rows: 1

      * - Stimulus
        - Ceiling
        - Worst eye
        - Eyes 1, 2, 3
        - Time points
        - Iterations
        - Transient CPU
      * - pwl and pulse (reference)
        - 1 ps
        - 89.73 mV
        - 89.7, 90.8, 93.2 mV
        - 14225
        - 56837
        - 772 s
      * - pwl and pulse
        - 3 ps
        - 89.31 mV
        - 89.3, 90.2, 92.6 mV
        - 5864
        - 29095
        - 373 s
      * - B-source
        - 3 ps
        - 89.27 mV
        - 89.3, 90.3, 92.1 mV
        - 4180
        - 22841
        - 332 s
      * - B-source
        - 3.5 ps
        - 89.03 mV
        - 89.0, 90.2, 91.6 mV
        - 3588
        - 20208
        - 225 s
      * - B-source
        - 4 ps
        - 88.80 mV
        - 88.8, 89.7, 91.0 mV
        - 3145
        - 18332
        - 222 s

   The lane now runs the B-sources at a 3.5 ps ceiling. Its worst eye is 0.70 mV under the 1 ps run,
   inside the 2 mV that the comparison allows, and it takes 31 % fewer iterations than the 3 ps pwl run,
   against 21 % at 3 ps. At 4 ps the eye was still within 1 mV, but the largest conducting driver VCE
   came out 13 mV under the 1 ps run (1.447 against 1.460 V), against 3 mV at 3.5 ps. The largest VBC
   moved by less than 0.5 mV in every run. A first B-source run without the final flat points ramped
   four data lines out of range after their last edge and counted 30 overstressed receiver devices.

   ``signoff sim signoff/lane.toml lane --corner cold`` then gave ``lane.cpu_s`` 201.6 s (3588 time points,
   20075 iterations), ``lane.op_cpu_s`` 39.7 s and ``lane.total_cpu_s`` 244.5 s, with the worst eye
   89.04 mV, no bit error and no device overstressed. The lane bench run by hand at tt, on the codes of
   the model bench at tt from a file, gave 208.3 s (3587 time points, 16383 iterations), a worst eye of
   83.84 mV and ``lane.block_power_mw`` 372.84 mW. In the sign-off run with eight jobs on eight cores
   the 3 ps pwl transient took 451 to 630 s, so at the same load 31 % fewer iterations would put the
   slowest corner near 440 s.

Driver temperature in the lane
   In the kit's npn13G2 card, selft only scales rth (3260 x (4/Nx)^0.9 K/W), and dtemp is passed to the
   VBIC instance. ngspice accepts ``dtemp`` on the instance line and through ``alter
   @q.PATH.qnpn13g2[dtemp]``. A test deck at tt (VBE 0.85 V, VCE 1.5 V, Nx = 1) gave 0.514 mA cold,
   0.612 mA at dtemp = 10 and 0.717 mA at dtemp = 20, the same as running the whole deck 10 K and 20 K
   warmer. With selft = 1 the device reached 0.617 mA with its thermal node at 10.5 K, as expected.

   Note that in ngspice a selft = 0 instance of npn13G2 can take the temperature of a selft = 1 instance
   that is loaded after it. In a deck with a selft = 0 device (Nx = 2) ahead of a selft = 1 device, the
   first carried 1.235 mA in place of 1.029 mA, which is 10.5 K warmer, while its own thermal node stayed
   at 0. Swapping the two lines removed the error. A bench that mixes the two settings can therefore heat
   devices that should be at ambient. For this reason the lane keeps self-heating off everywhere and sets
   each drv_out HBT's dtemp from its first solve: a pair dissipates its tail current times its VCE on one
   side or the other, and PRBS7 holds either side on for half the symbols, so each device starts at rth
   times half the pair's power. The bench fails if a driver's thermal node is not at 0. At tt the main MSB
   pair starts 10.4 K above ambient on the first-cut driver and 8.4 K on the driver with dump pairs.

Supply net renamed inside tx_lane
   The xdriver line of tx_lane passes more than 100 nets, and ngspice's numparam replaced its vdd with the
   text ``{vdd}``, so the driver's vdd became a floating net (xlane.{vdd}, 4 mV in the first solve at tt).
   The trim level shifters of the termination then have no supply and their latches hold whatever state
   the operating point gave them. The lane bench now fails when any net name holds a brace. tx_lane now
   names its supply ports and nets supply_vcc and supply_vdd, as the top-level decks already did, and the
   model bench's block power deck maps them back to vcc and vdd of each block.

Trained codes refused at fast
   The lane bench required exactly 16 units in each plane, but the level trim moves the LSB main fine code
   away from the preset's 16 by design. At fast the logic trimmed it to 17 (16.0625 units), and the lane
   bench stopped before its transient in the sign-off run. The LSB plane may now sit within one unit of 16,
   the trim's whole reach, while the MSB plane still holds exactly 16. The lane at fast then ran on the
   trained codes with no bit error (``signoff sim signoff/lane.toml lane --corner fast``, schematic).

Operating point at the slow corner
   With the bias and driver of the interface merges, a first solve of one 1 ps step failed at slow
   ("timestep too small" at the initial time point, in the retimer's ck2 receiver xretimer_msb.xck2.xqb),
   while a 300 ps run at a 3 ps ceiling from the same deck passed. The first solve now runs 5 UI at the
   lane's own ceiling and keeps only its operating point.

Power-up bench
   The power-up bench (benches/powerup.py, bench powerup) runs the whole transistor lane, with the long
   channel and the far end of the lane bench, in each power state and along both supply orders. The data
   and ck2 inputs and every static code pin hang from vdd through 50 ohm, and the ck4 inputs are held at one
   phase by dividers from vcc, so each input falls with the supply that drives it. The codes are those of a
   lane in reset: 16 main units a plane and term_code 8.

   .. list-table::
      :header-rows: 1

      * - Run
        - What is solved
      * - up, iref_off, vdd_off, vcc_off
        - Operating point with all up, iref at 0, vdd at 0 and vcc at 0 (the other two up)
      * - vcc_first
        - vcc swept up with vdd and iref at 0, then vdd, then iref
      * - vdd_first
        - vdd swept up with vcc and iref at 0, then vcc, then iref
      * - power_down
        - iref swept from 100 uA to 0 with both supplies up

   Each sequence is one DC sweep of a ramp source. vcc, vdd and iref are behavioural sources, each a
   share of its full value that follows the ramp over its own unit interval, so a sequence of three
   steps is a sweep from 0 to 3 in 96 equal steps (32 a source, an exact binary step, so the sweep ends
   on its last level). Every point starts from the solution of the point before, also where one source
   stops and the next starts. Ramps of 100 ns in a transient were tried first: with vdd and iref at 0 the
   vcc ramp stopped with "timestep too small" at 0.23 us in the bias (xlane.xbias.xqsink), and with vcc at
   0 the vdd ramp crawled at under 0.1 ns a step. A sweep misses coupling from a fast edge but finds every
   static level that an order of supplies passes through.

   Where a latch flips, the solution that a sweep follows ends, and ngspice's own fallback for the next
   point (gmin and source stepping from zero) can fail inside a sweep. The bench then starts the sequence
   again at that point in a new run, whose first point is a fresh operating point, and fails if that
   point does not converge or if a sequence needs more than four such starts. ngspice's transient
   operating point is turned off (``optran 1 1 1 0 10u 0``), so a point that no method solves fails the
   bench at once. Every node has 1 Tohm to ground (``rshunt``), which defines a gate whose drivers are
   both off and moves no level that a real current sets.

   The bench counts every device past its limit in any run (measure/stress.py, with the HBT counted only
   while it carries over 1 % of the current of all HBTs on its emitter net and over 1 uA) as
   ``powerup.overstress_devices``, and prints the largest voltage between two terminals of any sg13_lv
   device, body included, as ``powerup.lv_peak_v``.

Saturation in the lane
   The lane now prints the largest base-collector forward bias of any HBT while it carries over 1 % of
   the current of all HBTs on its emitter net (``lane.vbc_max_v``, row ``lane_vbc``). Before the clk2_buf
   resize it was set everywhere by the ck2 receiver of the MSB retimer, xlane.xretimer_msb.xck2.xqb:
   0.499 V on the first-cut lane at tt, 0.527 V at tt and 0.541 V at tt with the dump-pair driver, and
   0.595 V at slow (copy runs in the table below). With the thick-oxide CML tails and the resized
   clk2_buf, the largest is 0.492 V at tt in xlane.xretimer_msb.xcs1.xq1 and 0.505 V at cold in
   xlane.xretimer_msb.xsel0.xqa2, so row lane_vbc still failed at that point. The section "Lane after the
   saturation and power-up repairs" gives the figures that meet it.

Lane runs
   Every run below used the ceiling and solver chosen above and the drivers at their first-solve
   temperature. The last run took its codes from the model bench at tt, as the lane bench now does: the
   logic trained term_code 9 and kept the long preset (MSB main 12 and post 4, LSB main 11 with fine 16 and
   post 4). Its model eye was 80.77 mV against the lane's 79.12 mV over the same 127 symbols, so
   ``lane.model_error_pct`` is 2.09 %. The runs before it fed the same preset with term_code 8 from a
   file, because the model bench had not reached this branch when they ran.

   .. list-table::
      :header-rows: 1

      * - Circuits, corner
        - Bit errors
        - Worst eye
        - Width
        - Largest VBC
        - Driver rise
        - Transient CPU
        - Operating points
      * - First cut, cold
        - 0
        - 76.33 mV
        - 0.430 UI
        - 0.468 V
        - 9.4 K
        - 482 s
        - 113 s
      * - Interface merges, tt, copy
        - 0
        - 84.23 mV
        - 0.445 UI
        - 0.527 V
        - 10.7 K
        - 315 s
        - 173 s
      * - Dump-pair driver, tt, copy
        - 0
        - 84.39 mV
        - 0.398 UI
        - 0.541 V
        - 8.4 K
        - 428 s
        - 193 s
      * - Dump-pair driver, slow, copy
        - 0
        - 72.94 mV
        - 0.375 UI
        - 0.595 V
        - 7.5 K
        - 463 s
        - 309 s
      * - Thick-oxide CML tails, tt, copy, trained codes
        - 0
        - 79.12 mV
        - 0.383 UI
        - 0.492 V
        - 8.3 K
        - 498 s
        - 308 s
      * - Thick-oxide CML tails, cold, copy, tt codes from a file
        - 0
        - 80.60 mV
        - 0.375 UI
        - 0.505 V
        - 8.8 K
        - 576 s
        - 185 s

   The driver with dump pairs and thick-oxide tails has 1509 kit devices against 1175, and each Newton
   iteration costs about a third more, so the transient at tt rose from 315 s to 428 s at the same step
   count, and the thick-oxide CML tails raised it to 498 s at tt and 576 s at cold, which leaves cold
   4 % under the 600 s of row lane_cpu. No device was overstressed in any of these runs, and the largest conducting driver VCE fell from
   1.56 V to 1.33 V (tt) and 1.26 V (slow) with the new driver. KLU's own operating point remains slow at
   tt and slow (128 to 237 s) even from the first solve's nodes.

Lane operating point at hot with the sinks' cascode gate
   The run of ``.ci/run`` on commit 93eb7e7 failed the lane bench at hot: its first operating point failed
   dynamic and true gmin stepping, source stepping and the transient fallback, with the trouble reported
   at the bias's replica diode (xbias.xqreplica_drop). The nodesets of the bias nodes were fixed tt values
   (iref 0.83 V against 0.74 V at hot), and the new nodes of the cascode gate had none. A copy of the deck
   with nodesets at the bias's own hot values, new nodes included, converged by dynamic gmin stepping,
   where one with only the new nodes added had not converged after 7 minutes. The lane bench now solves
   the bias block alone at the corner (well under a second) and takes every bias node's guess from it.
   ``signoff sim signoff/lane.toml lane --corner hot`` on commit f48c41d (extracted drv_out) met every lane row: no bit
   errors in 254, eye 83.13 mV and 0.3984 UI, model error 9.54 %, largest conducting VCE 1.149 V, largest
   VBC 0.358 V and 321 s of transient CPU, and its first operating point took 113 s of CPU. The
   same bench at tt, slow, fast and cold on the same commit repeated the lane figures of the run on 93eb7e7.

Lane after the saturation and power-up repairs
   With the single-level clk_pulse, the retimer's diode-shifted ck2 and seven-unit latches, and the bias
   and pre-driver changes of the power-up work, every row of the lane bench is met at all five corners
   on the codes the logic trained there. The table gives one ``signoff sim`` run of the lane bench a
   corner (schematic), run two at a time beside other benches on the same machine.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Bit errors
        - Worst eye
        - Width
        - Largest VBC
        - Model error
        - Lane power
        - Transient CPU
        - Operating points
      * - tt
        - 0
        - 86.98 mV
        - 0.414 UI
        - 0.352 V
        - 6.29 %
        - 360.9 mW
        - 259 s
        - 110 s
      * - slow
        - 0
        - 74.76 mV
        - 0.391 UI
        - 0.368 V
        - 7.03 %
        - 329.0 mW
        - 266 s
        - 166 s
      * - fast
        - 0
        - 97.07 mV
        - 0.414 UI
        - 0.335 V
        - 4.90 %
        - 399.4 mW
        - 340 s
        - 84 s
      * - cold
        - 0
        - 87.55 mV
        - 0.414 UI
        - 0.362 V
        - 4.45 %
        - 324.3 mW
        - 373 s
        - 35 s
      * - hot
        - 0
        - 83.23 mV
        - 0.391 UI
        - 0.332 V
        - 8.47 %
        - 399.0 mW
        - 270 s
        - 181 s

   The transient now takes 259 to 373 CPU s against 486 to 630 s in the last sign-off run. The
   single-level clk_pulse has two HBTs fewer in each of its 24 instances, but the time points and
   Newton iterations of these runs were not compared with the earlier ones, so the cause of the drop is
   not known.

   With the thick-oxide clock sinks and the stimulus without breakpoints added, the sign-off run of
   ``.ci/run`` on commit 0616cc0 (eight jobs on eight cores) met every lane row at all five corners. The
   largest VBC was 0.379, 0.388, 0.366, 0.392 and 0.358 V at tt, slow, fast, cold and hot, the worst eye
   88.0, 75.2, 99.6, 88.9 and 84.5 mV, and the transient took 199, 186, 213, 232 and 189 CPU s. The
   clock sinks raised the largest VBC by 20 to 30 mV, and cold now keeps 8 mV to the limit. At every
   corner it is set by an input device of the retimer's ck4 buffer (xretimer_msb.xck4a.xqa, at fast the
   same device of the LSB retimer), whose base is the ck4 pin at its high level and whose collector sits
   at the buffer's low output.

Power-up results
   The table gives the power-up bench's figures through ``signoff sim`` of bench powerup. The first two
   rows ran on the lane of the interface merges, before the tail repairs, the third on the lane with
   thick-oxide CML and driver tails, the next five on the repaired bias, cml_in bias and pre-driver of the
   notes below, with the sweeps of "Power-up bench", and the last rows on thick-oxide clock sinks as well.

   .. list-table::
      :header-rows: 1

      * - Circuits, corner
        - Devices overstressed
        - Largest sg13_lv voltage
        - CPU
      * - Interface merges, tt
        - 209
        - 1.878 V (iref at 0, retimer latch tail)
        - 758 s
      * - Interface merges, hot
        - 349
        - 2.042 V (iref at 0, retimer latch tail)
        - 1031 s
      * - Thick-oxide tails, tt
        - 37
        - 1.200 V (vdd across a driver code inverter)
        - 1060 s
      * - Repaired bias and pre-driver, tt
        - 52
        - 1.200 V (vdd across a driver code inverter)
        - 334 s
      * - Repaired bias and pre-driver, fast
        - 52
        - 1.260 V (vdd across a driver code inverter)
        - 454 s
      * - Repaired bias and pre-driver, cold
        - 0
        - 1.140 V (vdd across a driver code inverter)
        - 647 s
      * - Repaired bias and pre-driver, slow
        - 52
        - 1.140 V (vdd across a driver code inverter)
        - 466 s
      * - Repaired bias and pre-driver, hot
        - 52
        - 1.260 V (vdd across a driver code inverter)
        - 782 s
      * - Thick-oxide clock sinks, tt
        - 0
        - 1.200 V (vdd across a driver code inverter)
        - 244 s
      * - Thick-oxide clock sinks, slow
        - 0
        - 1.140 V (vdd across a driver code inverter)
        - 407 s
      * - Thick-oxide clock sinks, fast
        - 0
        - 1.260 V (vdd across a driver code inverter)
        - 582 s
      * - Thick-oxide clock sinks, hot
        - 0
        - 1.260 V (vdd across a driver code inverter)
        - 596 s

   With the thick-oxide tails no sg13_lv device passes 1.32 V in any state, and the largest sg13_lv
   voltage at every corner is vdd itself. The 37 devices of the thick-oxide run were the 36 cml_in
   cascodes and the sink bias helper, all with iref at 0 (the note said "state up", which was wrong: the
   up state has none). The 52 devices left on the repaired lane were the clock sinks of "Clock sinks while
   iref comes up", and with those sinks made thick-oxide NMOS no device passes its limit.

Power-up sweeps that do not converge
   In the sign-off run of ``.ci/run`` the power-up bench finished at slow (670 CPU s) and hot (1488 CPU s)
   only. At tt, fast and cold the vcc-first sweep failed gmin and source stepping at a point and fell
   back to a transient operating point, which had not ended 40 minutes later. Running the bench again at
   tt showed where: each step of a sequence was its own DC sweep after a reset, so the first point of the
   vdd step (vcc up, vdd and iref at 0) was solved from nothing, and every node of the CMOS and the bias
   is then held only by leakage. The vcc step itself also ended at 2.396 V, one point short, because its
   step was written with nine digits and rounded up. Three changes were tried, each on the circuits of
   that run (bench script run outside ``signoff`` with the corner's header, schematic):

   * One DC sweep per sequence over a ramp that drives all three sources, as in "Power-up bench". At tt
     every run finished, in 283 CPU s in all (101 devices overstressed, 1.200 V). At fast the vcc ramp with
     vdd and iref at 0 lost its solution at ramp point 29 (vcc 2.38 V), and at cold the vdd-first
     sequence failed, with gmin and source stepping failing in the fallback (194 and 408 CPU s).
   * 1 Tohm from every node to ground (``rshunt``). The fast vcc ramp then passed, and the sweep lost
     its solution at ramp point 49 (vdd at 0.67 V), where the termination trim level shifters of drv_out
     flip: gate0 to gate2 fell from 2.33 V to 0 and shift0 to shift2 rose from 1.03 V to vcc. A fresh
     operating point at that ramp point converged through gmin stepping in 51 s.
   * A fresh start of the sequence at the point where its solution ends, in a new run. On the old
     circuits the fast and cold vcc-first sweeps ended at ramp points 48 and 55, where the same latches
     flip. On the repaired lane no sequence needed a fresh start at any corner run so far.

   With the transient operating point turned off, a point that no method solves now fails the bench in
   minutes. Every corner now finishes well inside the 40 minutes, in 6 (tt) to 13 (hot) CPU minutes.

Fresh start past a latch's flip
   With the main pre-drivers at twice the current, the smaller trim switches and the sinks' cascode gate
   in the lane, the power-up bench at fast (``signoff sim signoff/lane.toml powerup --corner fast``) lost
   the vcc-first sweep at ramp point 49 (vdd near 0.69 V), where the trim level shifters of drv_out flip,
   and the fresh operating point at point 50 then failed gmin and source stepping, which failed the
   bench. A fresh operating point at point 51 converged by dynamic gmin stepping in a scratch copy of
   the deck, while point 50 failed both with the pre-drivers at their old current and with 200 source
   steps and 40 gmin steps. Where a fresh start fails at a point, the bench now solves the next point
   afresh and sweeps back onto the failed one in a run of its own, then sweeps on from the next point,
   so every ramp point keeps a solution and its stress check. In the run of ``.ci/run`` on commit 93eb7e7
   the sweep back from point 51 in one whole step failed at point 50 as well. In scratch copies of that
   deck, point 50 solved from point 51 and from point 49 in eighths of a step, so the sweep back now takes
   eighths. ``signoff sim signoff/lane.toml powerup --corner fast`` on commit 3ed0f84 then solved every
   state and sequence, with no device past its limits and 1.260 V at most on an sg13_lv terminal, in
   1693 s of CPU. The bench has 60 minutes in place of 40 for the extra operating points at fast.

Cascode reference with iref low
   With iref at 0 the PMOS mirror that fed the vcas diode stopped, vcas fell from 1.85 to 1.46 V at tt,
   and the 40 kohm bleeds of cml_in still kept about 15 uA in every cascode with its collector near vcc.
   All 36 cascodes then saw 1.77 V of VCE: with iref at 0, with vdd at 0 (the driver's tail switches then
   pull vbh to 0.34 V and the bias is off, power-up bench at tt), and at the first points of every iref
   ramp. The vcas diode is now fed from vcc through a 10.4 kohm rppd, and the divider under it is stiffer
   (6.9 kohm, 0.36 mA), so vcas needs no iref. The feeds below were tried in a scratch deck of the bias
   and 18 cml_in (schematic). The idle cascode's emitter must not rise at hot and fast, where the drains
   peak near 1.30 V in a transient, and must stay above vcc - 1.55 V there.

   .. list-table::
      :header-rows: 1

      * - Feed of the vcas diode
        - Divider
        - Idle emitter, hot
        - fast
        - cold
        - slow
      * - Mirror, 100 uA (before)
        - 13.8 kohm
        - 1.131 V
        - 1.128 V
        - 1.070 V
        - 1.044 V
      * - 15.6 kohm rppd from vcc
        - 10.4 kohm
        - 1.201 V
        - not run
        - 1.057 V
        - not run
      * - 20.8 kohm rppd from vcc
        - 6.2 kohm
        - 1.147 V
        - 1.149 V
        - 1.024 V
        - 0.989 V
      * - 10.4 kohm rppd from vcc (now)
        - 6.9 kohm
        - 1.134 V
        - 1.118 V
        - 0.996 V
        - 0.994 V

   A divider of vcc alone can only track vcc, so the emitters now sit near 0.42 vcc, and the conducting
   drain is 75, 52 and 39 mV lower than before at cold, slow and tt (0.915, 0.886 and 0.978 V) and within
   11 mV at hot and fast. With iref at 0 the idle cascodes hold 1.32 to 1.48 V of VCE over the five
   corners, and in the power-up bench no cascode passes 1.6 V at any corner. The bias draws 0.12 mA more
   from vcc at tt, and the mirror drain sits at 0.30 to 0.58 V. The retimer bench at cold, where the
   drains moved most, gives the same 235 ps window and a 43.2 ps ck2 edge (43.0 ps before). Its largest
   sg13_lv voltage falls from 1.288 to 1.231 V, its largest conducting VCE rises from 1.374 to 1.437 V,
   and its largest VBC from 0.417 to 0.419 V (row ``retimer_vbc``, missed before and after; ``signoff
   sim`` of bench retimer on this tree and on the tree before the change).

Beta helper with iref at 0
   With iref at 0 nothing drives the helper's base but leakage, and the helper sat in open-base breakdown:
   its base current was 0.1 pA while it carried 18 uA at 1.62 V of VCE at tt (10 uA at 1.65 V at slow, 58 uA
   at 1.53 V at hot), the collector current coming from avalanche in its own junction. A 400 kohm rhigh
   across its base and emitter holds it off (2 pA at every corner, scratch deck of the bias and 18 cml_in).
   It takes 0.7 % of the replica current, and vbq falls by 1.2 mV at tt. A 200 kohm resistor did the same
   at 1.6 % of the current (vbq 3 mV lower).

Replica VCE while iref comes up
   The 2 kohm rppd above the replica drops nothing at small currents, and with iref between 3 and 13 uA the
   replica's VCE reached 1.61 V at cold with 4 to 21 uA (power-up bench run outside ``signoff``, cold). A
   diode-connected npn13G2 in its place holds the replica near one VBE over the whole iref sweep, 0.71 to
   0.85 V at the five corners, with its base-collector junction within 25 mV of zero (scratch deck of the
   bias, iref swept from 0 to 100 uA). vbq is unchanged to 0.1 mV.

Pre-driver sinks while iref comes up
   While iref rose from 0 the drv_pre follower sinks carried a few microamperes with the followers one small
   VBE under vcc: 1.77 V of VCE at 5.8 uA at tt (12 devices, power-up bench). Two cures were weighed on the
   levels of the lane's operating point at tt and set aside. A diode drop in place of the collector
   resistor would leave the low-side sink's collector at 0.55 V under a vbq of 0.98 V, 0.44 V of forward
   bias, and an npn13G2 cascode on the sink needs the swing and three VBE under vcc, about 2.5 V, which
   cold does not have. The sinks are now sg13_hv NMOS on vbh, 34 um each, which have no VCE limit. In a
   scratch deck of one drv_pre with the bias they carry 182 to 210 uA over the five corners against 185 to
   211 uA for the npn13G2 sinks, and the outputs move by less than 1 mV. The collector resistors stay, so
   each sink's drain capacitance hangs behind 1.4 kohm. drv_pre no longer takes vbq, and the driver bench
   no longer lists the sinks among its HBTs. The driver bench at cold meets every row after the change,
   with the largest conducting VCE at 1.411 V (1.415 V before) and VBC at 0.220 V (0.219 V before). Its
   pre-driver tail now reaches 2.28 V against 1.76 V before, with vdd absent: vbh then falls, and the
   NMOS sinks no longer hold the followers down as the npn13G2 sinks on vbq did (row
   ``driver_pre_tail_hv``, limit 3.6 V; ``signoff sim`` of bench driver on this tree and on the tree
   before the change).

Clock sinks while iref comes up
   The same happened in clk2_buf (xqsp, xqsn), clk_buf (xqsp, xqsn and its tail xqt) and clk_pulse
   (xqsink): 52 devices at tt, slow, fast and hot, which at the first points of every iref ramp carried 9
   to 44 uA. The largest VCE was 1.72 V at slow, 1.76 V at tt, 1.83 V at fast and 1.99 V at hot, where they
   stayed past 1.6 V until iref reached 53 uA. At cold the larger VBE kept them under 1.6 V. In a scratch
   copy of the circuits with these sinks made sg13_hv NMOS on vbh, the power-up bench at hot counted no
   device past its limit (1.260 V, 571 CPU s, bench run outside ``signoff``).

   Every one of these sinks is now an sg13_hv NMOS on vbh (xmsp and xmsn in clk_buf and clk2_buf, xmt in
   clk_buf, XMsink in clk_pulse), 34 um for each former vbq unit as in drv_pre. That gives 68 um for the
   0.4 mA followers of clk2_buf and clk_pulse, 102 um for the 0.6 mA followers of clk_buf and 306 um for
   its 1.8 mA tail. The drops of clk_buf and clk2_buf stay, so those drains hang behind 170 to 590 ohm,
   and clk_pulse's sink sits on its output (see below). clk_buf takes vbh in place of vbn and vbq,
   clk2_buf and clk_pulse no longer take vbq, and the mux4 and retimer benches no longer list the sinks
   among their HBTs. The table gives each sink's current in a scratch deck of one of each cell on the
   bias block, beside a copy of the old cells, with the clocks held still so that one follower of each
   pair sits high and one low. The drain voltages are the new cells' at cold, where the headroom is
   least.

   .. list-table::
      :header-rows: 1

      * - Sink
        - Drain, cold
        - hv NMOS, cold
        - npn13G2, cold
        - hv NMOS, fast
        - npn13G2, fast
      * - clk_buf tail
        - 1.04 V
        - 1.674 mA
        - 1.649 mA
        - 1.814 mA
        - 1.827 mA
      * - clk_buf follower, high
        - 1.11 V
        - 566 uA
        - 551 uA
        - 612 uA
        - 610 uA
      * - clk_buf follower, low
        - 0.83 V
        - 535 uA
        - 551 uA
        - 581 uA
        - 610 uA
      * - clk2_buf follower, high
        - 1.11 V
        - 378 uA
        - 368 uA
        - 407 uA
        - 408 uA
      * - clk2_buf follower, low
        - 0.82 V
        - 356 uA
        - 368 uA
        - 384 uA
        - 407 uA
      * - clk_pulse follower
        - 1.49 V
        - 405 uA
        - 368 uA
        - 435 uA
        - 408 uA

   The low follower's sink gives up to 6 % less than the npn13G2 sink, which only slows the falling
   edge of an output that is already low. clk_pulse's sink, with no drop above it, carries 7 to 10 % more.
   The follower levels move by less than 5 mV.

   The first sizing kept clk_pulse's 750 ohm drop. The slot pulse's falling edge then reached 63.7 ps at
   slow against 62.5 ps (row ``mux4_pulse_edge``, 26.1 ps at fast), because the sink must pull its own
   drain capacitance down before the drop carries the output after it. In a scratch copy of the tree with
   the drop removed the edge was 44.7 ps at slow, and that is the design now. The same first sizing met
   every retimer row at fast and cold (line slot margin 22.5 and 26.7 ps, ck2 edge 34.8 and 49.0 ps) and
   gave 0 devices at 1.260 V in the power-up bench at hot (485 CPU s).

   The tables give every row of the mux4 and retimer benches on the circuits now in the tree (``signoff
   sim`` of each bench, schematic). Every row is met. On the same circuits the power-up bench counts no
   device past its limit at tt, slow, fast and hot ("Power-up results"). Cold was not run again.

   .. list-table::
      :header-rows: 1

      * - Mux4 row
        - tt
        - slow
        - fast
        - cold
        - hot
      * - Settled by mid-slot
        - 96.9 %
        - 94.2 %
        - 97.7 %
        - 96.5 %
        - 96.9 %
      * - Slot pulse edge
        - 27.3 ps
        - 44.7 ps
        - 26.4 ps
        - 28.5 ps
        - 28.4 ps
      * - Slot pulse overlap
        - 12.2 ps
        - 13.4 ps
        - 10.7 ps
        - 13.5 ps
        - 10.8 ps
      * - Output swing
        - 299 mV
        - 334 mV
        - 289 mV
        - 310 mV
        - 284 mV
      * - Largest conducting VCE
        - 1.238 V
        - 1.147 V
        - 1.203 V
        - 1.237 V
        - 1.449 V
      * - Largest hv tail drain
        - 0.906 V
        - 0.771 V
        - 1.034 V
        - 0.703 V
        - 1.148 V
      * - Least hv tail drain
        - 0.729 V
        - 0.632 V
        - 0.790 V
        - 0.509 V
        - 1.005 V
      * - Largest conducting VBC
        - 0.350 V
        - 0.376 V
        - 0.336 V
        - 0.358 V
        - 0.336 V

   .. list-table::
      :header-rows: 1

      * - Retimer row
        - slow
        - fast
        - cold
      * - Capture window
        - 240 ps
        - 240 ps
        - 240 ps
      * - Offset margin, early / late
        - 125 / 115 ps
        - 140 / 100 ps
        - 120 / 120 ps
      * - Line slot margin
        - 27.8 ps
        - 21.0 ps
        - 27.7 ps
      * - ck2 edge
        - 56.8 ps
        - 34.8 ps
        - 49.0 ps
      * - Largest sg13_lv voltage
        - 1.207 V
        - 1.298 V
        - 1.231 V
      * - Largest hv tail drain
        - 1.620 V
        - 1.778 V
        - 1.514 V
      * - Least hv tail drain
        - 0.455 V
        - 0.549 V
        - 0.270 V
      * - Largest conducting VBC
        - 0.342 V
        - 0.316 V
        - 0.341 V
      * - Largest conducting VCE
        - 1.441 V
        - 1.549 V
        - 1.437 V

   The same benches on a scratch copy of the tree before the change gave a slot pulse edge of 37.1 ps at
   slow and 21.2 ps at fast and a largest conducting VCE of 1.141 and 1.358 V (mux4), and at fast a line
   slot margin of 20.4 ps and a ck2 edge of 33.4 ps (retimer). The mux4 swing rose by 9 mV at both corners,
   and every other row moved by less than 15 mV, 1 ps or 1 point. The ck2 edge at cold was 43.0 ps before
   ("Cascode reference with iref low") and 48.3 ps at slow (datasheet), so the clk2_buf sinks' drain
   capacitance behind the 570 ohm drops costs 6 to 9 ps. At slow the ck2 edge keeps 5.7 ps to its
   62.5 ps limit. The retimer bench at hot on the merged tree met every row (ck2 edge 40.5 ps, line slot
   margin 22.5 ps, VBC 0.312 V, ``signoff sim``, schematic), and the power-up bench at cold counted no
   device (1.14 V, 258 CPU s). The lane bench on the same tree met every row at tt and slow with no bit
   error. Its largest VBC rose to 0.378 V at tt and 0.387 V at slow (0.352 and 0.368 V before the sinks
   changed), and its eye was 88.9 and 75.5 mV.

   With every sink on vbh, no block takes vbq any more. The bias block still makes it with its sink replica
   and beta helper, and the parents still carry the net. Taking them out would save about 0.3 mA of vcc (the 200 uA replica and the 100 uA bleed);
   it has not been done, so the figures above include them.

Mux4 bench on the old pre-driver
   The mux4 bench loads its output with a pre-driver, and its instance still had the pre-driver's first port
   list after drv_pre gained its mid tap and moved to vbh. In the sign-off run every mux4 corner stopped at
   the netlist ("Too few parameters for subcircuit type drv_pre"). The load now takes the new ports, and
   ``signoff sim signoff/lane.toml mux4`` then met every mux4 row at all five corners except ``mux4_vbc``.


Calibration front end
---------------------

The figures in this section come from the calibration front-end bench (``benches/cal_front.sp``) run
through ``signoff sim signoff/lane.toml calfront`` at the corner each note names, or from a scratch deck of
the same blocks with the real bias, which is not kept. All are schematic.

Test sink against the hv reference
   The sinks mirror ``vbh`` with ten hv units each, but the bias's hv reference carries iref at a drain
   voltage of 0.38 to 0.47 V (``vbh`` less 0.39 V over its rppd drop), and an l = 0.5 um hv unit gains
   about 22 % of current a volt of drain voltage. Under the sink's HBT, whose base is ``vcas``, the
   drain sits near 0.89 V, and the first cut sank 1.10 mA for 1 mA at tt (scratch deck). An rppd
   between emitter and drain now drops it to the reference's voltage at tt, but the emitter rises with
   temperature (0.87 V at cold, 1.00 V at hot) while the reference's drain falls, so the error swings
   with the corner. With the rppd the row ``calfront_sink_error`` was met at tt only (0.17 %) and missed at
   slow (4.4 %), fast (3.7 %), cold (3.8 %) and hot (4.1 %). Attempts, each at tt, cold and hot in the scratch deck:

   .. list-table::
      :header-rows: 1

      * - Drop between emitter and drain
        - tt
        - cold
        - hot
      * - none (drain 0.89 V at tt)
        - +10.4 %
        - +8.3 %
        - +12.5 %
      * - rppd w = 2 um, l = 3 um
        - +1.7 %
        - -1.8 %
        - +5.4 %
      * - rppd l = 3.5 um (kept)
        - +0.2 %
        - -3.6 %
        - +4.1 %
      * - rppd l = 4 um
        - -1.4 %
        - -5.6 %
        - +2.8 %
      * - rsil w = 1 um, l = 70 um (positive temperature coefficient)
        - +0.1 %
        - -2.2 %
        - +2.3 %, and -9.8 % at slow, +5.7 % at fast

   The sinks on ``vbq`` instead (an HBT unit of the bias's replica) were 1.3 % low at tt, 7.6 % low at cold
   and 4.7 % high at hot. No fix within the bias's nets of that time was found. Holding the sink's drain
   at the reference's drain voltage needs either that voltage or an iref copy from the bias, which is a
   change of the bias's ports (next two notes).

vcc-off state of the calfront bench
   The run of ``.ci/run`` on commit 93eb7e7 failed the calfront bench at tt: in its vcc-off state, which
   kept vdd and iref up, four of the eight pad sweeps lost their operating point (gmin stepping, source
   stepping and the transient fallback all failed, with the solver pointing at the floating iref node),
   and the sink VCE sweeps after them failed too. The supply order that the datasheet requires takes iref
   off before either supply falls, and the power-up bench dropped the same state earlier ("Power-up
   order"). The bench's vcc-off state now has iref off as well. ``signoff sim signoff/lane.toml calfront
   --corner tt`` on commit 7a18c67 then met every row with no failed analysis (sink error 0.086 %,
   largest conducting sink VCE 1.512 V).

Drain amplifier in the test sinks
   The bias brings out the hv reference's drain as ``vdh``, through 5 kohm of rppd that carries no DC. In
   each sink unit an hv cascode of ten units (w = 200 um, l = 0.5 um, ng = 40) replaces the rppd between
   the HBT's emitter and the mirror. A replica in cal_sink (one mirror unit under one cascode unit, with
   an HBT on ``vcas`` above them) carries one unit's current, and an amplifier sets the common cascode
   gate so that the replica's drain sits at ``vdh``. The sink cascodes run at the replica's current
   density from the same gate, so every conducting mirror's drain sits within a few millivolts of the
   reference's at any corner. The amplifier is an hv NMOS pair with an hv PMOS mirror load, and hv PMOS
   followers lift both inputs by one VSG, because the drains sit near 0.45 V. Its tail, the followers'
   feed and the replica hang on a copy of ``vbh`` that ``enable`` switches, as the code bits switch the
   sink gates. While enabled, the amplifier and replica draw 0.42 to 0.45 mA of vcc (scratch deck).

   Attempts, in a scratch deck of the bias and cal_sink with the pads at vcc - 0.1 V (sink error at code
   2, tt / slow / fast / cold / hot):

   .. list-table::
      :header-rows: 1

      * - Circuit
        - Sink error (%)
        - Outcome
      * - followers fed from a copy of the load mirror
        - -0.16 / -0.55 / +0.04 / -0.32 / +0.02
        - With ``enable`` stepped in a transient the followers had no current and the loop never started.
          The pad sank 0.3 mA at code 2 (tt).
      * - followers fed from a PMOS diode on an hv unit of their own
        - -0.16 / -0.55 / +0.05 / -0.32 / +0.03
        - Started and settled at tt and cold. In the calfront bench the operating points with iref or vdd
          off failed gmin and source stepping, and the cold run stopped at "Transient op failed".
      * - as above, with 0.8 Mohm from the cascode gate to ground
        - -0.29 / -0.70 / -0.09 / -0.41 / -0.21
        - Every operating point solved, but the bleed pulled the replica's drain 4 to 7 mV low.
      * - the bleed to the load's diode instead
        - -0.14 / -0.57 / +0.12 / -0.35 / +0.20
        - Solved by source stepping.
      * - equal bleeds from the cascode gate and the load's diode to ground (kept)
        - -0.16 / -0.57 / +0.08 / -0.33 / +0.11
        - Solved by source stepping where gmin stepping failed. The calfront bench met every row at all
          five corners.
      * - as above, with a further pair of bleeds on the followers' sources
        - -0.16 / -0.57 / +0.08 / -0.33 / +0.11
        - Faster in the scratch deck (4.0 s against 10.9 s for two power states, 1.7 s for the rppd
          sinks), and the calfront bench met every row at tt, slow and fast. At cold with iref off, a
          copy of the bench's power-state loop aborted pad sweeps after gmin stepping, source stepping
          and the transient fallback failed (on the bias's replica diode), and the cold run was stopped,
          so this was not kept.

   In the kept circuit the replica's drain sits 3.8 mV below (cold) to 9.0 mV above (hot) ``vdh``, and most
   of the error left at slow is the sink HBT's base current (beta 240, 0.42 %). With iref at 95 and 105 uA
   the scratch deck gave -0.58 to +0.12 % at both codes and every corner.

   ``signoff sim signoff/lane.toml calfront --corner C`` (schematic) then met every calfront row at all
   five corners:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - cold
        - hot
      * - Sink error (%), at most 1
        - 0.16
        - 0.57
        - 0.08
        - 0.33
        - 0.11
      * - Sink at code 2 (mA)
        - 1.9969
        - 1.9886
        - 2.0016
        - 1.9933
        - 2.0022
      * - Pad settled after code 0 to 2 (ns)
        - 80
        - 91
        - 80
        - 74
        - 78
      * - Largest conducting sink VCE (V)
        - 1.512
        - 1.478
        - 1.558
        - 1.457
        - 1.568
      * - Largest sg13_lv terminal voltage (V)
        - 1.20
        - 1.14
        - 1.26
        - 1.14
        - 1.26

   The power-state sweeps fall back to source stepping at many points, so the bench runs longer: the tt
   run took 6.4 minutes of wall time (one thread, with other runs sharing the machine) against 2.3
   minutes for the rppd sinks.

   ``signoff sim signoff/lane.toml model --corner slow`` (schematic blocks, extracted drv_out) read 1.9886 mA
   at code 2 on both sides in its block deck, trained term_code 4 at 99 uA and 3 at 101 uA, and met
   ``termination_iref99`` with 50.62 to 50.88 ohm (52.71 ohm in the last ``.ci/run``, before the change)
   and ``termination_iref101`` with 49.75 to 50.03 ohm. Every other row it prints was met, and the bench
   took 331 s of CPU. The model bench has not been run at the other corners since the change.

   ``signoff sim signoff/lane.toml powerup --corner hot`` with the amplifier in the lane solved its four
   states and three sequences, counted no overstressed device and found 1.26 V as the largest sg13_lv
   terminal voltage, in 1318 s of CPU (its four states alone took 525 s). The last ``.ci/run`` took up to
   1000 s a corner. The power-up bench has not been run at the other corners, nor the lane, driver, cal,
   mux4 and retimer benches.

   The amplifier is not in the lane. With it the power-up bench at fast (``signoff sim signoff/lane.toml
   powerup --corner fast``) solved its states and the three supply orders, but the power-down sweep
   failed its first point, at full supply, in gmin and source stepping. An operating point of the same
   deck converged at the first dynamic gmin stepping, and copies of the sweep with a 1 Tohm shunt or with
   the iref ramp reversed needed gmin stepping at every point, about a minute each. The sinks went back to
   the version without ``vdh``, and the bias's ``vdh`` port was removed. The cascode gate of the next note
   replaces both.

Cascode gate from a replica of the hv reference
   An hv cascode of ten units (w = 200 um, l = 0.5 um, ng = 40) sits between each sink HBT's emitter and
   its mirror, in place of the rppd, and every cascode gate is on the bias's ``vcg`` port. The bias makes
   ``vcg`` without a loop. Two more outputs of its PMOS mirror each carry about iref. One feeds a copy of
   the hv reference at twice its size (``XMcopy``, two units) through an rppd equal to ``XRhdrop``, so the
   copy's drain (``drain_copy``) sits at the reference's drain voltage. The other feeds a diode-connected
   cascode unit whose source is ``drain_copy``, so ``vcg`` is one cascode VGS above it at the sinks'
   current density and body bias, and every conducting mirror's drain sits near ``href_drain``. The
   cascode unit is 0.8 of a sink unit wide (w = 16 um, ng = 4), because as a diode it has about 0.9 V of
   VDS while the sinks' cascodes have 0.38 to 0.61 V, and a full unit left the mirror drains up to 19 mV
   below ``drain_copy`` (slow and cold). Of the two feeds, only the copy's current error moves the
   drains. ``drain_copy`` sits 16 mV above ``href_drain`` at cold and 16 mV below it at hot, because the
   PMOS mirror's output there differs from iref by a few percent.

   The generator draws 2 iref from vcc whenever iref is on, whether or not a calibration runs. In a scratch
   deck of the bias and cal_sink at tt, the vcc current rose by 201.6 uA with ``cal_en`` low and by 201.3 uA
   with the sinks on at code 2, so the lane's power rises by 0.50 mW.

   Sink error at code 2 in a scratch deck of the bias and cal_sink, pads forced to vcc - 0.1 V (schematic):

   .. list-table::
      :header-rows: 1

      * - Cascode unit in the bias
        - tt
        - slow
        - fast
        - cold
        - hot
      * - w = 20 um, a full unit (%)
        - -0.46
        - -0.67
        - -0.49
        - -0.22
        - -0.59
      * - w = 18 um (%)
        - -0.28
        - -0.43
        - -0.34
        - -0.08
        - -0.30
      * - w = 16 um (%)
        - -0.08
        - -0.17
        - -0.18
        - +0.06
        - +0.03
      * - w = 16 um with the bleed at ``drain_copy`` (kept) (%)
        - -0.09
        - -0.18
        - -0.19
        - +0.05
        - +0.02
      * - Kept, mirror drain less ``href_drain`` (mV)
        - +1.9
        - +8.8
        - -4.7
        - +8.2
        - +3.9

   With iref at 95 and 105 uA the kept circuit gave -0.21 to +0.09 % at both codes and every corner, against
   ten and twenty times the iref applied. The HBTs' base current (beta about 240 at slow) is part of what is
   left, and the mirror ratio stays at ten.

   The first cut had a bleed on ``vcg`` alone. In the calfront bench at tt every pad sweep of the vcc-off
   state failed gmin and source stepping on node iref and fell back to a transient operating point,
   because ``copy_gate``, ``drain_copy`` and ``copy_feed`` then have no DC path. That state alone took 99 s
   of CPU in a copy of the bench deck. A second 0.8 Mohm bleed at ``drain_copy`` takes 0.5 uA of the copy's
   200 uA, and the same state then solved without a fallback in 13 s.

   ``signoff sim signoff/lane.toml calfront --corner C`` (schematic) met every calfront row at all five
   corners:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - cold
        - hot
      * - Sink error (%), at most 1
        - 0.086
        - 0.175
        - 0.185
        - 0.052
        - 0.019
      * - Sink at code 2 (mA)
        - 1.9983
        - 1.9965
        - 1.9963
        - 2.0010
        - 2.0004
      * - Pad settled after code 0 to 2 (ns)
        - 66
        - 75
        - 65
        - 92
        - 74
      * - Largest conducting sink VCE (V), at most 1.6
        - 1.512
        - 1.477
        - 1.559
        - 1.457
        - 1.568
      * - Largest sg13_lv terminal voltage (V), at most 1.32
        - 1.20
        - 1.14
        - 1.26
        - 1.14
        - 1.26
      * - Pad loading (%), at most 0.2
        - 0.110
        - 0.107
        - 0.131
        - 0.080
        - 0.175
      * - Decision time (ns), at most 16
        - 0.47
        - 0.69
        - 0.33
        - 0.84
        - 0.33
      * - CPU (s)
        - 307
        - 487
        - 411
        - 375
        - 337

   The CPU figures were taken with other runs sharing the machine. Every operating point and pad sweep
   solved. At fast one of the eight vcc-off points failed gmin and source stepping and solved by the
   transient fallback, and at tt, slow, cold and hot none needed it.

   ``signoff sim signoff/lane.toml powerup --corner C`` (schematic blocks) solved its three states and its
   three sequences at every corner:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - cold
        - hot
      * - Overstressed devices, at most 0
        - 0
        - 0
        - 0
        - 0
        - 0
      * - Largest sg13_lv terminal voltage (V), at most 1.32
        - 1.200
        - 1.199
        - 1.260
        - 1.202
        - 1.260
      * - CPU (s)
        - 904
        - 901
        - 871
        - 1009
        - 1354

   ``signoff sim signoff/lane.toml calkick --corner C`` (schematic) met its three rows at every corner but
   slow, where ``calkick_ref_error`` missed by 0.0004 mV:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - cold
        - hot
      * - Ladder side (mV), at most 0.1
        - 0.081
        - 0.1004
        - 0.071
        - 0.070
        - 0.050
      * - Comparator input (mV), at most 0.1
        - 0.040
        - 0.055
        - 0.030
        - 0.043
        - 0.002
      * - First decision after a step (mV), at most 0.1
        - 0.0024
        - 0.0115
        - 0.0009
        - 0.0110
        - 0.0028
      * - CPU (s)
        - 621
        - 645
        - 605
        - 546
        - 608

   At slow the worst reading is fine code 16 at its second decision. The same bench on a copy of 34a7eca,
   the commit before the change, read 0.0871 mV there (fifth decision), with the comparator input at
   0.05528 mV against 0.05529 mV and the step row at 0.01154 mV in both, so the circuit settles as before and
   the figures at the other fine codes moved both ways (code 8 from 0.078 to 0.067 mV, code 24 from 0.073
   to 0.054 mV). In a copy of the slow deck with the kickback readout's window ended at the edge, as the
   step readout's is, fine code 16 read 0.063 mV and code 8 read 0.045 mV. The excess is the readout's point
   just past the edge, which carries the clock's feedthrough (note "Kickback on the ladder side"),
   and it moves with the time steps that the new bias nodes bring. The bench has not been changed, and the
   row stands missed at slow.

   ``signoff sim signoff/lane.toml model
   --corner C`` (schematic blocks, extracted drv_out) met ``termination``, ``termination_iref99`` and
   ``termination_iref101`` at all five corners:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - cold
        - hot
      * - Sinks at code 2 in the block deck (mA)
        - 1.9983
        - 1.9965
        - 1.9963
        - 2.0010
        - 2.0004
      * - Trained term_code at 99, 100 and 101 uA
        - 10, 9, 9
        - 4, 3, 2
        - 14, 14, 14
        - 5, 5, 4
        - 14, 13, 13
      * - ``termination_iref99`` (ohm)
        - 50.75 to 50.86
        - 50.62 to 50.88
        - 49.95 to 49.97
        - 50.26 to 50.47
        - 50.65 to 50.68
      * - ``termination_iref101`` (ohm)
        - 49.71 to 49.83
        - 48.90 to 49.18
        - 49.95 to 49.97
        - 49.33 to 49.55
        - 49.52 to 49.57
      * - Return loss at the pads (dB)
        - 7.12
        - 6.97
        - 7.19
        - 7.11
        - 7.02
      * - CPU (s)
        - 242
        - 430
        - 243
        - 276
        - 314

   The sink HBTs' collectors are as before, and the cascodes lower the pad's capacitance a little. The model
   bench at slow read 401.4 fF a pad at 8 GHz and 6.97 dB of return loss at the pads, against 407.0 fF and
   6.78 dB in the same bench on the commit before the change (``signoff sim signoff/lane.toml model
   --corner slow`` in a copy of 34a7eca). Row ``return_loss`` (at least 7 dB) still misses at slow and is
   met at the other corners.

   The mux4, driver and retimer benches met every row at tt (72, 777 and 769 s of CPU). CALKICK_REST

Hysteresis from the latch's loads
   The first comparator drove its SR latch straight from the regenerating nodes, and the NAND input that
   the latch's state held at a grounded source loaded one node more than the other. At tt it decided
   "high" for a differential input of -10 mV after a high decision. Equal inverters now buffer both
   nodes, and the latch is built on their outputs.

Kickback on the sense node
   The divider tap has 11 kohm of source resistance and the ladder tap far less, so the comparator's
   kickback did not reach both inputs alike. With 0.5 pF on the sense node the flip point moved by 3 mV
   and depended on the previous decision by up to 1.1 mV (tt). With 0.15 pF on the sense node alone it
   moved by 19 mV. cal_sense now passes the ladder tap through 2.25 rhigh units and a closed switch into
   0.15 pF, matched to the tap's 2.22 units and its side switch, and the kickback is common to both
   inputs: the offset is 0.02 to 0.40 mV over the corners and the history moves the flip by 0.04 to
   0.12 mV.

Time step at a clock edge
   With a 200 ps step ceiling the comparator's transient stopped at the second clock edge with "timestep
   too small" at fast (on the vcas diode) and cold (on ``side``). Gear integration ran through, but gave
   flip points that moved by up to 20 mV with the first decision, and a decision 0.5 mV past the flip
   that never came at tt. With the trapezoidal rule and a 50 ps ceiling every corner runs and the history
   moves the flip by 0.04 to 0.12 mV at the five corners.

Kickback on the ladder side
   The matched ladder path of "Kickback on the sense node" was sized against a stiff ladder tap, and the
   calfront bench drives it from 1 kohm. The real tap adds the fine string and its switch, 5 to 67 kohm
   with the fine code, so the ladder side decays with a time constant near 18 ns (tt, fine code 16, read
   from a scratch copy of the calkick bench after a precharge edge) against 2.3 ns on the pad side. The
   calkick bench (``benches/cal_kick.sp``) runs tx_cal as the lane holds it, with the bias on iref, the
   real bandgap and ladder, the sinks off and the pads through 50 ohm at mid-segment. For eight comparisons
   at the logic's timing it reads both comparator inputs against their DC values as ``cmp_clk`` rises, at
   fine codes 0, 8, 16, 24 and 31 of coarse 32. The bandgap is the real one because no ideal source may
   stand between the blocks, and its follower's recovery from the kicks that reach vref belongs in the
   figure. The rows hold the ladder side (``calkick.ref_error_mv``) and the comparator's input, ladder side
   less pad side (``calkick.input_error_mv``), to 0.1 mV. A 100 mV drop at the pad is 44.4 mV at the
   comparator, the ladder's 0.5 % of it is 0.22 mV, and the static DNL may take half a fine step of that,
   which leaves the other half step (0.1 mV) to the kickback.

   With ``cmp_clk`` high for 16 ns in a 32 ns comparison, the logic's first timing, both rows missed by
   two orders of magnitude at every corner (``signoff sim signoff/lane.toml calkick --corner C``,
   schematic, worst at fine code 16 and the eighth comparison everywhere):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ladder side (mV)
        - Comparator input (mV)
        - Comparator input (fine steps)
      * - tt
        - 21.92
        - 21.77
        - 108.8
      * - slow
        - 21.42
        - 21.14
        - 105.8
      * - fast
        - 21.98
        - 21.93
        - 109.6
      * - cold
        - 20.37
        - 19.60
        - 97.8
      * - hot
        - 22.94
        - 22.91
        - 114.6

   At tt the ladder side stood 0.86, 18.7, 21.9, 18.5 and 2.6 mV high at fine codes 0, 8, 16, 24 and 31,
   following the fine string's source resistance. A scratch copy with 16 comparisons read 17.8 mV at fine
   code 16 at the second comparison and 21.9 mV from the eighth on. Attempts, each in that scratch copy at
   tt, fine code 16, with 16 comparisons at the first timing:

   * 0.6 pF on both inputs in place of 0.15 pF (cap_cmim 20 by 20 um): 11.4 mV on the ladder side and
     3.6 mV on the pad side. Each kick is smaller, but the decay is slower in proportion, and so would be
     the ladder side's settling after a code change.
   * An ideal unity-gain buffer between the ladder tap and cal_sense, as a bound: 0.164 mV on the ladder
     side and 0.163 mV on the pad side. The comparator's input is then off by 0.001 mV, but at 16 ns the
     pad side alone carries 0.16 mV, so no change at the tap can bring the ladder side under 0.1 mV. A
     real buffer must follow the tap to within 80 mV of vdd at slow, which takes the vcc supply and hv
     devices, and a loop gain above about 1000 to keep its own error under 0.1 % over a 44 mV drop. It
     was not built.
   * A lower fine string was worked out, not simulated. For the two inputs to decay alike within 0.1 mV,
     the tap's resistance must stay under about 0.9 kohm at every code, which is less than the coarse
     string's own 1.06 kohm at coarse 32 before any fine unit or switch is added.

   The fix is in the logic. A comparison now takes 24 cycles of ``clk_word`` (192 ns), with ``cmp_clk``
   high for the first two, so the kickback has 176 ns, near ten time constants, to settle before the next
   decision, and ``cmp_out`` is read in the last cycle. Both rows are now met at every corner (same
   command, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ladder side (mV)
        - Comparator input (mV)
        - Ladder side's worst code and comparison
      * - tt
        - 0.066
        - 0.040
        - 24, third
      * - slow
        - 0.087
        - 0.055
        - 16, fifth
      * - fast
        - 0.071
        - 0.030
        - 24, fifth
      * - cold
        - 0.072
        - 0.043
        - 16, second
      * - hot
        - 0.045
        - 0.002
        - 24, fifth

   The comparator's input is worst at fine code 16 at every corner. What is left on the ladder side is
   mostly common to both inputs: at fine code 0 the ladder side stands 0.03 to 0.06 mV off while the
   comparator's input moves by at most 0.004 mV. A corner takes 5 to 8 minutes of ngspice. Every reading
   now takes 5.5 times as long (4312 against 791 cycles), so the reading time-outs grew by six (TERM_LIMIT
   384 and TRIM_LIMIT 768 ticks) and the logic bench's own limit on a training by six
   (``benches/train.py``). The logic bench passes its 19 cases (``signoff sim signoff/lane.toml logic``),
   with a nominal training of 969 us simulated, in 87.7 s of CPU against about 28 s in the Logic section's
   run. The cal and model benches train through the same logic in Icarus, so their training runs lengthen
   as well, and neither has been rerun.

   No circuit changed, and calref and calfront at tt and cold (``signoff sim signoff/lane.toml calref
   --corner C --out build/signoff/kick_calref_C``, the same for calfront) still meet their rows, with
   calfront_sink_error missed at cold as listed in signoff/pending (3.81 %). They read DNL 0.167 and 0.322
   LSB, tap settling 20.1 and 20.5 ns, and a decision in 0.47 and 0.84 ns. The ladder side also settles
   with the 18 ns time constant after a code change, and only the first comparison of a decision falls
   within it (32 ns of LADDER_DEFAULT, then the comparison), which no bench covers yet.

   The calkick bench now covers it with row ``calkick_code_step_error``. The logic raises ``cmp_clk``
   ladder_settle_cycles + 2 cycles after it changes the code, which was 48 ns at the old LADDER_DEFAULT of
   4. After the kickback runs, the bench steps the code onto each of the same fine codes from coarse 16 and
   from coarse 48 at fine code 0, at least the search's largest step (512 codes, after its first decision),
   and reads the ladder side as ``cmp_clk`` rises for the first comparison against its DC value at the code
   under test. The row takes the kickback rows' 0.1 mV. At 4 cycles it missed at tt with 7.58 mV, worst at
   fine code 16 from coarse 16 (``signoff sim signoff/lane.toml calkick --corner tt --out
   build/signoff/settle_calkick_before4_tt``, schematic, in a copy of the project with the bench's
   ladder_settle at 4). Fine codes 8 and 24 read 3.76 and 3.63 mV, and fine codes 0 and 31 under 0.01 mV. A
   first form of the bench, described below, read 7.54 mV in the same case.

   A scratch copy of the bench held ``cmp_clk`` low, set the pads at mid-segment as the bench does and read
   the ladder side at fine code 16 after both steps (schematic). The worst of the two steps was:

   .. list-table::
      :header-rows: 1

      * - Cycles from the code change to ``cmp_clk``
        - tt (mV)
        - slow (mV)
        - cold (mV)
      * - 6 (LADDER_DEFAULT 4)
        - 7.58
        - 11.8
        - 12.1
      * - 12
        - 0.462
        - 1.13
        - 1.17
      * - 16
        - 0.072
        - 0.237
        - 0.247
      * - 18
        - 0.029
        - 0.109
        - 0.114
      * - 20
        - 0.012
        - 0.050
        - 0.052
      * - 22
        - 0.005
        - 0.024
        - 0.024
      * - 24 (LADDER_DEFAULT 22)
        - 0.002
        - 0.012
        - 0.011

   The decay gives time constants of 17.2 ns at tt and 20.5 and 20.6 ns at slow and cold. Fine codes 8 and
   24 stood at most 0.004 mV off after 24 cycles at slow and cold. An earlier scratch copy with the pads at
   vcc found fine codes 0 and 31 within 0.04 mV after 6 cycles at tt and cold. Slow and cold need 19 cycles
   for 0.1 mV, so LADDER_DEFAULT is now 22 and the first comparison comes 24 cycles (192 ns) after a code
   change, with about 5 cycles (2 time constants) of margin at the worst corner. Every reading takes 4492
   cycles against 4312. The longest trim in the logic bench took about 2.45 ms, against 6.29 ms of
   TRIM_LIMIT, and the longest training 3.2 ms against the bench's 19.2 ms, so the time-outs and
   ``TRAINING_CYCLES`` keep their values. The logic bench passes its 19 cases (``signoff sim
   signoff/lane.toml logic --out build/signoff/settle_logic``), with a nominal training of 1010 us simulated
   in 59.8 s of CPU. With ``tests/faults/trim_wraps.patch`` applied to a copy of the project, the same
   command missed ``logic_bench`` with one case (r4_past_zero ended on a trim time-out at fine code 5). The
   [[fault]] entry was not run through ``signoff run signoff/lane.toml --only faults``, which starts a clean
   run of every bench on eight cores first. That run was stopped during its model bench.

   With the code bits driven by PWL sources in place of DC sources, the kickback figures at tt moved at fine
   codes 8 and 24 (0.059 to 0.077 mV and 0.066 to 0.078 mV), with the step runs between the kickback runs of
   successive codes and with the kickback runs all first, as now. Fine codes 0, 16 and 31 at tt moved by
   0.0001 mV at most, and the worst figures at slow, fast, cold and hot read as before to the fifth digit.
   The likely cause is the kickback readout's window of 1 ps on either side of each edge, which can take a
   time point just past the edge, where the clock's feedthrough has already begun. A scratch copy of the
   bench with that window in the step readout read 0.044 mV at tt (fine code 16 from coarse 16) against
   0.002 mV at the edge itself, so the step readout's window ends at the edge. The kickback rows keep their
   window and may read high by up to about 0.04 mV. Both still meet 0.1 mV.

   With LADDER_DEFAULT at 22 every row of the bench is met at every corner (``signoff sim signoff/lane.toml
   calkick --corner C --out build/signoff/settle_calkick_C``, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ladder side (mV)
        - Comparator input (mV)
        - First decision after a step (mV)
        - Its code and step
      * - tt
        - 0.078
        - 0.040
        - 0.0024
        - 16 from coarse 16
      * - slow
        - 0.087
        - 0.055
        - 0.0115
        - 16 from coarse 16
      * - fast
        - 0.071
        - 0.030
        - 0.0009
        - 16 from coarse 48
      * - cold
        - 0.072
        - 0.043
        - 0.0110
        - 16 from coarse 16
      * - hot
        - 0.045
        - 0.002
        - 0.0028
        - 16 from coarse 48

   The first runs at tt, fast and hot judged the step row not measured, because a figure of a few microvolts
   looked unscaled, so the bench now lists ``code_step_error_mv`` in as_printed, and tt and hot were run
   again with the same figures. Fast was not run again. A corner takes about 12 minutes of ngspice.

Sink VCE with a pad pulled low
   A pad below about vcc - 1 V saturates its sink's HBT, whose base current then pulls ``vcas`` down, and
   the sink on the other pad saw 1.95 V of VCE at tt with both pads swept from 0 to vcc. A pad never sits
   that low while the lane is powered (its lowest level is vcc - 0.62 V at full current), so the VCE row
   sweeps each pad from vcc - 1 V to vcc through 50 ohm. The thin-oxide check still sweeps the pads from
   0 to vcc.

Comparator noise
   A clocked comparator has no operating point during its decision, so the bench takes the noise of a
   copy of the input pair, with its drains at vdd, its gates at the sense voltage and its common source
   held where the comparator's tail sits half way through integration. The drain currents are read
   through zero-volt sources into noiseless resistors, and the input-referred noise is integrated from
   100 kHz (readings of one pad lie microseconds apart, so slower noise acts as offset) up to 1 / (2 T),
   where T runs from the clock edge to the fall of the latch outputs' common mode by 0.3 V. T is 21 to
   54 ps over the corners, so the band reaches 9 to 24 GHz, and the figure is 0.28 (cold) to 0.47 mV rms
   (hot).

Comparator latch in the lane's operating point
   With tx_cal in the lane, the power-up bench's operating point with vcc at 0 and vdd up failed after
   gmin and source stepping at tt, both with the real reference and ladder and with resistors standing in
   for them (scratch copies of the bench run by hand). The comparator's output latch holds either state
   at DC, and Newton found neither. The lane and power-up benches now start that latch in one state by
   ``.nodeset``. The scratch power-up run at tt with the stand-ins then solved every state and sequence,
   counted no overstressed device, and found 1.200 V as the largest sg13_lv terminal voltage (the sense
   switches at vdd), in 345 s of CPU.

Cal bench
   ``benches/cal.py`` runs one ngspice process a mismatch sample, at tt. The deck holds the bias, the whole
   driver with its pads, tx_cal on the pads (comparator, dividers, sinks, reference and ladder) and the far
   end of 100 ohm and 200 fF a side. It measures the termination of each pad, the pad currents of both
   presets, the divider ratio of each side, the sink currents at codes 1 and 2 at 99, 100 and 101 uA and
   the ladder's taps, and writes each to a raw file ("Cal bench CPU" below gives the analyses). The same
   run then calls the bench itself through ngspice's ``shell`` command, which builds the sample's case at
   99 and at 101 uA, trains the logic on each (``benches/train.py``) and writes the trained codes to a raw
   file that ngspice loads and applies: the termination at each trained code and the settled levels of
   the long preset are read there. The bench prints ``cal.rterm_ohm`` (each pad at its trained code) and
   ``cal.rlm``.

   Three figures are not the sample's own. The comparator's offset is taken as 0, because every reading
   is a difference of two readings of one pad and a transient of the comparator carries the whole driver
   (the calfront bench measured 0.02 to 0.40 mV without mismatch). Its noise is the calfront bench's
   0.352 mV rms at tt: a .noise of the pair copy in the sample's deck left no integrated noise to read in
   the first run of the bench, and mismatch moves the pair's noise little. The pad current's step over the
   LSB main fine code is the preset's LSB main current over its fine steps (a linear DAC), where the
   model bench sweeps the tails on their own.

   ``signoff sim signoff/lane.toml cal --corner tt --samples 6 -j 2`` (schematic, extracted drv_out) met
   both rows:

   .. list-table::
      :header-rows: 1

      * - Sample
        - txp / txn at 99 uA (ohm)
        - txp / txn at 101 uA (ohm)
        - RLM at 99 / 101 uA
        - CPU (s)
      * - 1
        - 50.99 / 50.88
        - 49.95 / 49.82
        - 0.9944 / 0.9945
        - 264
      * - 2
        - 50.07 / 49.62
        - 49.07 / 48.62
        - 0.9987 / 0.9987
        - 295
      * - 3
        - 50.97 / 50.80
        - 49.95 / 49.78
        - 0.9950 / 0.9950
        - 261
      * - 4
        - 52.04 / 51.96
        - 50.96 / 50.85
        - 0.9857 / 0.9857
        - 290
      * - 5
        - 52.02 / 51.98
        - 50.93 / 50.89
        - 0.9937 / 0.9939
        - 239
      * - 6
        - 47.97 / 47.74
        - 47.97 / 47.74
        - 0.9867 / 0.9869
        - 310

   A sample takes 239 to 310 s of CPU, against a budget of 2 minutes, and most of it goes to the
   operating points of the whole driver with the ladder's thousand resistors in the same matrix (16
   termination codes, 8 pad states, 2 side states, 6 sink states, 2 ladder states and the trained
   levels). The notes below shorten it.

Where a cal bench sample spends its time
   A copy of the bench's deck for sample 1 at tt (schematic with the extracted drv_out, run by hand with
   ``rusage`` after every analysis while other benches shared the machine) took 272 s of CPU, 268 s of it
   in 15 201 Newton iterations over a matrix of 9091 equations. Its training step stopped on a termination
   file left by an earlier run, so its level sweeps ran at the reference codes. Training takes about 5 s
   (two Icarus runs of about 2.4 s each).

   .. list-table::
      :header-rows: 1

      * - Analyses
        - Solutions
        - Iterations
        - CPU (s)
      * - Termination, an operating point and a 1 kHz AC point at each of 16 codes
        - 16
        - 6162
        - 116
      * - Pad currents, a dc sweep of the four symbols of each preset
        - 8
        - 1956
        - 32
      * - Divider ratios, an operating point at each side
        - 2
        - 722
        - 11
      * - Sink currents, an operating point at codes 1 and 2 at 99, 100 and 101 uA
        - 6
        - 2683
        - 43
      * - Ladder ends
        - 2
        - 720
        - 12
      * - Trained levels, a dc sweep of four symbols at each iref
        - 8
        - 2962
        - 53

   Every operating point went through dynamic gmin stepping in 360 to 500 iterations, as did the first two
   points of every dc sweep and every point at which a symbol or a term code changed. A point of a dc sweep
   that changes nothing took 3 iterations. The bench runs no transient. drv_out's extraction runs with
   ``selfheat`` at 0 in tx_driver, so its HBTs have no thermal node here. A copy with the ladder replaced
   by two resistors had 5305 equations and took 6.7 ms an iteration against 16 ms, so the ladder's devices
   cost more than half of every iteration, although only the ladder readings need them. KLU took the same
   time as Sparse (6.6 against 6.4 s an operating point), because the devices' evaluation, not the
   factorisation, sets the cost of an iteration.

Cal bench CPU
   The bench now runs these analyses, which gave the same case and rows for sample 1 as the earlier bench
   (divider ratios, sink and pad currents within 1e-7 of their values, termination 50.9873 and 50.8830 ohm
   at 99 uA, 49.9509 and 49.8157 ohm at 101 uA, RLM 0.994381 and 0.994507):

   * The termination is read at code 0 and at each trim bit alone (codes 1, 2, 4 and 8), and each other
     code is the sum of those conductances. Against the full table of samples 1 and 2 of the earlier run
     this is 0.0175 ohm off at code 10 and 0.11 ohm off at code 15, a tenth of a code step. The trained
     codes are then read at their own AC operating point, once when both irefs train the same code, so
     ``cal.rterm_ohm`` is still a reading of the trained code.
   * Pad currents, divider ratios, sink currents and the ladder are one dc sweep of a cal knob, whose
     B-sources set the symbol, the preset's unit counts, the side, the sinks, an iref step and the ladder
     code at each step. One sweep pays the cold start and the second point's gmin stepping once. Each
     divider ratio is read at symbol 0 of a preset, the long one with the p side selected and the short
     one with the n side.
   * The sink current is the current into tx_cal's pad port less the dividers' share, the current that
     port takes with the sinks off scaled to the pad voltage. This replaces the sum of the sink HBTs'
     collector currents, which named devices inside cal_sink, and agreed with it within 1e-7 mA.
   * The trained levels of both irefs are one dc sweep of the symbol and a set knob, whose second value
     adds the second iref's steps of term code, fine code and iref.

   The same sample by hand then took 12 150 iterations: 1813 for the five termination codes, 7300 for the
   80 steps of the cal knob, 728 for the two trained codes and 2312 for the trained levels, in 248 s of
   CPU on a machine loaded to about 9 on 8 cores, where an operating point took 7 to 10 s against 6 s in
   the profile. The 66 ladder readings are about 4400 of the 7300 iterations, about 67 a code.

   These did not help:

   * The termination as a dc sweep of term_code took gmin stepping at all 16 codes (7435 iterations
     against 6162), because each code flips the level shifters' latches.
   * ``gminfactor=100`` on the copy with the ladder replaced saved 12 % of the iterations of an operating
     point (310 against 351), but on the whole bench it took 1915 iterations for the five termination
     codes against 1813. ``itl2=100`` took 7295 iterations for the cal knob's sweep against 7300.
   * The ladder codes in Gray order restarted gmin stepping more often than in binary order. Each code held
     for two sweep points took the same 64 iterations a code. Ramping the code bits over four points took
     3692 iterations for 15 codes. A transient stepping the codes every 100 ns took 143 iterations a code.
     On the reference and ladder alone a code took 67 iterations (56 over the first 16 codes, and 48 with
     1 Gohm node shunts in place of 1 Tohm), so the cost is the switches' and decoders' own Newton
     steps. Looser ``abstol`` or ``vntol`` changed no iteration count.
   * In sample 1 the sweep restarted gmin stepping at 4 of the 66 ladder readings (coarse codes 17, 25,
     48 and 63). Running the coarse codes up and down in groups of eight, so that no step changes both
     three-bit halves of the coarse decoder, restarted it at 10.

   ``signoff sim signoff/lane.toml cal --corner tt --samples 6 -j 2 --out build/signoff/calcpu_cal_tt``
   (schematic with the extracted drv_out) met both rows. Other benches loaded the machine to about 9 on
   8 cores through the run, and ngspice's wall time exceeded its CPU time by up to 14 %.

   .. list-table::
      :header-rows: 1

      * - Sample
        - txp / txn at 99 uA (ohm)
        - txp / txn at 101 uA (ohm)
        - RLM at 99 / 101 uA
        - Trained term code and LSB main fine code, 99 / 101 uA
        - CPU (s)
      * - 1
        - 50.99 / 50.88
        - 49.95 / 49.82
        - 0.9944 / 0.9945
        - 10, 20 / 9, 20
        - 253
      * - 2
        - 51.11 / 50.66
        - 49.07 / 48.62
        - 0.9891 / 0.9987
        - 10, 18 / 8, 17
        - 282
      * - 3
        - 50.97 / 50.80
        - 49.95 / 49.78
        - 0.9950 / 0.9942
        - 10, 15 / 9, 16
        - 222
      * - 4
        - 52.04 / 51.96
        - 50.96 / 50.85
        - 0.9745 / 0.9857
        - 11, 16 / 10, 17
        - 209
      * - 5
        - 52.02 / 51.98
        - 50.93 / 50.89
        - 0.9937 / 0.9939
        - 11, 17 / 10, 17
        - 220
      * - 6
        - 47.97 / 47.74
        - 47.97 / 47.74
        - 0.9975 / 0.9869
        - 7, 19 / 7, 18
        - 339

   With the sample's ladder in the case, sample 2 trained one term code higher at 99 uA, and samples 3, 4
   and 6 kept their term codes but trained other fine codes, which moved RLM by up to 0.011. Sample 6
   restarted gmin stepping at 32 points against 18 to 20 in the others, 17 of them among its ladder
   readings, mostly at the two coarse codes after each multiple of 8. A sample still takes 209 to 339 s of
   CPU against the 2-minute budget. The 66 ladder readings are about 4400 iterations, about 70 s at the
   profile's 16 ms an iteration, and the port gives one tap a Newton solve.

Ladder table of the sample
   The case's ladder was a straight line between the sample's end codes (design review C3). The cal knob's
   sweep now reads the tap port at fine code 0 of every coarse code, and at fine code 31 of coarse codes 62
   and 63. The case carries a table of all 2048 taps (``ladder.tap_v``), which the readout uses in place of
   the line. In each segment the fine taps are spaced evenly from its coarse tap, and fine code 31 sits at
   the share of the segment read at coarse code 62, which also gives the top segment's span. On the
   reference and ladder alone (a scratch deck, so another draw), evenly spaced taps were within 5 uV of
   the 32 read in one segment, and the share of fine code 31 was 0.966, 0.970 and 0.971 in segments 10,
   40 and 62, so the table is within about 35 uV of the taps it does not read. The fine string's own
   unit mismatch is not in the table. In sample 1 the taps stood up to 0.26 mV (1.3 fine steps) off the
   straight line, and the segments scattered by 0.57 % (1 sigma) about their 6.35 mV mean. Sample 1
   trained the same codes with the table as with the line.

Comparator flip in the sample's run
   The comparator's offset in the case is still 0 (design review C3). A flip needs a transient, and in the
   sample's deck one decision of 3 ns took 79 time points and 189 iterations besides the transient's own
   operating point (16.5 s of CPU with the machine loaded), so a bisection of five or six decisions would
   add 40 to 60 s a sample. It was not added.

Case from the measured blocks
   The model bench measures the calibration blocks at its corner in two small decks of their own: the
   comparator, dividers and sinks on forced pads with the bias (offset by bisection after a forced low
   decision, noise from the pair copy, ratios, sinks at 99, 100 and 101 uA), and the reference and
   ladder alone (their ends). Its case now carries a divider ratio and sink currents for each side, the
   ladder's bottom and step, and the comparator's offset and noise, in place of planned figures. The
   driver deck carries the dividers and sinks on the pads, so the termination includes their loading,
   but not the ladder, whose thousand resistors would slow every operating point of the driver. At tt
   (``signoff sim signoff/lane.toml model --corner tt``, schematic with the extracted output stage) the
   bench read ratios of 0.44444 on both sides, 2.0011 mA of sink at code 2, a ladder of 0.7484 V plus
   0.1999 mV a step, 0.205 mV of offset and 0.346 mV rms of noise, and trained term_code 9 (10 at 99 uA,
   9 at 101 uA). The two decks took 19 and 5 s of CPU.

   That run stopped at signoff's 15-minute limit in the trained-code deck (pulse run), which the
   extracted output stage now enters. The same bench with ``--schematic`` at tt met every row it prints
   in 163 s of CPU: termination 49.83 and 49.71 ohm (50.86 and 50.75 at 99 uA, 49.83 and 49.71 at
   101 uA), RLM 0.989 (0.999 untrimmed), return loss 11.24 dB, swing 833.6 mVppd, de-emphasis 0 to
   8.57 dB in steps of 0.785 %, and a peak-distortion eye of 20.9 mV. Which part of the extracted run
   took the time was not measured.

   The time went to the swing sweeps one trim step either side of the calibrated code, each with a
   fresh operating point that failed gmin and source stepping at tt (see "Swing beside the calibrated
   code"). With those steps folded into the first walk entry's sweep, the bench with the extracted
   output stage met every row it prints at tt in 182 s of CPU: termination 49.83 and 49.71 ohm (50.86 and
   50.75 at 99 uA), return loss 10.68 dB, swing 833.6 mVppd, and a peak-distortion eye of 17.9 mV. The
   trim moved the LSB main fine code from 16 to 15, which took RLM from 0.9990 to 0.9887 (inner level
   70.3 mV against a third of the outer 208.7 mV). One fine code is 0.4 % of the LSB weight, and a level
   read with 0.45 mV steps at the pad and 0.35 mV rms of comparator noise can land one code either way.

Sense divider matching
   The logic drives each pad's drop over the test current to a fixed ladder target, so an error of the
   divider ratio goes into the calibrated termination one for one. The termination budget leaves the
   dividers 0.5 % of ratio at three sigma of the kit's mismatch. The first dividers, nine rhigh units of
   1 x 3.3 um a side (five over four), missed it, and one cal bench sample read its p ratio 2.25 % low.

   The kit models rhigh mismatch inside r3_cmc (smm_rsh = 5 %, smm_w = smm_l = 0.01 um). The draw is made
   when the header loads section ``res_typ_mismatch`` of ``cornerRES.lib`` with an ``.option seed``, which
   is what signoff's header does for a mismatch sample. Every instance draws its own values as ngspice
   reads the deck, so a scratch deck that holds 300 copies of one divider on a 1 V pad gives 300 samples of
   the tap ratio from one operating point. Each divider below was run at tt with seeds 1, 2 and 3, 900
   samples in all. Note that the kit's draws, ``gauss(1, 1, 1)``, have a mean of one standard deviation,
   not zero, so each unit reads high by about its own sigma (a 1 x 3.3 um unit 2.6 % above its nominal
   5.04 kohm). Equal units cancel that in a ratio, and unequal units do not. One unit's sigma came out near 5 % um over the square root of its area (2.97 %
   for 1 x 3.3 um, 0.65 % for 4 x 13.2 um and 0.38 % for 6 x 26.4 um, 300 samples each), so the ratio's
   sigma falls with the square root of the divider's area, whatever the number of units.

   The pad column is the pad's capacitance at 8 GHz in a scratch AC deck of cal_sense alone at tt (pads
   at vcc - 0.1 V, ``side`` at 0, the ladder through 1 kohm), read as the imaginary part of the pad's
   admittance over 2 pi f on the selected p side.

   .. list-table::
      :header-rows: 1

      * - Divider, units a side (w x l in um)
        - Area a divider (um2)
        - Sigma of ratio (%)
        - Three sigma (%)
        - Pad at 8 GHz (fF)
      * - 9 of 1 x 3.3 (first cut)
        - 30
        - 1.060
        - 3.18
        - 1.01
      * - 9 of 4 x 13.2 (16 times the area)
        - 475
        - 0.261
        - 0.78
        - not run
      * - 18 of 7 x 12.8
        - 1613
        - 0.136
        - 0.41
        - 7.13
      * - 27 of 7 x 8.5
        - 1606
        - 0.140
        - 0.42
        - 6.73
      * - 36 of 7 x 6.3
        - 1588
        - 0.137
        - 0.41
        - 6.67
      * - 3.5 x 6.27 at the pad, 17 of 7 x 12.8
        - 1545
        - 0.145
        - 0.435
        - 3.51
      * - 3.5 x 6.27 at the pad, 17 of 8 x 14.67 (kept)
        - 2017
        - 0.130
        - 0.389
        - 3.52

   Sixteen times the first area leaves 0.78 % at three sigma, and 0.5 % takes about 1200 um2 a divider.
   The rhigh model puts each unit's area and perimeter capacitance (0.09 fF/um2 and 0.025 fF/um, with the
   heads) at its two ends, so a string of 7 um units carries about 170 fF. At 8 GHz the string acts as an
   RC line of which the pad sees roughly its first unit, so more and shorter units of the same width hardly
   help (7.13, 6.73 and 6.67 fF for 18, 27 and 36 units), while the width at the pad end sets the load. A
   first unit of half the width and the same 2.54 kohm halves the pad's load and costs 7 % of sigma, which
   8 um units in place of 7 um win back.

   Each divider is now one 3.5 x 6.27 um unit at the pad and seventeen 8 x 14.67 um units, 2.54 kohm each,
   ten over eight, 45.7 kohm in all. The pad gains 2.5 fF at tt (3.52 against 1.01 fF) and 2.4 fF at slow
   (3.45 against 1.01 fF), and at 8 GHz the divider also takes 245 uS of conductance against 51 uS, about
   1.2 % of the termination's. The narrow unit's contacts do not follow the sheet resistance, so the
   nominal ratio moves by +0.011 % at the wcs resistor corner and -0.019 % at bcs. Over the 900 samples
   the narrow unit's larger mean draw moves the mean ratio by -0.029 %, and the worst sample stood 0.46 %
   from 4/9. The layout must interleave the units as the subcircuit's comment says (the block is not
   drawn), and no extracted figure exists yet.

Ladder path for the new dividers
   The ladder path of "Kickback on the sense node" copies the divider tap's resistance, 11.28 kohm for the
   new dividers. A copy of one whole divider, its ten-unit and eight-unit strings both run from the ladder
   tap to the filter node, matches the tap's resistance and its spread capacitance, about 210 fF. It met
   every calfront row at tt with 0.12 mV of offset, but the ladder side then charges that capacitance
   through the ladder tap's own 5 to 67 kohm, and ``signoff sim signoff/lane.toml calkick --corner tt``
   (schematic) missed all three rows: 0.154 mV on the ladder side and 0.100 mV at the comparator's input
   at fine code 16, and 0.228 mV at the first decision after a step to fine code 16 from coarse 16.
   The path is therefore one rhigh unit of 1 x 7.52 um (11.28 kohm, about 1.2 fF), which matches the
   resistance and leaves the capacitance unmatched. In the calfront bench, whose two decisions come 32 ns
   apart, the offset rose from 0.02 to 0.40 mV over the corners with the first dividers to 0.72 to
   1.32 mV, because the two inputs no longer recover alike from the first decision's kick (with the copy
   of the whole divider it read 0.12 mV at tt). At the logic's 192 ns the calkick bench holds the
   comparator's input within 0.055 mV. The model bench takes its offset with the same 32 ns spacing, so
   its case would carry about 1 mV (the model bench was not run), which a difference of two readings of
   one pad cancels.

   The runs below used the kept dividers and ladder path (``signoff sim signoff/lane.toml BENCH --corner
   C``, schematic). Every calfront row was met at every corner except ``calfront_sink_error``, which misses
   away from tt as before (row pending, "Test sink against the hv reference").

   .. list-table::
      :header-rows: 1

      * - Figure (calfront)
        - tt
        - slow
        - fast
        - cold
        - hot
      * - Divider ratio, p and n
        - 0.44444
        - 0.44449
        - 0.44436
        - 0.44449
        - 0.44436
      * - Pad loading against 50 ohm (%), at most 0.2
        - 0.109
        - 0.105
        - 0.131
        - 0.079
        - 0.175
      * - Comparator offset, decisions 32 ns apart (mV)
        - 0.83
        - 0.80
        - 0.93
        - 1.32
        - 0.72
      * - Flip moved by the previous decision (mV)
        - 0.04
        - 0.04
        - 0.20
        - 0.04
        - 0.20
      * - Decision 0.5 mV past the flip (ns), at most 16
        - 0.48
        - 0.69
        - 0.33
        - 0.84
        - 0.33
      * - Sink error (%), at most 1
        - 0.17
        - 4.44
        - 3.73
        - 3.81
        - 4.06
      * - Largest sg13_lv terminal voltage (V), at most 1.32
        - 1.20
        - 1.14
        - 1.26
        - 1.14
        - 1.26
      * - Largest conducting sink VCE (V), at most 1.6
        - 1.512
        - 1.475
        - 1.558
        - 1.456
        - 1.569

   The ratio moves with the resistor corner by the narrow unit's contacts, as above. The loading and sink
   figures are as with the first dividers. The flip moved by up to 0.20 mV at fast and hot against 0.04
   and 0.12 mV before.

   The calkick bench met its three rows at every corner (figures with the first dividers in parentheses):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ladder side (mV)
        - Comparator input (mV)
        - First decision after a step (mV)
      * - tt
        - 0.071 (0.078)
        - 0.040 (0.040)
        - 0.0022 (0.0024)
      * - slow
        - 0.083 (0.087)
        - 0.055 (0.055)
        - 0.0106 (0.0115)
      * - fast
        - 0.077 (0.071)
        - 0.030 (0.030)
        - 0.0009 (0.0009)
      * - cold
        - 0.083 (0.072)
        - 0.043 (0.043)
        - 0.0100 (0.0110)
      * - hot
        - 0.047 (0.045)
        - 0.002 (0.002)
        - 0.0028 (0.0028)

   The cal bench (``signoff sim signoff/lane.toml cal --corner tt --samples 2 -j 1``, schematic with the
   extracted drv_out) met both of its rows. signoff takes no sample count of 1, so two samples ran one
   after the other. Because cal_sense now holds other devices, every device read after it in the deck
   draws other values, so sample 1 is not the draw that read -2.25 % before. To compare the CPU under the
   same load, the bench then ran again beside a scratch copy of the project with the first dividers:

   .. list-table::
      :header-rows: 1

      * - Sample
        - Divider ratio p / n
        - txp / txn at 99 uA (ohm)
        - txp / txn at 101 uA (ohm)
        - Term code, 99 / 101 uA
        - CPU (s), first run / second run
        - First dividers beside the second run: ratio p / n, CPU (s)
      * - 1
        - 0.44377 / 0.44326
        - 49.95 / 49.82
        - 48.96 / 48.82
        - 9 / 8
        - 263 / 226
        - 0.43446 / 0.44535, 227
      * - 2
        - 0.44477 / 0.44494
        - 51.11 / 50.66
        - 51.11 / 50.66
        - 10 / 10
        - 326 / 293
        - 0.45061 / 0.44400, 281

   RLM read 0.9944 and 0.9945 in sample 1 and 0.9987 in sample 2. The new samples' ratios stand within
   0.27 % of 4/9, against -2.25 % and +1.39 % on the p side with the first dividers. A sample still takes
   226 to 326 s of CPU, as before within the load's scatter (226 against 227 s and 293 against 281 s side
   by side), so the 13 more resistors did not grow it measurably. The bench was not run at the other
   corners, and no run stacks a corner with mismatch yet.

Cal bench after the sink and divider repairs
   ``signoff sim signoff/lane.toml cal --corner tt`` (six samples, schematic with the extracted drv_out, on
   the merge of the sink cascodes, the new dividers and the pad changes) met both rows, but the trained
   terminations sat lower than in the last ``.ci/run`` (46.06 to 49.68 ohm against 47.74 to 52.04 ohm),
   and sample 4 kept only 0.06 ohm to the 46 ohm limit. The added devices change the order of the
   mismatch draws, so each sample is a new draw. The sinks and dividers are not the cause: every sample's
   sinks read 1.939 to 2.039 mA at code 2 and its ratios stood within 0.23 % of 4/9. The ladder is. The
   fine step that each sample measured through its tap port was 0.1996, 0.1967, 0.1982, 0.1862, 0.1970
   and 0.1963 mV against 0.1999 mV without mismatch, and sample 4's bandgap stood 6.9 % low. The logic
   drives the drop to a fixed count of ladder codes, so a low step trains a low termination one for one
   (sample 4 trained term_code 6 and 5 where the others trained 7 or 8). In every sample the n pad also
   reads 0.5 to 1 ohm below the p pad, which follows from the trim switches now holding half of each
   branch (see "Smaller trim branches and switches").

   The PDK's npn13G2 mismatch is one draw of emitter area a device, ``agauss(1, 0.1, 1)`` in
   ``sg13g2_hbt_mod_mismatch.lib``, 10 % at one sigma whatever Nx is. In cal_vref's core the ratio of the
   eight-emitter and the unit device then moves the PTAT voltage by about 3.6 mV at one sigma against
   54 mV, which is about 2 % of vref, against the 1 % that the termination budget gives the ladder step and
   vref. More devices in parallel would average the draws (for example 32 unit devices against 4 for about
   0.7 % at one sigma), and a vref trim would remove it. Neither is built (``signoff/pending``, ``vref-mismatch``).

Cal bench at the slow and fast corners
   ``make cal-corners`` runs ``signoff sim signoff/lane.toml cal --corner slow,fast --samples 6`` (schematic
   with the extracted drv_out), which stacks each corner with six mismatch samples and holds every sample to
   rows ``termination_mismatch`` (46 to 54 ohm) and ``rlm_mismatch`` (at least 0.95). It ran with six jobs
   while a ``.ci/run`` shared the eight cores, and every sample it finished met both rows:

   .. list-table::
      :header-rows: 1

      * - Corner, sample
        - txp / txn at 99 uA (ohm)
        - txp / txn at 101 uA (ohm)
        - RLM at 99 / 101 uA
        - term_code at 99 / 101 uA
        - Ladder fine step (mV)
        - CPU (s)
      * - slow 1
        - 50.52 / 49.05
        - 49.77 / 48.28
        - 0.9997 / 0.9882
        - 1 / 0
        - 0.1991
        - 678.7
      * - slow 2
        - 49.75 / 48.31
        - 49.75 / 48.31
        - 0.9965 / 0.9957
        - 0 / 0
        - 0.1956
        - 562.1
      * - slow 3
        - 50.47 / 49.25
        - 49.72 / 48.48
        - 0.9847 / 0.9951
        - 1 / 0
        - 0.1972
        - 546.2
      * - slow 4
        - 49.79 / 48.26
        - 49.79 / 48.26
        - 0.9938 / 0.9937
        - 0 / 0
        - 0.1823
        - 522.8
      * - slow 5
        - 49.74 / 48.28
        - 49.74 / 48.28
        - 0.9915 / 0.9991
        - 0 / 0
        - 0.1960
        - 496.2
      * - slow 6
        - 49.86 / 48.27
        - 49.86 / 48.27
        - 0.9886 / 0.9890
        - 0 / 0
        - 0.1950
        - 615.1
      * - fast 1
        - 50.18 / 49.93
        - 49.05 / 48.72
        - 0.9910 / 0.9910
        - 14 / 13
        - 0.1996
        - 526.1
      * - fast 2
        - 50.15 / 50.00
        - 49.01 / 48.78
        - 0.9930 / 0.9928
        - 14 / 13
        - 0.1973
        - 584.4
      * - fast 3
        - 49.01 / 49.00
        - 47.91 / 47.83
        - 0.9966 / 0.9853
        - 13 / 12
        - 0.1986
        - 629.3
      * - fast 4
        - 49.11 / 48.73
        - 48.01 / 47.57
        - 0.9989 / 0.9988
        - 13 / 12
        - 0.1883
        - 541.9
      * - fast 5
        - 49.03 / 48.74
        - 47.94 / 47.56
        - 0.9974 / 0.9975
        - 13 / 12
        - 0.1974
        - 547.6
      * - fast 6
        - 48.01 / 47.56
        - 46.96 / 46.46
        - 0.9899 / 0.9899
        - 12 / 11
        - 0.1970
        - 611.9

   Fast sample 2 had not finished after signoff's 15 minutes, in the sweep of the pad, sink and ladder
   states, where its points went through gmin stepping one by one with the machine loaded, so the target
   failed on it. Its row above comes from ``signoff sim signoff/lane.toml cal --corner fast --samples 2 -j 2``
   on commit 698255f with the machine otherwise idle, which repeated sample 1 to the last digit and met both
   rows with sample 2 in 584 s of CPU. At slow every sample trained term_code 0 or 1, the bottom of the trim, where the termination
   of drv_out alone is 47.8 ohm, so a sample that reads its drop low there can go no lower. Slow sample 4,
   with its ladder step 8.7 % low, trained code 0 at both currents. The samples at fast trained codes 11
   to 14, two to four codes from the top of the trim (51.3 ohm at code 15).

Return loss and swing at the model bench
----------------------------------------

Return loss at the pads instead of the package
   The model bench read the differential impedance at the pads and gave 7.76 to 8.04 dB over the five
   corners (schematic, sign-off run). The channel sees the driver through the package, whose 0.35 nH bond
   wire and 38 ohm, 25 ps line partly tune out the 150 fF of ESD and the pad's 40 fF. The package is now a
   subcircuit of its own in the channel file (ch_long_package), the channel's line takes it, and the
   bench drives the two package balls with the channel lifted off. At tt this gave 11.07 dB with the
   trained codes (``signoff sim signoff/lane.toml model --corner tt``, schematic driver).

Swing beside the calibrated code
   The swing row is taken at the code that calibration found, and a termination one step low loses about
   1 % of swing. The model bench now also reads the swing with FFE off at term_code one step either side
   of the calibrated code (rows swing_term_low and swing_term_high). As two DC sweeps of their own, each
   starting from a fresh operating point, they met the rows at slow (745.4 and 758.5 mVppd beside
   751.9 mVppd), but at tt on the extracted driver the operating point one code low failed gmin and source
   stepping, fell back to a transient operating point and ran into the bench's 15-minute time-out. The
   flip knob of the first walk entry's sweep now takes two more values, which leave the post data alone
   and step the trim code down and up, so the two extra codes continue from that sweep's solution and no
   operating point is added. On the extracted driver this gave 826.5 and 843.9 mVppd at tt (835.1 at the
   calibrated code, 161 CPU s) and the same 745.4 and 758.5 mVppd at slow (222 CPU s)
   (``signoff sim signoff/lane.toml model``).

Where the pad's capacitance is
   The table splits the pad's capacitance at 8 GHz among its contributors. It comes from scratch AC decks
   built from the model bench's trained deck at tt (term_code 9, static symbol 0), taken before the trim
   path was sized for its current density, with one contributor removed at a time. Every line uses the
   schematic drv_out except the wiring, which is the extraction against the schematic. The architecture's
   return loss plane budgets 360 fF a pad, of which the ESD takes 150 fF.

   .. list-table::
      :header-rows: 1

      * - Contributor
        - fF a pad
      * - pad_esd (kit diodes about 143 fF, pad model 40 fF)
        - 183.4
      * - Collectors of drv_out's HBTs (20 emitters a pad)
        - 87.2
      * - Extracted wiring
        - 58.3
      * - Trim switches behind their branches
        - 28.8
      * - rppd bodies of the fixed leg and the branches
        - 14.9
      * - cal_sink (three npn13G2 collectors)
        - 8.4
      * - cal_sense
        - 1.0

   Most of the HBT share is Miller capacitance. The conducting pair's base sits on its pre-driver's
   167 ohm loads, and at 8 GHz the tails' capacitance holds its emitter.

Main pre-drivers at twice the current
   drv_pre now takes a parameter ``units``. The loads, the shift resistor and the tail scale with it, so
   twice the current flows into half the resistance and the swing stays the same. The mmain and lmain
   instances in tx_driver run at ``units=2`` (loads 4 um wide, shift resistor 8 um, tail 495.8 um with
   148 fingers). In the scratch decks this took 17.6 fF off the pad, and doubling all six pre-drivers
   would have taken 21.9 fF, so only the two mains were doubled. The switching pair stays at Nx=2, which
   puts 1.5 mA on each emitter, under the npn13G2's 2.25 mA at ikf. Its base current grows to a few
   microamperes, which the 200 uA followers carry without change. The mux4 bench now loads its mux with a
   ``units=2`` pre-driver, the load of the two main mux4s.

   A DC operating point of drv_pre alone at tt (scratch deck, schematic) gave 1.919 mA from vcc at
   ``units=1`` and 3.419 mA at ``units=2``, with 237 and 242 mV of differential swing. The two main
   pre-drivers add 3.0 mA to the lane's vcc supply, about 7.5 mW at 2.5 V.

Smaller trim branches and switches
   Every branch rppd is shortened from l = 6.8 um to 4.6 um and every trim switch is halved in width.
   In the scratch decks, halving each switch's w and ng together kept the termination at every code
   within 0.1 ohm at tt and the trim range at every corner, and cut 7.9 fF at term_code 9. Halving ng at
   the 5 um finger failed the density check. With half the drain strips, switch 3's strips had 2.08 mA of
   Metal1 for 3.87 mA, and each source strip below its Via1 column carried 0.25 mA against 0.16 mA. The
   switches therefore keep their finger count with 2.5 um fingers (switch 3 is 40 um in 16 fingers). The
   source Via1 column shortens to three cuts, and the vcc stacks of each switch and its well tie start at
   the TopMetal1 plate's lower edge. A first cut that centred them on the shorter active left 16 notches
   under the plate (TM1.b), and its well-tie stacks touched the gate contacts, which tied every gate to
   vcc at LVS. The branch currents of ``layout/density.py`` are unchanged, because each branch keeps its
   resistance, and the 302 sections of the density check are within the rule.

   ``signoff run signoff/drv_out.toml`` ends in SIGNOFF PASS with its planted fault caught. The
   termination bench of drv_out alone gives the following figures (extracted).

   .. list-table::
      :header-rows: 1

      * - Termination (ohm)
        - tt
        - slow
        - fast
      * - term_code 0
        - 41.74
        - 47.83
        - 36.67
      * - term_code 9
        - 49.62
        - 55.79
        - 44.22
      * - term_code 15
        - 56.77
        - 62.76
        - 51.26

   Note that the switch now holds half of each branch's resistance instead of a quarter, so the
   termination depends more on the pad voltage. In the model bench's trained deck the two pads differ by
   0.65 ohm at tt and 1.26 ohm at slow, against 0.12 and 0.26 ohm before. The worst termination at slow
   with 99 uA of iref rose from 52.71 to 53.50 ohm, within the 54 ohm row.

Couplings of the extraction to vss and the emitter straps
   The pad wiring in the extraction (padp) is 50.78 fF, of which 31.49 fF couples to vss and 12.91 fF to
   the emitter straps. It did not move with the trim changes, because the branch heads and switches sit
   behind the branch resistors. The vss share is the pad metal over the substrate. The pad bus (2.2 um),
   the collector stacks and the TopMetal1 strap to the branches are sized for their currents at fast, so
   none of them can shrink. Lowering every emitter strap by 0.45 um, away from its collector strap, took
   0.65 fF off six rows but added 2.21 fF on mmain and lmain, whose straps then approach the collector
   stacks of the row below (scratch extraction), so it was not kept. No cheap cut was found here.

Runs with both changes
   Every run below is ``signoff sim signoff/lane.toml BENCH --corner C`` on commit 241cad9 with the
   extracted drv_out and the schematic of every other block. The model bench meets the return loss row at
   all five corners, though only by 0.03 dB at slow. Before the two changes it read 7.145 dB
   and 392.44 fF at tt, and 6.829 dB and 405.21 fF at slow.

   .. list-table::
      :header-rows: 1

      * - Model bench figure
        - tt
        - slow
        - fast
        - cold
        - hot
      * - model.return_loss_db (pads)
        - 7.480
        - 7.027
        - 7.948
        - 7.265
        - 7.663
      * - model.pad_capacitance_ff
        - 368.58
        - 386.81
        - 353.60
        - 372.38
        - 368.81
      * - model.return_loss_balls_db
        - 10.840
        - 10.248
        - 11.630
        - 10.334
        - 11.499
      * - model.swing_mvppd
        - 840.1
        - 771.0
        - 905.9
        - 861.7
        - 797.8
      * - Swing one trim step below / above (mVppd)
        - 831.7 / 848.6
        - 764.9 / 777.3
        - 895.1 / 917.0
        - 853.9 / 869.5
        - 789.3 / 806.4
      * - model.rterm_ohm, both pads
        - 49.79 to 50.44
        - 51.42 to 52.68
        - 47.52 to 47.80
        - 51.51 to 52.68
        - 47.46 to 47.82
      * - Termination at 99 uA (ohm)
        - 49.79 to 50.44
        - 52.29 to 53.50
        - 48.69 to 48.89
        - 51.51 to 52.68
        - 48.48 to 48.77
      * - Termination at 101 uA (ohm)
        - 48.79 to 49.50
        - 51.42 to 52.68
        - 47.52 to 47.80
        - 50.57 to 51.79
        - 47.46 to 47.82
      * - Model eye height at SER 1e-12 (mV)
        - 18.72
        - 14.10
        - 24.04
        - 18.30
        - 16.06
      * - CPU (s)
        - 225
        - 326
        - 337
        - 204
        - 401

   The pad's capacitance fell by 23.9 fF at tt, against 25.5 fF for the two scratch-deck figures added
   together, and by 18.4 fF at slow. It is still 8.6 fF over the 360 fF budget at tt and 26.8 fF over it
   at slow. Every other row the model bench prints is met, except the return_loss_stretch goal (10 dB)
   and the energy and short_model_eye rows, which the bench does not measure yet.

   The driver bench met every row at cold and hot.

   .. list-table::
      :header-rows: 1

      * - Driver bench figure
        - cold
        - hot
      * - driver.vce_max_v (at most 1.6 V)
        - 1.429
        - 1.241
      * - driver.vbc_max_v (at most 0.4 V)
        - 0.235
        - 0.262
      * - driver.compression_pct
        - 0.27
        - 0.60
      * - Termination at code 0 / 15 (ohm)
        - 45.96 / 61.83
        - 38.22 / 51.93
      * - Best code and its termination (ohm)
        - 5, 50.26
        - 13, 49.56
      * - Largest pre-driver tail voltage (V)
        - 1.448
        - 1.964
      * - Largest sg13_lv voltage (V)
        - 1.14
        - 1.26
      * - Pre-driver current from vcc (mA)
        - 14.36
        - 14.68
      * - Swing with FFE off (mVppd)
        - 854.3
        - 815.9

   The VCE margin is 0.171 V at cold and the VBC margin 0.138 V at hot. The mux4 bench at slow, whose load
   is now a ``units=2`` pre-driver, met every row (settling 94.2 %, swing 333.5 mV, VCE 1.147 V, VBC
   0.376 V against 0.4 V). The power-up bench met both rows at cold (0 devices past their limits, largest
   sg13_lv voltage 1.202 V, 728 s of CPU). At fast it gave no figures, because it had not finished after
   signoff's 40 minutes. Its three states took 738 s, and the vcc-first sweep lost its solution at ramp
   point 49, where the trim level shifters of drv_out flip, and finished from a fresh start there (280 and
   443 s). The vdd-first sweep took 261 s, and the power-down sweep was still running at the time-out. Three
   other benches ran on the same cores at that time. The power-up bench at fast is therefore still open on
   this design, and whether the smaller trim switches caused the fresh start at ramp point 49 was not
   checked.

   The two main pre-drivers add 3.0 mA to the lane's vcc current (7.5 mW at 2.5 V). The lane bench,
   which gives the lane's supply power, was not run.

Output stage layout
-------------------

``layout/drv_out.py`` draws drv_out from the kit's PCells, and ``signoff run signoff/drv_out.toml`` checks
it (DRC, LVS, extraction of capacitance and the termination rows). The figures in this section come from
those runs, and from the model bench on the extraction (``signoff sim signoff/lane.toml model --corner
CORNER``, out folder ``build/signoff/layout_model_CORNER``).

Via arrays off the grid
   The first via arrays were centred in their metal without rounding, and the kit's deck reported 1848
   Via2 and Via3 cuts off the 5 nm grid (and 90 narrower than 0.19 um). Every rectangle and the first cut
   of each array are now snapped to 5 nm.

Well ties of the trim switches
   One ntap at the outer end of each switch row left the widest switch's drains more than 20 um from a tie
   (LU.a). Each switch now has its own tie outward of it. The first placement put the tie of one switch on
   the next switch's contacts, so the switches were spread further apart. Trimming the switch well to the
   switches then left part of the outermost tie's nBuLay outside it (NBL.b), so the well reaches the edge.

hv well ties of the level shifters
   The ntaps in the thick-oxide well of the latch PMOS had 0.3 um of NWell below them, and a tie inside
   ThickGateOx needs 0.62 um (NW.e1). The well now starts 0.4 um lower.

vcc of the right-hand termination
   LVS found the right-hand fixed leg, switch sources and switch well on a net of their own, because the
   TopMetal1 vcc plates of the two sides met nowhere. A TopMetal1 strip across the centre, over the gate
   lines and the hold resistor, joins them.

Thermal parameters in the extraction
   Magic's netlist writes each npn13G2 with nx alone, so every driver HBT took the kit's default selft = 1
   and no dtemp, and the subcircuit lost its selfheat and rise parameters. The lane bench refuses a
   self-heated drv_out device, and the driver bench sets selfheat with alterparam. ``layout/heat.py`` now
   gives each extracted HBT the selft and dtemp of its schematic instance and the subcircuit its parameter
   line, and fails if an HBT of the schematic is missing. Its output is drv_out's ``extracted`` netlist in
   both configurations, and signoff checks it against the schematic and Magic's capacitance.

Return loss on the extracted driver
   With the pad buses on TopMetal1 beside the HBT array and Metal3 collector straps running out to them,
   each pad carried 65.3 fF of wiring (44.7 fF to vss, 6.8 fF to mmain_e), where the schematic's estimate
   was 25 fF. The model bench at slow gave a return loss of 6.95 dB against the 7 dB row (7.76 dB on the
   schematic), with a swing of 752 mVppd. The buses were moved over the inner end of every collector, so
   that the straps no longer run out to them, which gave 56.7 fF a pad. The trim branches were then packed
   beside the fixed leg, with their links to the switches jogging on Metal2, which shortened the Metal1
   strap on the pad and gave 54.0 fF a pad (30.3 fF to vss). The model bench then gave 7.14 dB (met) and
   the same swing, and 7.28 dB at tt and 7.16 dB at hot. The margin is thin. Of what is left, 18.0 fF is
   coupling to the emitter straps under the pad bus, and the rest is spread over the TopMetal1 bus along
   the eight rows, the collector metal and the via stacks. A pad bus on TopMetal2 was tried for more
   margin. Its TopVia2 stacks need TopMetal1 plates at least 2 um tall in every row, and each pad rose to
   55.2 fF (16.6 fF to the emitters), so the bus stays on TopMetal1.

Pad-current sweep with the buses moved
   On the layout with the buses over the collectors and the branches not yet packed, the model bench's
   case run stopped in its pad-current sweep at slow (symbol 2: gmin and source stepping failed, and the
   transient operating point stopped with a timestep too small in the bias block). The same sweep
   converged at every symbol on the packed layout. Both netlists match the same schematic and differ in
   their capacitors and floating-metal ties, which do not enter a DC solution, so the cause was not found.
   The sweep should be watched when the layout changes again.

Current density on the trim path
   Every conducting trim branch fed its pad through one Metal1 strap 0.6 um tall and reached its switch
   through one Via1 cut at each end of its link (design review T4). The path is now sized by the average
   DC current density of the kit's tech LEF (``sg13g2_tech.lef``, DCCURRENTDENSITY AVERAGE): 1 mA/um on
   Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA on a Via1 to Via4 cut and 1.4 mA on a
   TopVia1. The LEF gives no unit for its cut layers, so the cut figures are read as mA per cut. It gives no
   temperature either, and the kit's layout rules on this machine have no current section, so the figures
   are held as they stand at every corner, the 105 C corners included.

   The worst currents come from a DC operating point of tx_driver with the extracted drv_out and its bias
   at fast (rppd at bcs), in a scratch deck built by the model bench's own deck writer: term_code 0, which
   turns every branch on, symbol 0 with both planes' main tails at 16 units and fine code 31 and both dump
   tails at 8 units, and 2 mA of test current out of each pad. With the far end open, padp sits 1.013 V
   below vcc, the largest drop of the cases tried. The same state at tt, slow and hot gave 6.35, 5.40 and
   6.25 mA of trim current. ``layout/density.py`` holds these figures (``BRANCH_MA``, ``LEG_MA``) with their
   source.

   .. list-table::
      :header-rows: 1

      * - Current at fast (mA)
        - Far end open
        - Channel and far end in place
      * - Branch 3
        - 3.873
        - 3.260
      * - Branch 2
        - 1.939
        - 1.632
      * - Branch 1
        - 0.971
        - 0.818
      * - Branch 0
        - 0.488
        - 0.411
      * - Pad strap, all four branches
        - 7.271
        - 6.119
      * - Fixed leg
        - 19.76
        - 16.58
      * - Pad bus, leg and branches
        - 27.03
        - 22.70

Trim path sizes
   Each width is the current over the rule with a tenth in hand, rounded up to 0.1 um. The pad strap moved
   to TopMetal1 (1.7 um, just over the metal's least width of 1.64 um, good for 25.5 mA), and each branch
   foot is stacked up to it with enough TopVia1 for its branch. The strap from the bus to the fixed leg
   carries the whole pad current and is now 2.0 um. Branch 3 lies under its own switch, so its link rises
   straight from the head to the drain bar at the head's full width. The other links jog on Metal2 in
   slots above the heads, branch 1 lowest, then 2 and 0. The links of branches 2 and 0 rise under the
   drain bars of switches 3 and 2, so the switches moved up by 1.6 um to keep those bars above the slots.
   Each drain strip of a switch carries two fingers (0.49 mA), so it is widened to 0.52 um over the whole
   finger, and each source strip takes its current out through a column of five Via1, which leaves at most
   0.125 mA in the 0.16 um strip.

   .. list-table::
      :header-rows: 1

      * - Part
        - Branch 3
        - Branch 2
        - Branch 1
        - Branch 0
      * - Foot stack to the pad strap, width (um)
        - 3.83
        - 2.15
        - 1.7
        - 1.7
      * - Via1 / TopVia1 cuts in it
        - 24 / 4
        - 12 / 2
        - 9 / 1
        - 9 / 1
      * - Metal1 link (um)
        - 7.96
        - 2.2
        - 1.1
        - 0.8
      * - Metal2 jog (um)
        - none
        - 1.1
        - 0.8
        - 0.8
      * - Via1 cuts at each end of the jog
        - none
        - 8
        - 4
        - 4
      * - Metal1 drain bar (um)
        - 2.2
        - 1.1
        - 0.6
        - 0.4
      * - Via1 cuts to the source plate
        - 45
        - 25
        - 15
        - 10

   ``python3 layout/density.py`` measures 302 sections of the built GDS against these currents and the
   rule (the pad bus and its piece to the leg, the leg's stacks, the collector vias, stacks and Metal3
   past the bus, and the whole trim path from the pad strap to the source plates), and
   ``tests/test_density.py`` fails when any of them is over. Metal is measured as the length of a probe
   line that it covers, and vias as the cuts of the drawn size inside a window. All sections are within
   the rule. signoff's DRC checks no current density.

Pad capacitance with the wider trim metal
   The table gives the wiring capacitance on padp in Magic's extraction (``build/extracted/drv_out.spice``)
   after each change, in the order they were made. padn follows within 0.05 fF. The first cut of the trim
   path stacked each branch foot over its full width and gave 59.37 fF. Stacks sized from the currents
   gave the 57.83 fF in the table.

   .. list-table::
      :header-rows: 1

      * - Change
        - padp (fF)
        - Step (fF)
      * - Before, commit 34a7eca
        - 54.00
        -
      * - Trim path sized, pad strap on TopMetal1
        - 57.83
        - +3.83
      * - Pad bus from 4.4 to 3.0 um
        - 54.93
        - -2.90
      * - vcc TopMetal1 plate kept off the pad strap and links
        - 54.74
        - -0.19
      * - Pad bus 2.2 um, stacks under it tall enough for their TopVia1
        - 53.43
        - -1.31
      * - Emitter straps on Metal3, mmain's stack 0.84 um further along its collector
        - 50.78
        - -2.65

   The pad bus may now carry 33 mA against the 27.03 mA of the worst pad. Under a 2.2 um bus a stack holds
   two TopVia1 columns, so the stacks of mdump, lpost, mpost, lmain and mpre rise above their collector
   straps. The emitter straps moved from Metal4 to Metal3, one level further from the TopMetal1 bus. A
   Metal3 collector strap of 6.1 um for mmain, tried first to carry its current past the narrower bus,
   came within 0.21 um of lmain's emitter strap on Metal3 (M3.b), so mmain's stack reaches further along
   its collector instead.

   .. list-table::
      :header-rows: 1

      * - padp couples to (fF)
        - Before
        - After
      * - vss
        - 30.33
        - 31.47
      * - Emitter straps
        - 17.96
        - 12.91
      * - Resistor bodies of the leg and branches
        - 2.71
        - 3.57
      * - vcc
        - 1.70
        - 1.60
      * - Bases, dump taps, shifters and branch nodes
        - 1.30
        - 1.23
      * - Total
        - 54.00
        - 50.78

   The branch nodes carry more metal, and a branch whose switch is off puts its node's capacitance on the
   pad through its resistor. The wiring on the four branch nodes of padp adds up to 39.49 fF against 30.75 fF
   before. A first cut with every source strip widened to 0.4 um and three Via1 a source gave 42.24 fF.
   The model bench below reads the pad's capacitance with the devices and this wiring together.

Model bench on the new extraction
   The table compares ``signoff sim signoff/lane.toml model`` on the extraction of commit 34a7eca with the
   same bench on this layout (out folders ``build/signoff/model_tt`` and ``build/signoff/model_slow``).
   Both use the extracted drv_out and the schematic of every other block. The wiring taken off the pads is
   given back on the branch nodes, which sit behind the branch resistors, so the pad's capacitance at
   8 GHz hardly moves. The case run's pad-current sweep converged at every symbol at both corners.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - slow before
        - slow after
      * - model.return_loss_db (pads)
        - 7.117
        - 7.145
        - 6.782
        - 6.829
      * - model.pad_capacitance_ff
        - 392.47
        - 392.44
        - 407.02
        - 405.21
      * - model.return_loss_balls_db
        - 10.681
        - 10.709
        - 10.135
        - 10.166
      * - model.swing_mvppd
        - 833.6
        - 833.6
        - 764.8
        - 764.8
      * - model.rterm_ohm, both pads
        - 49.71 to 49.83
        - 49.71 to 49.83
        - 51.52 to 51.78
        - 51.52 to 51.78
      * - model.rterm_iref99_ohm, worst side
        - 50.86
        - 50.86
        - 52.71
        - 52.71

   The return loss at the pads still misses the 7 dB row at slow, and the pad's capacitance must still come
   down by about 40 fF a side elsewhere (design review T3).

Emitter straps at the fast corner
   With every segment on and every fine code at 31, the tails at fast run 10 to 25 % above the nominal
   figures of ``ROWS`` (mmain 13.69 mA against 11 mA, lmain 6.85 mA against 5.5 mA). The collector stacks
   and the Metal3 past the bus are checked at these currents and are within the rule. The emitter straps
   are sized for the nominal tails, and a pair's strap carries its whole tail when the data steers it to
   one device, so at fast the straps of mpost, mmain, lmain and mpre carry 1.11, 1.24, 1.25 and 1.11 times
   the rule. They need 0.3, 1.4, 0.7 and 0.2 um more height. mpost and mpre have room below their straps,
   but the straps of mmain and lmain end 0.53 and 0.77 um above the stack of the row below, so their rows
   would have to move. The straps are not resized here, and the density check leaves them out. This is an
   open item.

Calibration reference
---------------------

cal_vref is a Brokaw bandgap of npn13G2 devices (eight emitters against one, 20 uA each) whose output is an
emitter follower, and cal_ladder is a string of 187.5 identical rppd units from vref to ground with a
32-unit fine string that both segment switches move along it. Unless a note names a scratch deck, the
figures come from ``signoff sim signoff/lane.toml calref --corner C``, on the schematic, with the bandgap
driving the ladder.

A second bandgap state
   The first cut drove vref from an sg13_hv PMOS whose gate was the mirror output. A plain operating point
   found vref at 1.84 V with the unit device saturated (its collector at 0.91 V), a second stable state in
   which the mirror no longer compares the two currents. The present design (see "Settling after a code
   change") reaches its working point in a plain operating point at tt, cold and hot (scratch deck), and
   the bench's transient proves that it gets there alone from a vcc ramp.

Output scaled from 1.04 V
   With its tail resistor set for a flat output from -20 to 105 C, the core's bases settle near 1.04 V
   (1.042 to 1.043 V over that range at tt, scratch deck with the first cut). An rhigh divider between
   vref and the bases scales the output to 1.20 V. Both legs are rhigh of one width, so the ratio holds
   over the resistor corners.

Settling after a code change
   A code change moves both ends of the fine string, up to 0.41 V, and the charge of the bus junctions
   comes through the coarse string from vref. With the PMOS output, a 1.35 pF Miller capacitor, 3.7 pF at
   vref and 16 um segment switches, a step from code 0 to 2047 pulled vref down 80 mV, vref rang to
   +15 mV at 40 ns and was still 3.6 mV high at 79 ns (scratch deck, tt). Each of the following left vref
   millivolts off at 32 ns (tt):

   * switch wells fed from vref through 20 kohm and held by 2 pF: vref still 4.8 mV high at 79 ns, since
     the charge comes through the string and not the wells;
   * 5.4 pF of Miller capacitance, 15 pF at vref and a 40 um output device: a 30 mV dip, 7.8 mV low at
     32 ns;
   * a 2 kohm rppd in series with the Miller capacitor: as the first cut.

   The output is now an emitter follower, whose own transconductance absorbs the kick with no loop
   delay, with 0.5 pF as the loop's dominant pole. The unit device is cascoded at vref, because the
   follower's base sits near 2 V and would otherwise give it 1.96 V of VCE at cold. The segment switches
   are 4 um, and the fine unit was doubled to 7.2 kohm so that their wider resistance spread still moves a
   boundary step little. The tap now settles in 17.0 to 20.5 ns.

   With the header's reltol of 1e-3 the tap kept wandering by up to 0.3 mV about its DC value long after
   the step (a scratch deck held code 1024 for 600 ns), below what the simulator resolves rather than a
   property of the circuit. With reltol 1e-5 it sits on its DC value from 20 ns, so the bench sets that
   tolerance for the operating point, the DC sweep and the code steps, and returns to 1e-3 for the supply
   sequences.

Start-up stalled below the core's turn-on
   The first start-up lifted the follower's base through an hv NMOS source follower while an hv NMOS
   sensed vref, so vref trailed vcc by about 1.8 V until vcc was full, and the follower saw 1.86 V of VCE
   and the eight-emitter device 1.81 V (tt, vdd first). A PMOS kick behind an inverter still ended at the
   sense threshold: at fast and cold vref stalled at 0.71 to 0.83 V for most of the vcc ramp with the core
   off, and the follower saw 1.54 V and the eight-emitter device 1.69 V (fast, vcc first). The kick is
   now an hv PMOS that a mirror copy of the core current turns off above about 6 uA, so it lifts the base
   until the core conducts. The largest conducting VCE is then 1.462 V (fast), set by the eight-emitter
   device in normal operation.

Transient stall at slow
   In the vcc-first sequence at slow the trapezoidal rule stopped with "timestep too small" at the
   eight-emitter device as the kick let go (vcc near 1.5 V). The supply sequences run with Gear
   integration.

Fast vcc ramps
   The bench ramps vcc in 2 us. In a scratch deck at fast, a 10 ns vcc ramp pushed vref to 1.412 V and a
   100 ns ramp to 1.329 V before the loop took it back, past the 1.32 V that the ladder's sg13_lv
   switches allow, while a 20 us ramp peaked at its settled value. At hot neither fast ramp lifted vref
   by more than 0.1 mV. The kick drives the follower's base until the core conducts, and the loop then
   needs time to pull the base down again. A kick of 1 um by 8 um (in place of 2 um long) kept every
   peak within 2 mV of 1.199 V at fast, but it slowed the start on the bench's 2 us ramp, and the largest
   conducting VCE while vref came up reached 1.636 V at cold (1.53 V at tt and slow), so that kick was
   not kept. With that kick and a 10 ns ramp in the bench, the largest conducting VCE was 2.37 to 2.62 V
   at tt, fast, cold and hot, as the follower charges vref, and slow stopped with "timestep too small".
   Only vcc ramps of about 2 us or slower are covered by this design.

Switch resistance at the coarse boundaries
   The segment switches run from 0.5 kohm near the top of the ladder to 2.4 kohm at 0.75 V and cold, and
   their resistance adds to the step across a coarse boundary. The fine string's top unit is short by one
   coarse unit and two switches' resistance at mid-ladder (5.5 against 7.2 kohm), which also cancels the
   string's load on its segment, so only the switches' spread about their mid value is left. With 16 um
   switches and a 3.8 kohm fine unit the largest DNL was 0.079 fine step at tt, and with 8 um switches on
   the same string 0.26 (scratch decks). The final 4 um switches on a 7.2 kohm unit give 0.09 (hot) to
   0.32 (cold).

Bench run time
   An operating point for each code took 4 minutes for 128 codes at tt, most of them after gmin stepping.
   The bench now sweeps a code index in one DC sweep, each point starting from the last, with B sources
   that turn the index into code bits. At fine code 31 each of the 64 points gives a whole segment, read
   at the fine string's nodes (which the selected tap switch passes with no DC current) and at the tap for
   code 31. Newton still needs 55 to 70 iterations a point, spent in the 726 thin-oxide devices' model
   evaluation, and ``rshunt`` of 1e12 ohm took about a fifth of them off. A corner takes 64 (fast) to 82 s
   (slow) of ngspice time, two corners at once on a shared machine, above the aim of well under a minute.

vref with and without the ladder
   The ladder's current does not change with the code (the string's total resistance is the same for
   every segment), and vref moves by at most 0.8 uV over the 64 segments (cold). Against a second
   bandgap with no ladder, vref is 1.0 (fast) to 12.6 mV (slow) lower. The follower carries about 0.24 mA
   with the ladder and 0.06 mA without it, so its base current (0.28 against 0.07 uA at tt, 0.78 against
   0.16 uA at slow) and its VBE move the mirror's balance, and a 10 uA step of load moved vref by 0.22 mV
   at tt (about 22 ohm, scratch deck). A longer mirror (80 um by 4 um, and 160 um by 8 um) left the shift at
   4.1 mV (tt) and 13.3 mV (slow), so the mirror's output resistance is not the cause. The first cut's PMOS
   output gave 1.8 mV at tt, and a 100 um or 200 um PMOS 0.9 to 1.4 mV at tt but latched high at cold in
   DC. This shift is static, because the ladder is always connected and draws the same current at every
   code, and every vref figure here is measured with the ladder. No row bounds it, and it is not under
   0.1 mV.

Sign-off run with the drawn output stage and the calibration blocks
-------------------------------------------------------------------

One run of ``.ci/run`` on a clean clone of commit c7928a5 (eight cores, 61 minutes, 343 CPU minutes)
ended in SIGNOFF FAIL. drv_out's own configuration passed (DRC 9 s, LVS 1 s, extraction 1 s, its three
rows met). In the lane configuration every row listed in ``signoff/pending`` failed as listed, and two
benches failed that had met their rows before.

Driver bench at hot on the extraction
   The driver bench finished at tt, slow, fast and cold in 12 to 14 minutes but ran into its 45-minute
   time-out at hot. From the first static state on (preset 1, the DC sweep of the symbol signs), each
   operating point failed gmin and source stepping and the transient fallback stopped with a time step
   too small at the bias's replica diode (``xbias.xqreplica_drop``), so the later sweeps found no
   vectors. The same bench on the schematic output stage met every row at hot in the sign-off run on
   commit 0616cc0. The extraction holds capacitors only, so the DC problem is the same; what changed is
   the order in which the extracted devices enter the matrix. A run of the bench at hot with
   ``.option itl1=400 gminsteps=40 srcsteps=40`` failed earlier, in the termination sweep. A run with
   ``.option rshunt=1e12 itl1=400`` met every driver row at hot (``signoff sim signoff/lane.toml driver
   --corner hot``: compression 0.53 %, termination 38.3 to 51.9 ohm over the trim, swing 812 mVppd) with
   no transient fallback, but it took 44 minutes of wall time beside other jobs, against the bench's
   45-minute time-out, because dynamic gmin stepping still failed about 50 times. The bench now carries
   those options. They have not been run at the other corners or through ``.ci/run``.

Driver bench operating points
   Plain Newton iteration never converges on the whole driver. In a scratch copy of the bench's first
   four operating points, the 400 iterations that itl1 allows failed at every point and every corner,
   and at hot a start from a .nodeset of every node of a solved state failed as well. Every operating
   point is therefore reached by gmin stepping. At tt dynamic gmin stepping completes in about 400 iterations, but at hot it stalls near a
   diagonal gmin of 3.6 mS (36 retries between 3.6264 and 3.6266 mS), and true gmin stepping then
   converges. The first solve at hot took 2788 iterations (17 s of CPU). The stall is the same with the
   schematic output stage in place of the extraction (2366 iterations) and with the extraction's
   junction areas and perimeters removed (2383 iterations), so it does not come from the layout. At
   hot each sign flip of the static DC sweeps (``dc vsign_msb -1 1 2 vsign_lsb -1 1 2``) started gmin
   stepping again, so a static state cost four such solves. Smaller steps continue from the point before: a sweep of one sign in
   steps of 0.5 added 4 points to its first solve for about 130 iterations, and the 1 mA step of the
   termination sweep continues as well.

   No ill-defined node was found in the bias. Two solves at hot along different paths (true gmin
   stepping, and dynamic gmin stepping with at most 25 iterations a step) gave the same voltage at every
   node within 20 uV, with vbq_collector at 1.604 V and the replica collector at 0.872 V. The transient
   fallback that the sign-off run reached starts every node at 0 V. On a scratch copy of the first
   solve with gmin and source stepping turned off, it ended in "not a number" at
   ``xbias.xqreplica_drop`` (time step too small) at fast, where the bench has always solved, as well
   as at hot. The fallback therefore fails on this deck at either corner, and ``rshunt`` and ``itl1``
   keep the bench from reaching it.

   The bench now sets ``noopiter``, which saves the 400 iterations that fail at every point, and a
   static state sweeps one source, vlevel, from 0 to 3 in steps of 0.25. Its whole values give levels 0,
   1, 3 and 2, and each step moves one sign by half. The stress figures and the levels are read at those
   four points alone, so at hot a static state costs one gmin-stepped solve where it cost four, and the
   whole bench 67. On a scratch copy at tt, each of the 78 printed figures agreed with the bench before
   the change within 1.6 mV on the open emitter nodes of the taps that are off, within 0.5 uA on the
   vcc current of the power states, and the compression came out at 0.762 % against 0.761 %. The run
   took 12.8 minutes of wall time against 17.5 (745 against 988 CPU seconds, beside other jobs). At tt
   the sweep of vlevel still starts gmin stepping again about twice, even in steps of 1/16 (117 solves
   in the bench against 124 before), and the cause has not been found. A solve there costs about 440
   iterations, so the saving at tt comes from ``noopiter``.

   Limiting each gmin step to 25 iterations (``itl2=25``) let dynamic gmin stepping complete at hot in
   342 iterations and at tt in 188, but at slow both gmin stepping methods and source stepping failed,
   so it was not kept. Fixed gmin stepping (``gminsteps=8``) failed at hot and fell through to the
   transient fallback.

   The table gives the runs of ``signoff sim signoff/lane.toml driver --corner C`` on the drawn output
   stage (drv_out from its extraction, the other blocks schematic), out folder
   ``build/signoff/drvhot_driver_C``, one ngspice thread each and two runs at a time beside other jobs.
   Every driver row was met, and term_monotonic was 1 at every corner. The full swing came out at 812
   (hot), 835 (tt), 752 (slow), 846 (cold) and 926 mVppd (fast).

   Hot, at 24.7 minutes, stays above the 15 minutes aimed at. Its 67 gmin-stepped solves (the first
   solve, the all-off preset, 16 termination codes, 24 static states, 8 self-heating levels, 8 power
   states and the starts of 9 transients) cost about 2400 iterations each, where slow needs as many
   solves at about half the CPU time in all. Cold and fast
   start gmin stepping 212 and 227 times, because the sweep of vlevel restarts as it does at tt. The
   bench has not been run through ``.ci/run``.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Wall
        - CPU
        - Compression
        - Trim
        - Best code
        - Largest VCE
        - Largest VBC
        - hv tail
        - Pre-driver tail
        - sg13_lv
        - rlm
      * - hot
        - 24.7 min
        - 1437 s
        - 0.529 %
        - 38.34 to 51.93 ohm
        - 13, 49.58 ohm
        - 1.218 V
        - 0.222 V
        - 2.293 V
        - 1.964 V
        - 1.26 V
        - 0.9986
      * - tt
        - 13.1 min
        - 778 s
        - 0.762 %
        - 41.90 to 56.77 ohm
        - 9, 49.71 ohm
        - 1.349 V
        - 0.208 V
        - 2.163 V
        - 1.783 V
        - 1.20 V
        - 0.9986
      * - slow
        - 12.4 min
        - 741 s
        - 0.338 %
        - 47.22 to 62.75 ohm
        - 3, 49.69 ohm
        - 1.299 V
        - 0.174 V
        - 2.116 V
        - 1.507 V
        - 1.14 V
        - 0.9947
      * - cold
        - 15.3 min
        - 915 s
        - 0.826 %
        - 45.90 to 61.83 ohm
        - 5, 50.22 ohm
        - 1.410 V
        - 0.220 V
        - 1.966 V
        - 1.448 V
        - 1.14 V
        - 0.9983
      * - fast
        - 12.9 min
        - 768 s
        - 1.057 %
        - 37.32 to 51.26 ohm
        - 14, 50.00 ohm
        - 1.442 V
        - 0.316 V
        - 2.209 V
        - 1.710 V
        - 1.26 V
        - 0.9995

Power-up states with the calibration blocks
   The power-up bench met both rows at slow (0 devices, 1.199 V on a ladder switch, 665 CPU s) and at
   hot (0 devices, 1.260 V, 998 CPU s), but at tt, fast and cold the operating point with vcc at 0 and
   vdd up failed gmin and source stepping, and every node came back not a number. The bench gives every
   state the same operating-point guesses (vcas at 1.9 V, the bias's PMOS gate at 1.6 V and so on),
   which are far from a solution with vcc at 0. The same state on a copy of the deck without the guesses
   converged at tt at the first dynamic gmin stepping. Each guess is now scaled by the supplies and
   reference that it needs (``GUESS_SOURCES`` in the bench), so the vcc-off state starts from zero on
   the vcc nodes.
   ``signoff sim signoff/lane.toml powerup --corner tt`` then solved all four states and every sequence,
   with no device past its limits and 1.20 V as the largest sg13_lv voltage (622 CPU s).
   At fast the whole bench then met both rows as well (0 devices, 1.26 V, 1517 CPU s). At cold the vcc-off state still fails gmin and source
   stepping with the scaled guesses, and also on a copy of the deck without any guesses, so the guesses
   are not its whole cause. The state has vdd at 1.13 V, vcc at 0 and every calibration block on the
   dead supply, and the cause has not been found.

Power-up order
   Scratch copies of the cold deck narrowed the vcc-off failure down without finding one culprit. The
   lane without tx_cal converged at the first dynamic gmin stepping, and tx_cal alone with ideal vbh and
   vcas converged too. With the lane, dropping the sinks, or the comparator and sense, or only the
   bandgap, or only the ladder still failed, and dropping the bandgap and the ladder together converged
   after true gmin stepping. Source stepping fails at its first step on a singular matrix at the vcc
   source, so it never helps here. KLU alone did not help. KLU with a 100 Gohm node shunt converged in
   41 s.

   A sweep of vcc from 2.375 V down to 0 with vdd and iref up then solved at all 33 points (140 s), so
   the vcc-off state was taken as the end of that sweep. The sweep found a real fault on its way down.
   As vcc passed 1.63 V the pre-driver tails held the pairs' emitters at ground while the collectors sat
   near vcc, and 12 pre-driver HBTs conducted about 10 uA at 1.615 V of VCE (design review P1). Any order
   that brings iref up before vcc crosses the same points. The datasheet now requires iref to follow vcc
   up and go before it down, and the bench sweeps the three orders that allow (vcc, vdd, iref; vdd, vcc,
   iref; vcc, iref, vdd), with the static states at full supply, iref at 0 and vdd at 0 (narrowed to
   two orders after the sign-off run below). The vcc-off state is no longer a legal state and is not solved.

   With the 1 Tohm shunt the vdd ramp of vdd_first failed at cold at ramp point 17 (vdd 0.61 V, vcc and
   iref at 0), where a fresh operating point failed as the vcc-off state had. The bench's shunt is now
   100 Gohm (10 pS a node), which moves a node held only by leakage by far less than the stress limits'
   margins. With it ``signoff sim signoff/lane.toml powerup --corner cold`` solved every state and
   sequence without a restart and met both rows (0 devices past their limits, 1.202 V as the largest
   sg13_lv voltage on a ladder switch, 1001 CPU s).

   In the sign-off run of ``.ci/run`` on commit 2a5ecde the third order (vcc, iref, vdd) lost its
   solution at slow at ramp point 84 (vdd at 0.75 V with vcc and iref up), and the fresh operating point
   at point 85 failed, so the bench failed at slow while tt, fast, cold and hot met both rows. That order is
   now excluded as well: the datasheet requires iref after both supplies, and the bench sweeps the two
   supply orders with iref last. The excluded orders are listed in ``signoff/pending``
   (``powerup-iref-order``).

Sign-off runs after the comparison timing and the power-up order
-----------------------------------------------------------------

The run of ``.ci/run`` on a clean clone of commit 2a5ecde (eight cores, 58 minutes, 383 CPU minutes) held
the 24-cycle comparisons and the 22-cycle ladder wait, the calkick bench, the cal bench's single sweep and
ladder table, the driver bench's level sweep and the power-up bench with three supply orders. drv_out's
configuration passed. In the lane configuration 69 of 82 specification items passed, and every failure
but one was listed in ``signoff/pending``. The power-up bench failed at slow in the order vcc, iref, vdd
(see "Power-up order" above).

The lane's figures repeat those of the run on c7928a5 to within 0.01 mV, because the longer comparisons
leave every trained code as it was. The driver bench met every row in 9 to 19 minutes a corner (hot the
longest), the power-up bench took 792 to 1945 CPU s a corner (fast the longest, 32 minutes of wall time), the model bench 193 to
303 CPU s, a cal bench sample 213 to 358 CPU s, and the calkick bench met its three rows at every corner
(at most 0.087, 0.055 and 0.012 mV).

The run of ``.ci/run`` on a clean clone of commit 98c6af3, with the power-up bench on the two supply
orders with iref last, ended in SIGNOFF OPEN with exit 0 (58 minutes, 389 CPU minutes). 71 of 82
specification items passed, and the eleven that failed are the rows listed in ``signoff/pending``. The
power-up bench met both rows at every corner (0 devices past their limits, 1.199 to 1.260 V as the largest
sg13_lv voltage, 728 to 1964 CPU s). Every other figure repeated the run on 2a5ecde except the CPU times
(model bench 181 to 309 s, a cal bench sample 202 to 339 s, lane transient 275 to 391 s).


Sign-off run after the training repairs
---------------------------------------

The run of ``.ci/run`` on a clean clone of commit 88da5e6 (eight cores, 107 minutes) ended in SIGNOFF FAIL on
two items. Every other failure was one listed in ``signoff/pending``. The run on a clean clone of commit 78802dc
(99 minutes) ended in SIGNOFF OPEN with exit 0, with the fault caught and every lane row met. The trained codes, and with them every
figure of the model and lane benches, repeat the run on 93eb7e7 to the last printed digit, because reading
each pad at its small-current symbol leaves every search on the same codes. Row ``term_read_margin`` read
166.5, 114.7, 119.6, 104.8 and 108.6 mV at tt, slow, fast, cold and hot.

Lane transient CPU under load
   Row ``lane_cpu`` read 533, 492, 663, 648 and 502 s at tt, slow, fast, cold and hot in the run on 88da5e6,
   and 478, 486, 575, 553 and 465 s in the run on 78802dc, on the same circuits and codes (375, 400, 481, 501
   and 321 s on 93eb7e7, on another host). The model bench's CPU moved by as much between the runs on
   unchanged decks, so the load beside the run, not the lane, moved the figure. The row is met in the run on
   78802dc with 25 s to spare at fast. A lane transient that keeps its 600 s under any load needs fewer time
   points or iterations, which has not been tried.

Logic bench in signoff's copy of the project
   The planted fault ``trim_wraps`` was not counted as caught. Signoff runs a fault in a copy with the copy's
   root on PYTHONPATH, so the script's own folder, benches/, stood ahead of the root, and every case that
   imported the model package got benches/model.py instead. The earlier bench caught the fault only because
   every case failed, and the new one exits on the missing time-out figure, which is no value rather than a
   failed row. Every bench that imports the model package now puts the root first and benches/ last. With
   the copy's PYTHONPATH the logic bench fails only ``r4_past_zero`` with the fault applied and passes every
   case without it.


A coarser ceiling for the lane transient
----------------------------------------

The run of ``.ci/run`` on commit 30de8b0 ended in SIGNOFF FAIL on row ``lane_cpu`` alone: the lane
transient took 501.8 to 675.7 CPU s, 675.7 s at cold, against 600 s. Its log at cold shows where the time
goes. The transient took 3586 time points, each at the 3.5 ps ceiling, and 19811 iterations. The matrix load
(device evaluation) took 471 of the 563 s, and the 18339 equations factor and solve in 62 s. A profile of
the first 1.5 ns put 36 % of the samples in the PSP model and 37 % in ngspice itself, which holds the HBT
model. The lane holds about 1260 sg13_lv and 450 sg13_hv devices, 726 of them in the calibration ladder,
and 614 npn13G2. The same deck's first 1.5 ns took 76 s in one run and, with more jobs beside it,
194 s in another, so the figure follows the load as much as the circuit.

Loosening the Newton tolerances did not help. Over the first 1.5 ns at cold, 2290 iterations at the
present settings fell to 2251 with vntol 10 uV and abstol 0.1 nA, and to 2237 with reltol 2e-3. Gear
integration took 2359, and rshunt of 1 Gohm in place of 1 Tohm took 2286. About 5.5 iterations a time
point is a property of the circuit at these steps, so only fewer time points cut the figure.

The table compares ceilings on the lane deck at cold from that run, with the same codes, against a 1 ps
run of the same deck. Eyes are the three far-end eyes of the compared symbols. Other runs shared the
machine, so iterations are the measure of cost.

.. list-table::
   :header-rows: 1

   * - Ceiling
     - Worst eye
     - Eyes 1, 2, 3
     - Driver VCE
     - VBC
     - Time points
     - Iterations
   * - 1 ps (reference)
     - 87.98 mV
     - 88.56, 87.98, 90.17 mV
     - 1.362 V
     - 0.3907 V
     - 12508
     - 47755
   * - 3.5 ps (before)
     - 87.29 mV
     - 87.77, 87.29, 89.12 mV
     - 1.347 V
     - 0.3922 V
     - 3586
     - 19811
   * - 4 ps
     - 86.73 mV
     - 87.52, 86.73, 89.40 mV
     - 1.350 V
     - 0.3910 V
     - 3142
     - 17735
   * - 4.5 ps
     - 86.66 mV
     - 87.33, 86.66, 88.58 mV
     - 1.326 V
     - 0.3920 V
     - 2800
     - 16257
   * - 5 ps
     - 86.00 mV
     - 87.56, 86.00, 88.71 mV
     - 1.345 V
     - 0.3897 V
     - 2538
     - 15070
   * - 6 ps, trtol 2
     - 87.16 mV
     - 87.49, 87.16, 87.99 mV
     - 1.357 V
     - 0.3937 V
     - 2703 (767 rejected)
     - 18463
   * - 8 ps, trtol 1
     -
     -
     -
     -
     - 3694 (1400 rejected)
     - 24984

The lane now runs at a 4.5 ps ceiling. Its worst eye is 1.32 mV under the 1 ps run, inside the 2 mV that
the comparison allows, and it takes 18 % fewer iterations than at 3.5 ps. At 5 ps the worst eye came out
1.98 mV under the reference, at the edge of the 2 mV, for 24 %. The largest conducting driver VCE at
4.5 ps reads 36 mV under the 1 ps run, against 15 mV at 3.5 ps, which the 1.6 V limit of row
``lane_driver_vce`` leaves far apart from 1.362 V. The largest VBC reads 1.3 mV above the reference, so row
``lane_vbc`` stays on the safe side. Letting the truncation error set the step (a 6 ps ceiling with trtol 2,
or 8 ps with trtol 1) rejected many steps and saved less. At the load of the failed run, 18 % fewer
iterations would have put the slowest corner near 554 s.

The same comparison at fast, on the lane deck of the run of ``.ci/run`` on commit 2657e33 (codes and line
delay of that run), held the choice. The 1 ps run gave a worst eye of 97.50 mV (98.35, 97.49, 100.29 mV),
a driver VCE of 1.198 V and a VBC of 0.3664 V in 51054 iterations. The run's own 4.5 ps transient gave
95.80 mV, 1.69 mV under it, in 16905 iterations, with a VBC of 0.3678 V. At 5 ps the worst eye came out
95.14 mV, 2.36 mV under the reference and outside the 2 mV, and the run took 16368 iterations, only 3 %
fewer than at 4.5 ps, because each time point took more of them.

Serialiser tree
---------------

One 8:1 branch (``circuits/ser_branch.spice``) is four, two and one ``ser_mux2`` on 250 MHz, 500 MHz and
1 GHz, followed by one ``ser_retime`` flip-flop on ck2. A ``ser_mux2`` samples both inputs on the rise of
its clock through clocked-inverter flip-flops, holds b for one more half period, and sends a while the clock
is low and b while it is high, so input m of a branch leaves m-th when the first stage pairs inputs m and
m + 4. The ``ser_retime`` master is a transmission gate open while ck2 is high, and its slave a clocked
inverter, so the line leaves one clock-to-output delay after each ck2 fall whatever the divider chain's
delay. One chain of three ``ser_div2`` (``circuits/ser_chain.spice``) makes every tree clock from ck2 for
all 16 branches, and ck250b is clk_ser. The tree bench (``benches/tree.py``) runs one branch on that chain,
with the clock gates of the other 15 branches as kit devices of the same size on each clock net (ck2
included, with 80 fF of spine wiring), into a real ``cml_in`` and the plane's two ck2 receivers on the real
bias. It compares 64 bits of the line with the PRBS7 MSB plane in the order of
design review R5, and times the line's edges against the ck2 rise that launched them and against the rise
and the fall of the received ck2, where the retimer's first latches close.

The table gives one ``signoff sim signoff/lane.toml tree --corner CORNER`` run a corner on the committed
circuits and bench, schematic, with two runs sharing the machine. Setup and hold are the least of both
captures, the spread is the range of the line's edge delays, and the CPU is that of ngspice for the start
check and the tree run. The last-stage column gives the least time from an edge of the last ``ser_mux2`` to
the ck2 fall after it, and from a ck2 fall to the edge after it, at the ck2 node. Sixteen branches and the
chain draw about 6.9 mW at tt. The ck2 clock inputs of the other 15 flip-flops are charged by the bench's
ck2 source and are counted in neither power column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit errors / bits
     - Delay from ck2 (ps)
     - Edge spread (ps)
     - Last stage to ck2 fall, before / after (ps)
     - Setup / hold (ps)
     - Branch / chain power (mW)
     - CPU (s)
   * - tt
     - 0 / 64
     - 371.5
     - 9.8
     - 333.6 / 147.8
     - 133.2 / 107.8
     - 0.197 / 3.77
     - 167
   * - slow
     - 0 / 64
     - 411.0
     - 16.7
     - 167.9 / 303.1
     - 86.0 / 148.5
     - 0.177 / 3.28
     - 150
   * - fast
     - 0 / 64
     - 342.3
     - 11.1
     - 439.9 / 45.3
     - 162.5 / 77.7
     - 0.224 / 4.32
     - 158
   * - cold
     - 0 / 64
     - 408.7
     - 11.6
     - 168.9 / 292.5
     - 92.0 / 147.4
     - 0.175 / 3.29
     - 167
   * - hot
     - 0 / 64
     - 344.1
     - 13.2
     - 423.2 / 56.3
     - 159.5 / 79.0
     - 0.234 / 4.34
     - 179

Divider buffers slower than expected
   A fan-out-of-four inverter of sg13_lv takes 76 to 82 ps at tt in ngspice, about twice what the first
   sizing assumed. The first chain drove ck1 from the loop through two stages with cross-coupled aligners
   and put ck1 325 ps after ck2, with 84 ps between the rise of ck1 and the fall of ck1b. Each divider now
   has a second master and slave that copy the loop's slave inverted, so both phases leave the same ck edge
   through three equal stages of fan-out four.

Unequal clock phases
   ck1 carried the next divider's clock gates and ck1b nothing, and the loop's slave drove one master more
   than the copy's slave, so ck1b ran 26 ps ahead of ck1 and the line's edges spread over 47 ps at tt. A
   dummy clock input on each divider's complementary phase, a copy feedback sized to the loop's load, a
   1.4 um NMOS in the select and a doubled slave brought the spread to 24.6 ps and the delay from 471 to
   434 ps.

Operating point of the tree deck
   With the chain, the branch and the bias in one deck, the operating point took 3.6 CPU minutes at tt and
   failed, because a clocked inverter that is off leaves its output driven by nothing. Every node now has
   10 Gohm to ground, the bias nodes start from a solve of the bias block alone, and the dividers start in
   one set state.

First latches left out of the tree bench
   With clk2_buf and two ``cml_latch`` on the received line in the deck, the transient stopped in its first
   nanosecond at tt (time step too small at vbh or in clk2_buf's pair) with every start tried: initial
   conditions, the bias solve as node guesses, gear integration and a separate ck2 source. The receivers
   alone run. The bench therefore reads the line at the received ck2's crossings, so its setup and hold leave
   out the clk2_buf delay and the latch aperture, which the 25 ps of rows ``tree_setup`` and ``tree_hold``
   must cover.

Divider phase at the start of the run
   With only the slaves set at the start, the operating point left the other loop nodes where it found
   them, and the hot corner started its chain in another phase, so an input edge fell 292 ps from a ck250
   sampling edge and the bench stopped. Every loop node of the three dividers is now set, each open latch
   at the value it is driven to.

Divider start at mid-rail
   From every node at half of vdd, the divider at cold toggled from 1.5 ns but its copy reached the
   complement only after 2.6 ns, so the check's 1.5 ns window counted it as a failure. The check now reads
   from 3 ns on.

Hand-off across corners
   The first branch sent its line straight from the last ``ser_mux2`` on ck1, so the delay from ck2 carried
   the divider's clock inverter and slave, three buffer stages, the select and the output inverter. It was
   322.6 ps at fast, 339.7 ps at hot, 434.0 ps at tt, 591.3 ps at cold and 601.6 ps at slow, a move of
   279 ps against the 200 ps that the architecture allows. At slow and cold the edges fell between the rise
   and the fall of ck2 and the branch sent each bit one ck2 period later, so row ``tree_delay`` (275 to
   475 ps) failed there. The line is now retimed by ``ser_retime`` on the ck2 fall, so its delay is the
   fixed half period plus three stages (the flip-flop's ckb inverter, slave and output). The delay runs from
   342.3 ps at fast to 411.0 ps at slow, a move of 69 ps, and every corner sends line bit n in slot 21 + n.
   The last ``ser_mux2`` still moves with the chain, but it changes between ck2 falls at every corner
   (table above). The least margin is at fast, where it changes 45.3 ps after the ck2 fall that samples it.
   The scratch deck of the next note shows at fast that a data change up to 50 ps after the ck2 fall still
   delays the line's edge, by 11 ps at 50 ps and by 45 ps at 5 ps, and that bits are lost for changes from
   45 ps before the fall to 10 ps before it.

Retiming flip-flop sampling early
   The first ``ser_retime`` had a clocked-inverter master behind an input inverter. In the tree bench at
   slow it gave 16 bit errors, with 8.4 ps of setup and 2.8 ps of hold at the retimer. In a scratch deck of
   the cell alone (ck2 through 50 ohm and 250 fF, 45 fF on the output, data moved in 25 ps steps) it gave
   wrong bits for data changes from 75 to 175 ps after the ck2 rise at slow, so it sampled about 125 ps
   before the ck2 fall, and the last ``ser_mux2`` changed 50 to 70 ps after the rise in that run. Doubling the
   master's widths did not move that window. A transmission gate as master keeps the polarity of d without
   the input inverter, and the same deck then gives wrong bits only for changes from about 175 to 250 ps
   after the rise at slow and 200 to 250 ps at fast.


Sign-off run with the tree, the energy and the faults
-----------------------------------------------------

The run of ``.ci/run`` on a clean clone of commit 2657e33 (eight cores, 83 minutes, 75 of them for the
lane's rows) ended with exit 0. drv_out ended in SIGNOFF PASS. The lane ended in SIGNOFF OPEN with 81 of
its 89 items passed, and the eight failures are the rows listed in ``signoff/pending``:
``short_model_eye``, the six flow rows and ``pad_capacitance``. The faults ``trim_wraps``,
``tail_width_swapped`` and ``mux4_tail_narrow`` were each caught (425 s after the rows), and 164 tests
passed. The power-up rows now stand first among the project's rows, so the power-up bench started 22 minutes
into the run in place of 41, and its slowest corner (fast, 2559 CPU s) no longer ran alone at the end.

Row ``lane_cpu`` read 407.2, 348.9, 537.8, 523.9 and 371.4 s at tt, slow, fast, cold and hot at the 4.5 ps
ceiling, against 478 to 676 s at 3.5 ps in the two runs before. The lane changed its data lines at the tree's
own delay at each corner (371.8, 411.7, 342.5, 409.2 and 344.1 ps) with no bit error. Its worst eyes were
86.30, 73.66, 95.80, 86.54 and 81.94 mV, and the model agreed within 6.38 to 8.25 %. The tree bench passed
64 bits at every corner with the line 342.3 to 411.0 ps after ck2. The energy at tt summed to 374.5 mW, or
11.70 pJ/bit. The reflection bench was not run, because no row uses it.

Planted circuit faults
----------------------

Two faults in the circuits stand beside ``trim_wraps`` in ``signoff/lane.toml``. Signoff applies each
patch to a copy of the project, runs the row that the entry names at every corner of that row, and counts
the fault as caught when the row fails in the copy and passes without the patch.

``tail_width_swapped`` (``tests/faults/tail_width_swapped.patch``)
   The source of tail_seg is drawn at w=35.6u a unit in place of w=53.6u, with its 16 fingers a unit kept.
   At slow every tail segment then sinks 0.71 of its current (LSB main at fine code 0 falls from 3.518 to
   2.507 mA in the bench's DAC sweep), while the fine DACs keep their 0.62 mA span. Training still ends
   done with no trim or time-out flag. It moves LSB main fine from 16 to 11 to restore the level ratio, so
   ``rlm`` is met at 0.994. The swing falls to 543.1 mVppd, which row ``swing`` catches at slow, its only
   corner.

``mux4_tail_narrow`` (``tests/faults/mux4_tail_narrow.patch``)
   The mux4 tail is drawn at w=48u in place of w=480u with its 96 fingers kept. The output swing falls
   below 50 mV, which row ``mux4_swing`` catches at every corner, and row ``mux4_settle`` is missed too.

The figures below come from ``signoff sim signoff/lane.toml BENCH --corner CORNER -j 1`` in this worktree
and in a copy with the patch applied. The model bench simulates the schematics with the extracted
drv_out, and the mux4 bench the schematics alone. CPU is the bench's own ``cpu_s`` for the model bench
and the user time of ``signoff sim`` for the mux4 bench.

.. list-table::
   :header-rows: 1

   * - Fault, row
     - Corner
     - Without the patch
     - With the patch
     - CPU with the patch (s)
   * - ``tail_width_swapped``, ``swing`` (at least 650 mVppd)
     - slow
     - 752.9 mVppd
     - 543.1 mVppd
     - 569
   * - ``mux4_tail_narrow``, ``mux4_swing`` (at least 250 mV)
     - tt
     - 309.7 mV
     - 46.1 mV
     - 81
   * - ``mux4_tail_narrow``, ``mux4_swing`` (at least 250 mV)
     - fast
     - 288.5 mV
     - 43.9 mV
     - 105

With the mux4 patch the swing also read 49.4, 50.2 and 42.9 mV at slow, cold and hot (87 to 88 s of CPU
each). The tail slip moves other model figures at slow as well, though signoff judges only ``swing`` for
this fault.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, slow)
     - Without the patch
     - With the patch
   * - ``swing_term_low_mvppd``, ``swing_term_high_mvppd``
     - 747.0, 758.9
     - 538.8, 547.5
   * - ``deemphasis_step_pct``
     - 0.784
     - 1.467
   * - ``eye_height_1e12_mv``
     - 13.76
     - 7.30
   * - ``rlm_untrimmed``
     - 0.999
     - 0.935
   * - ``term_code`` (trained)
     - 1
     - 2
   * - ``return_loss_db``
     - 7.25
     - 7.39

A first driver fault, ``post_segment_half``, was tried and dropped. It took ``units=2`` off the MSB post
tail segment ``Xseg_mpost2``, and row ``deemphasis_step`` caught it (1.296 % at tt and 1.311 % at hot,
against 0.783 and 0.807 % without it). That row is judged at all five corners, so the fault cost five
model runs, about 35 CPU minutes a sign-off run (388 and 473 s at tt and hot). ``tail_width_swapped``
needs one model run at slow, about 10 CPU minutes, and ``mux4_tail_narrow`` adds about 8.

Reflection bench and the short-channel mode
-------------------------------------------

The reflection bench (``benches/tdr.py``, bench ``tdr``) holds the extracted drv_out in the whole driver with
its bias, pad_esd and the calibration blocks' loads on the pads, the short channel and its far end (100 ohm
differential, 200 fF a side). A zero-volt source at each end of the channel senses the current into it, so
the bench splits the differential voltage v and current i at each port into the wave leaving the port,
(v + 100 i) / 2, and the wave returning to it, (v - 100 i) / 2. The returning wave, less its value before
the step, is printed as a share of the leaving wave's settled step against the time after the leaving
wave's 50 % crossing. In one transient the MSB plane steps from symbol 0 to 2 (read at the pads), the LSB
plane steps from 2 to 3, and a 400 mV differential step with a 25 ps 20-80 % edge inside the far end's
100 ohm steps the far end (read at the far end), 48 UI apart. The traces go to ``reflections.csv`` in the
run folder, and ``make CORNER=slow tdr plots-tdr`` draws ``doc/plots/tdr.png``.

The bench runs the driver in the short preset at the trim code whose worse side lies nearest 50 ohm. The bench finds it
by bisection on the mean of both pads, each probe one operating point and a 1 kHz AC run with 1 mA sunk
from each pad, as the model bench reads the termination. The logic's own code comes from the model bench,
which runs the same deck at the codes its short-mode training found (term_code 1 at slow, where the
bench's own search gives 2).

.. list-table::
   :header-rows: 1

   * - Figure (``signoff sim signoff/lane.toml tdr``, extracted drv_out)
     - tt
     - slow
     - fast
     - cold
     - hot
   * - term_code
     - 9
     - 2
     - 14
     - 4
     - 13
   * - Termination p / n (ohm)
     - 50.13 / 50.01
     - 50.46 / 50.21
     - 49.96 / 49.94
     - 50.28 / 50.05
     - 49.67 / 49.63
   * - Flight from the pads to the far end (ps)
     - 385.3
     - 385.1
     - 385.9
     - 384.8
     - 385.7
   * - Driver step, largest reflection at the pads (%)
     - -59.09
     - -54.41
     - -61.93
     - -60.29
     - -56.12
   * - Its time after the launch (ps)
     - 65.8
     - 65.2
     - 66.2
     - 65.2
     - 65.1
   * - Far step, largest reflection at the far end (%), at 16.8 ps
     - -21.94
     - -21.95
     - -21.94
     - -21.95
     - -21.95
   * - Far step, near end's echo (%), at 704.3 ps
     - -18.02
     - -18.04
     - -18.01
     - -18.02
     - -18.03
   * - Far-end swing of the short preset (mVppd)
     - 311.8
     - 284.4
     - 343.7
     - 314.9
     - 303.9
   * - CPU of the bench (s)
     - 99.6
     - 104.9
     - 98.1
     - 95.3
     - 103.9

The largest reflection of the driver step is the package's far side: its 120 fF ball and the 389 fF board
via behind the 0.35 nH bond wire and 25 ps of 38 ohm line. The channel model sets that via at both ends of
the short channel from its 4 dB loss target, so the same capacitance is the far step's first dip at 17 ps.
The near end's echo is read from twice the flight less 2 UI on, and takes in the package, the pads and the
driver. Its peak is the near package's ball and via, about 65 ps ahead of the pads, so it hardly moves over
the corners, and the pads' part follows at -14 to -12 % (740 to 780 ps at slow and fast).

Termination sweep of the reflection bench
   The first cut read the termination from one DC sweep of term_code (in quarter codes, with the trim bits
   moving linearly between whole codes) at two test currents. Most points still fell back to gmin
   stepping, and the sweep took 147 s of CPU at tt, over the bench's 3-minute budget with the transient
   added. The bisection takes four or five probes of about 10 s each.

Short mode in the model bench
   The model bench trains the logic in short mode on the iref 100 uA case, so the logic chooses the short
   preset and its dump units and trims the LSB main code as it would in the lane. The bench then runs the
   reflection deck at those codes without the far step (two plane steps, 7 ns). Each plane's step at the
   far end, less the same step one UI later, is that plane's response to a one-UI symbol, so the short mode's
   pulse responses come from the same transistor run that carries the channel's reflections. The whole
   symbol response of a plane stands in its main column of ``short/pulses.csv``. The eye by superposition
   and the peak-distortion eye at SER 1e-12 (1 mV rms noise, 0.5 ps rms RJ, 0.05 UI DJ) are computed as in
   long mode. The lane bench asks the model bench for its long-mode codes only, so it does not pay for this
   run. The model bench's time-out is now 25 minutes: its run at slow was stopped at 15 minutes, just after
   the short-mode training, while eight other jobs shared the machine.

Conducting VCE in the short preset at cold
   A scratch copy of the driver bench's deck with the short preset in place of its half-swing preset (MSB
   main 7, post 1, dump 8, LSB main 6 and fine 16, post 1, dump 8) ran at cold through ``signoff sim``
   (extracted drv_out). Over the static states of the full-swing, short, one-dump-unit and long presets at
   term_code 0, the calibrated code and 15, the largest conducting VCE was 1.297, 1.321 and 1.346 V at iref
   95, 100 and 105 uA. The short preset's walk through every transition gave 1.422 V, and the largest
   conducting VCE over the whole bench was 1.429 V, as for the driver bench with its own presets at cold
   in "Runs with both changes", against the 1.6 V limit. The largest conducting VBC was 0.235 V. The first
   run of the copy aborted in ngspice (``free(): invalid next size``) after the self-heated transient of
   the short preset's walk, 20 CPU minutes in, and the same deck run again finished in 22 minutes of wall
   time beside other jobs. Because the units on in a plane are always 16, the high pad
   sits at vcc - 25 ohm x I_full + 12.5 ohm x I_on and never above its full-swing level.

Short-channel eye at slow
   The model bench at slow (``signoff sim signoff/lane.toml model --corner slow``, extracted drv_out) trained
   the short mode to term_code 1 with the RTL's short preset and LSB main fine code 16, and gave a
   peak-distortion eye of -6.76 mV at SER 1e-12 against the specification's 10 mV (row ``short_model_eye``),
   with 35.7 mV by superposition over the 127 PRBS7 symbols and no bit error. The far-end swing is
   282.1 mVppd. At tt the same bench gave -8.81 mV (36.4 mV by superposition, 311.8 mVppd, term_code 9).
   The short-mode deck took 54 s of CPU at slow and 52 s at tt, and the short training about 6 s, out of
   the bench's 576 s at slow and 405 s at tt.

   Each plane's symbol response carries an echo 10 to 12 UI after its cursor, the round trip between the
   far via and far end and the near end's package and pads, whose cursors add up to about a fifth of the
   main cursor. The peak-distortion eye counts every echo cursor at its worst, and 1 mV rms of noise at
   Q 7.03 takes another 14 mV, so half of the current leaves no opening. The attempts below ran the
   reflection deck's plane steps at slow (term_code 1) from scratch scripts around ``benches/tdr.py``. A
   split is given as units of the MSB plane, and the LSB plane has the same split with its main fine code
   at 16 wherever the split allows.

   .. list-table::
      :header-rows: 1

      * - Main / post / dump units
        - Far-end swing (mVppd)
        - Eye at SER 1e-12 (mV)
        - Eye by superposition (mV)
      * - 7 / 1 / 8, the RTL's short preset (model bench)
        - 282.1
        - -6.76
        - 35.7
      * - 6.5 / 1.5 / 8
        - 235.3
        - -1.47
        - 44.9
      * - 9.75 / 2.25 / 4
        - 350.2
        - 6.91
        - 70.6
      * - 11.5 / 2.5 / 2
        - 418.4
        - 9.46
        - 80.5
      * - 11 / 3 / 2
        - 372.3
        - 9.89
        - 84.5
      * - 10.5 / 3.5 / 2
        - 326.2
        - 7.59
        - 71.5
      * - 12 / 3 / 1
        - 417.7
        - 10.23
        - 89.9
      * - 13 / 3 / 0, full swing
        - 462.9
        - 12.75
        - 94.3

   A scan at 8 units on, over post weights of 0 to 5 units in quarter units and pre weights of 0 to 1 unit,
   superposed from a unit response taken out of the short preset's plane steps, found no split above
   -0.9 mV, and 6.5 / 1.5 was its best. The row is met only from 15 units on (10.23 mV, 0.23 mV of margin),
   which leaves one dump unit a plane. The short preset was then left at half swing and the row missed.
   "Short preset at 15 units" below moves the preset to 12 / 3 / 1, with the logic bench's cases rebuilt.

Logic flow
----------

The logic (top tx_logic) goes through the kit's stock OpenROAD-flow-scripts on ihp-sg13g2 by
``python3 flow/run.py`` (``make flow``, which passes NUM_CORES). The script runs each stage with its work under
``build/flow`` and prints the figures of rows ``flow_*`` from the flow's own reports: routing violations from the
detailed router's metrics, each corner's worst setup and hold path from ``6_corner_slack.rpt``, the derate from
the final SDC, and area, cell count and power from the final report. Synthesis reads the SystemVerilog with the
slang front end built into yosys (SYNTH_HDL_FRONTEND = slang).

clk_word (8 ns) is a clock on its port, and clk_ser is generated from it with ``-multiply_by 2``, so the
gearbox's crossing from the hold registers is timed on aligned edges. The timer warns that no path joins the
two ports (STA-1062), because the divider chain lies outside the block, and each clock then starts at its own
port. reset_n and cmp_out are false paths from their ports, which reach only the first stage of their
synchronisers. Ports are budgeted 2 ns (1 ns for msb and lsb) against the registers' mean clock arrival. The
flow therefore reads the SDC again once the tree is built and repairs timing there (SKIP_CTS_REPAIR_TIMING,
POST_CTS_TCL). Both Liberty corners are loaded in every step with a 5 % derate early and late, and repair keeps
50 ps of setup and hold margin. The flow's metrics give only the worst slack over both corners, so a hook
after the final report writes each corner's worst paths apart, from the same session after extraction.

The figures below come from ``signoff sim signoff/lane.toml flow --corner tt --out build/signoff/flow`` with
NUM_CORES=2 on the configuration of commit 8c4de62, which met every ``flow_*`` row. They are timed on the layout
that OpenRCX extracted after detailed routing. An earlier run of the same configuration gave the same figures.

=============================  ==========  ==========
Figure                         slow        fast
=============================  ==========  ==========
Worst setup slack (ns)         0.59        2.54
Worst hold slack (ns)          0.20        0.06
Power (mW)                     20.1        30.9
=============================  ==========  ==========

Detailed routing reached 0 violations in its 17th iteration. The block holds 7,893 cells (1,045 flip-flops) in
129,918 um2 on a core of 318,467 um2. Power is the flow's estimate at its default activity. The worst setup path
at slow runs inside the training sequencer, and the worst hold paths at both corners are the reset
synchronisers' second stages.

Routing time at 35 % utilisation
   The run above took 2,333 s of wall time and 4,142 CPU s with two threads on a shared host, of which detailed
   routing took 3,202 CPU s. Its first three iterations took 13 to 15 CPU minutes each in the earlier run, with
   2,853, 1,367 and 1,144 violations, mostly Metal2 shorts and spacing, although global routing used only 30 %
   of Metal2 and 24 % of Metal3. The flow has therefore not been shown to fit 15 minutes on eight cores. With
   a utilisation of 55 % and a place density of 0.65, global routing fell from 418,780 to 397,951 um, but the
   first detailed-routing iteration had not ended after 7 minutes 20 s, and the bench's 20-minute time-out
   stopped the run. The configuration stays at 35 %, and the bench is given 60 minutes.

Flow outside CI
   At first ``.ci/run`` did not run the flow, and ``signoff/lane.toml`` had no flow bench. Its detailed
   routing alone took 3,202 CPU s in the run above, and the whole flow about 69 CPU minutes, while the
   sign-off run already took over 90 minutes on eight cores. The six ``flow_*`` rows stayed listed in
   ``signoff/pending`` until the routing was made cheaper (see "Flow run time").

Crossed corners
---------------

The locked corners pair the slow models with the low supplies and the fast models with the high
supplies. The configuration ``sweeps/crossed.toml`` includes ``signoff/lane.toml`` and adds the
crossings that the specification's supply and temperature ranges allow, so every row of the lane is
judged at them as well. It lies outside ``signoff/``, so CI does not run it. ``make crossed`` runs the
retimer, mux4, calref, calfront, calkick and model benches at each crossed corner with two jobs, one
folder a corner under ``build/crossed``, then the driver bench at slow_cold_high, and gathers the tables of
rows met and missed in ``build/crossed/summary.md``.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - Resistors and capacitors
     - Temperature
     - vdd
     - vcc
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 105 C
     - 1.14 V
     - 2.375 V
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - -20 C
     - 1.26 V
     - 2.625 V
   * - fast_devices_slow_rc
     - ff
     - bcs
     - wcs
     - 27 C
     - 1.2 V
     - 2.5 V
   * - slow_devices_fast_rc
     - ss
     - wcs
     - bcs
     - 27 C
     - 1.2 V
     - 2.5 V

Slow models at -20 C with the low supplies are the locked corner cold, which CI runs with every bench,
so the configuration takes the slow models at -20 C with the high supplies in its place. The driver bench
is run at slow_cold_high alone, because it takes 9 to 19 minutes a corner and its largest VCE is
highest at -20 C (1.410 V at cold and 1.442 V at fast, see "Driver bench operating points"). The lane
and power-up benches are not run at the crossed corners, because they take 50 and 60 minutes a corner.

Each run judged every row of its bench at the crossed corner, rows limited to one locked corner included,
from the schematic for the retimer, mux4 and calibration benches, and with drv_out from its extraction for
the driver and model benches. Each figure comes from ``signoff sim sweeps/crossed.toml BENCH --corner
CORNER``, one bench and corner a run and two runs at a time, out folder ``build/crossed/CORNER_BENCH``.
The calref, calfront, calkick and mux4 figures at fast_hot_low come from one run of the four with ``-j 2``
(out folder ``build/crossed/probe_fast_hot_low``). The machine carried a load of 9 to 14 on its eight
cores throughout, so the wall times are long, and the calkick run at fast_devices_slow_rc was held for
about five minutes while scratch decks ran.

.. csv-table::
   :header: "Bench", "Corner", "Rows met", "Rows missed", "Wall"

   "retimer", "fast_hot_low", "7", "retimer_window, retimer_offset_early, retimer_offset_late", "31 min"
   "retimer", "slow_cold_high", "9", "retimer_lv_peak", "29 min"
   "retimer", "fast_devices_slow_rc", "10", "none", "18 min"
   "retimer", "slow_devices_fast_rc", "10", "none", "14 min"
   "mux4", "fast_hot_low", "8", "none", "18 min for four"
   "mux4", "slow_cold_high", "8", "none", "2 min"
   "mux4", "fast_devices_slow_rc", "8", "none", "2 min"
   "mux4", "slow_devices_fast_rc", "8", "none", "2 min"
   "calref", "fast_hot_low", "7", "none", "18 min for four"
   "calref", "slow_cold_high", "7", "none", "3 min"
   "calref", "fast_devices_slow_rc", "7", "none", "1 min"
   "calref", "slow_devices_fast_rc", "7", "none", "2 min"
   "calfront", "fast_hot_low", "5", "none", "18 min for four"
   "calfront", "slow_cold_high", "5", "none", "13 min"
   "calkick", "fast_hot_low", "3", "none", "18 min for four"
   "calkick", "slow_cold_high", "3", "none", "16 min"
   "calkick", "fast_devices_slow_rc", "3", "none", "20 min"
   "driver", "slow_cold_high", "10", "none", "21 min"
   "model", "fast_hot_low", "14", "pad_capacitance", "9 min"
   "model", "slow_cold_high", "14", "pad_capacitance", "6 min"

The tables below give every figure by bench and corner, with a missed row marked. Rows energy and
short_model_eye print nothing at any corner yet, and pad_capacitance is missed at every locked corner
(both are listed as pending), so the model bench's misses on them are not new. The calfront bench at
fast_devices_slow_rc and slow_devices_fast_rc and the calkick bench at slow_devices_fast_rc were not
run, for lack of time.

Retimer
   .. csv-table::
      :header: "Row", "Limit", "fast_hot_low", "slow_cold_high", "fast_devices_slow_rc", "slow_devices_fast_rc"

      "retimer_window", "min 80 ps", "20 (missed)", "240", "245", "240"
      "retimer_ck2_edge", "max 62.5 ps", "41.87", "47.14", "40.53", "46.98"
      "retimer_lv_peak", "max 1.32 V", "1.177", "1.332 (missed)", "1.279", "1.274"
      "retimer_hv_peak", "max 3.6 V", "1.639", "1.765", "1.697", "1.674"
      "retimer_tail_headroom", "min 0.2 V", "0.5192", "0.4872", "0.4522", "0.489"
      "retimer_vbc", "max 0.4 V", "0.301", "0.3597", "0.3696", "0.2916"
      "retimer_vce", "max 1.6 V", "1.399", "1.577", "1.491", "1.494"
      "retimer_offset_early", "min 40 ps", "20 (missed)", "130", "140", "130"
      "retimer_offset_late", "min 40 ps", "0 (missed)", "110", "105", "110"
      "retimer_line_slot", "min 10 ps", "22.48", "27.6", "24.09", "25.59"

Mux4
   .. csv-table::
      :header: "Row", "Limit", "fast_hot_low", "slow_cold_high", "fast_devices_slow_rc", "slow_devices_fast_rc"

      "mux4_settle", "min 90 %", "96.15", "96.58", "97.43", "95.97"
      "mux4_pulse_edge", "max 62.5 ps", "36.94", "32.99", "29.98", "37.42"
      "mux4_pulse_overlap", "max 31 ps", "10.29", "14.05", "13.3", "10.92"
      "mux4_swing", "min 250 mV", "281.8", "337.6", "346.1", "274"
      "mux4_vce", "max 1.6 V", "1.08", "1.263", "1.217", "1.162"
      "mux4_hv_tail", "max 3.6 V", "0.9141", "0.9045", "0.8191", "0.9683"
      "mux4_tail_headroom", "min 0.2 V", "0.7482", "0.7425", "0.6794", "0.6949"
      "mux4_vbc", "max 0.4 V", "0.3281", "0.3802", "0.3984", "0.3115"

Calibration reference (calref)
   .. csv-table::
      :header: "Row", "Limit", "fast_hot_low", "slow_cold_high", "fast_devices_slow_rc", "slow_devices_fast_rc"

      "calref_vref", "min 1.176, max 1.224 V", "1.193", "1.204", "1.191", "1.209"
      "calref_startup", "min 1", "1", "1", "1", "1"
      "calref_step", "min 0.19, max 0.21 mV", "0.1985", "0.2007", "0.1984", "0.2015"
      "calref_dnl", "max 0.5 LSB", "0.1499", "0.3179", "0.1231", "0.3852"
      "calref_settle", "max 32 ns", "18.82", "19.99", "24.82", "14.86"
      "calref_lv_peak", "max 1.32 V", "1.196", "1.26", "1.2", "1.212"
      "calref_vce", "max 1.6 V", "1.194", "1.43", "1.32", "1.301"

Comparator front end (calfront)
   .. csv-table::
      :header: "Row", "Limit", "fast_hot_low", "slow_cold_high"

      "calfront_loading", "max 0.2 %", "0.1746", "0.07879"
      "calfront_sink_error", "max 1 %", "0.0183", "0.1096"
      "calfront_decision", "max 16 ns", "0.403", "0.546"
      "calfront_lv_peak", "max 1.32 V", "1.14", "1.26"
      "calfront_vce", "max 1.6 V", "1.44", "1.587"

Comparator kickback (calkick)
   .. csv-table::
      :header: "Row", "Limit", "fast_hot_low", "slow_cold_high", "fast_devices_slow_rc"

      "calkick_ref_error", "max 0.1 mV", "0.04512", "0.08534", "0.07814"
      "calkick_input_error", "max 0.1 mV", "0.001876", "0.04279", "0.04507"
      "calkick_code_step_error", "max 0.1 mV", "0.002617", "0.009838", "0.01146"

Driver, extracted drv_out
   .. csv-table::
      :header: "Row", "Limit", "slow_cold_high"

      "driver_compression", "max 2 %", "0.2351"
      "driver_trim_low", "max 49.5 ohm", "45.65"
      "driver_trim_high", "min 50.5 ohm", "61.84"
      "driver_term_monotonic", "min 1", "1"
      "driver_vce", "max 1.6 V", "1.408"
      "driver_vbc", "max 0.4 V", "0.2376"
      "driver_tail_hv", "max 3.6 V", "2.213"
      "driver_pre_tail_hv", "max 3.6 V", "1.691"
      "driver_lv", "max 1.32 V", "1.26"
      "driver_rlm_untrimmed", "no limit", "0.9989"
      "driver_term_best", "min 46, max 54 ohm", "50.02"

Model bench, extracted drv_out
   .. csv-table::
      :header: "Row", "Limit", "fast_hot_low", "slow_cold_high"

      "rlm", "min 0.95", "0.992", "0.9984"
      "rlm_untrimmed", "no limit", "0.9978", "0.9984"
      "rlm_stretch", "min 0.97", "0.992", "0.9984"
      "termination", "min 46, max 54 ohm", "49.67", "49.3"
      "return_loss", "min 7 dB", "7.378", "7.554"
      "return_loss_stretch", "min 10 dB", "7.378 (missed)", "7.554 (missed)"
      "swing", "min 650 mVppd", "786.8", "879.8"
      "deemphasis_range", "min 8 dB", "8.516", "8.533"
      "deemphasis_zero", "max 0.1 dB", "1.931e-05", "4.636e-09"
      "deemphasis_step", "max 1 %", "0.7943", "0.7835"
      "model_eye", "min 10 mV", "11.96", "19.81"
      "termination_iref99", "min 46, max 54 ohm", "49.67", "51.12"
      "termination_iref101", "min 46, max 54 ohm", "48.65", "49.3"
      "return_loss_balls", "min 7 dB", "10.95", "11"
      "pad_capacitance", "max 360 fF", "378.3 (missed)", "367.1 (missed)"
      "term_read_margin", "min 30 mV", "131.1", "138.7"
      "swing_term_low", "min 650 mVppd", "778.8", "871.7"
      "swing_term_high", "min 650 mVppd", "794.9", "888"

Retimer capture at fast_hot_low with iref 95 uA
   The retimer bench read a pass window of 20 ps and margins of 20 and 0 ps from the lane's offset,
   against 80, 40 and 40 ps, so rows retimer_window, retimer_offset_early and retimer_offset_late were
   missed. At 100 and 105 uA the window was -90 to 150 ps. At 95 uA line l1 had one or two symbol errors
   at every offset the search tried, from 150 down to 95 ps, and the search stopped at its limit of
   twelve probes. The 20 ps therefore runs from the search's starting point (30 ps) to the lane's offset
   (50 ps), and is not a measured edge.

   Scratch copies of the deck at this corner and 95 uA, six words a run, show that the window really is
   broken close to the lane's offset. Offset 50 ps passed. At 60 and 70 ps, 21 of the 48 symbols were
   wrong, and lines l1, l2 and l3 each read the symbol of the following word at full level, which is a
   capture one word early. At 90 ps only 2 symbols of l1 were wrong, and at 120 ps only 1, the isolated 0
   after five 1s, read at +126 mV. At 100 uA, offsets 70 and 120 ps passed. The cause has not been found,
   and the circuit is unchanged.

   The bench's search starts from the outer edges and steps inwards, so it never probes inside a window
   whose edges pass. A hole like the one at 60 to 70 ps would go unseen at any corner. A sweep of
   every 10 ps between the edges, at least at 95 uA, would close that gap.

Retimer sg13_lv peak at slow_cold_high
   Row retimer_lv_peak read 1.332 V against 1.32 V. Two nodes of every cml_in pass 1.32 V on the rising
   edge of d. A scratch deck of one cml_in with the bias at this corner (d from a 50 ohm source with
   83 ps edges, the retimer's ck2 receiver load) gave 1.333 V on drainp, the drain of the input device
   that turns on, and 1.329 V on dbar, the output of the complement inverter. The edge couples through
   the input device's gate-drain capacitance into a drain that the off cascode holds with only the
   bleed current, and dbar overshoots vdd by 69 mV through the inverter's own gate-drain capacitance
   before it falls. At the locked corner fast (same supplies and temperature, fast models) the same deck
   gave 1.260 and 1.297 V, so the slow models make the difference.

   In the scratch deck, halving the bleed resistors (rhigh l = 7.5 um) brought drainp to 1.209 V, and a
   10 fF cap_cmim on each drain brought it to 1.221 V with 3 ps more delay. A 3.8 fF cap_cmim on dbar
   brought dbar only to 1.318 V and delayed the falling crossing by 9 ps. The circuit is left as it is,
   because dbar needs a load large enough to move the pair's timing, and any change to cml_in has to
   pass the retimer, lane and power-up benches again at the five locked corners.

Model bench at fast_hot_low
   The model bench stopped at its first deck with ``Warning: spfactor.c, 230, Pivot for step = 5596 not
   found``, which its log check took for a missing model or vector because the line ends in "not found".
   The warning came from dynamic gmin stepping on one point of the termination sweep, and the stepping
   completed on the next line. The check in ``model/spice.py`` now skips that warning, as it already
   skipped the singular-matrix warnings of gmin and source stepping. The bench's figures at fast_hot_low
   in the table above come from its run after that change.

Rows near their limits
   At slow_cold_high the calfront sink HBTs reached 1.587 V of VCE (row calfront_vce, 1.6 V), the
   retimer's conducting HBTs 1.577 V (row retimer_vce) and the mux4's base-collector forward bias
   0.380 V (row mux4_vbc, 0.4 V), so these rows keep 13 to 23 mV of margin there.

Keeping a crossed case
   Rows of the lane configuration that name no corners are judged at every corner of
   ``sweeps/crossed.toml`` as well, so ``make crossed`` holds the cases above to the same rows. A row
   for one crossing alone goes into ``sweeps/crossed.toml`` with ``corners`` naming it. A configuration
   in ``signoff/`` cannot name a corner that it does not have, and adding a crossed corner there would
   run every bench at it in CI.

Short preset at 15 units
------------------------

The short preset in ``rtl/tx_regs.sv`` puts 15 of the 16 units of each plane into the signal and one into the
dump. It is the lowest split of the attempts in "Reflection bench and the short-channel mode" whose eye meets
10 mV at slow (14 units, 11 / 3 / 2, gave 9.89 mV there). Because the units on in a plane always add up to 16,
the larger swing draws no more supply current than the half swing it replaces.

.. list-table::
   :header-rows: 1

   * - Plane
     - Pre (units, fine)
     - Main (units, fine)
     - Post (units, fine)
     - Dump (units)
   * - MSB
     - 0, 0
     - 12, 0
     - 3, 0
     - 1
   * - LSB
     - 0, 0
     - 11, 16
     - 3, 0
     - 1

As in the long preset, the LSB main tap carries one of its units as fine code 16, so the training trims it
about the middle of its range. The logic bench's cases hold the short mode's pad currents, so you rebuild them
with ``make cases`` after any change of the preset. With the new cases the logic bench (``signoff sim
signoff/lane.toml logic``) met rows logic_bench, logic_timeout and logic_reset.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, extracted drv_out)
     - slow
     - tt
   * - Eye at SER 1e-12, row ``short_model_eye`` (mV)
     - 10.23
     - 14.90
   * - Eye by superposition over 127 PRBS7 symbols (mV)
     - 89.9
     - 97.4
   * - Far-end swing (mVppd)
     - 417.7
     - 463.9
   * - term_code of the short training
     - 1
     - 9

The slow column comes from ``signoff sim signoff/lane.toml model --corner slow``, which met the row with
0.23 mV of margin and took 566 s of CPU. The bench runs the short mode at slow only, so the tt column comes
from a scratch run of the same bench with the short mode switched on at tt, on the header and netlists of
``signoff sim signoff/lane.toml model --corner tt``. Both trainings kept LSB main fine code 16, and neither
eye by superposition had a bit error. Every other row of the model bench read the same figures at slow and tt
as in the sign-off run on 2657e33, so pad_capacitance stays missed (385.8 fF at slow, 371.0 fF at tt).

The reflection bench runs the short preset too, and replaces the driver-step figures of the table in
"Reflection bench and the short-channel mode" with the ones below (``signoff sim signoff/lane.toml tdr
--corner C``, extracted drv_out). The far step's largest reflection and the near end's echo moved by less
than 0.1 % of the step. ``doc/plots/tdr.png`` is redrawn from the slow run.

.. list-table::
   :header-rows: 1

   * - Figure (reflection bench, extracted drv_out)
     - tt
     - slow
     - fast
     - cold
     - hot
   * - term_code
     - 9
     - 2
     - 14
     - 4
     - 13
   * - Termination p / n (ohm)
     - 50.18 / 50.00
     - 50.55 / 50.18
     - 49.97 / 49.94
     - 50.38 / 50.03
     - 49.68 / 49.62
   * - Flight from the pads to the far end (ps)
     - 383.3
     - 383.4
     - 383.5
     - 383.1
     - 383.5
   * - Driver step, largest reflection at the pads (%)
     - -65.97
     - -60.85
     - -69.36
     - -66.89
     - -63.29
   * - Its time after the launch (ps)
     - 66.7
     - 66.2
     - 67.0
     - 66.0
     - 67.1
   * - Far-end swing of the short preset (mVppd)
     - 463.9
     - 421.0
     - 512.1
     - 468.0
     - 451.3

The driver bench now holds the short preset as its seventh preset, in the static states at term_code 0,
the calibrated code and 15 with iref at 100 uA (0 and 15 at 95 and 105 uA), and in the walk through every
transition, and prints its largest conducting VCE as ``driver.vce_max_short_v`` (row ``driver_vce_short``,
at most 1.6 V). Both runs below are ``signoff sim signoff/lane.toml driver --corner C`` (extracted
drv_out), run side by side while two other jobs shared the machine.

.. list-table::
   :header-rows: 1

   * - Figure (driver bench)
     - cold
     - fast
   * - Short preset, largest conducting VCE (V)
     - 1.429
     - 1.455
   * - Every preset, largest conducting VCE (V)
     - 1.429
     - 1.456
   * - Largest VBC (V)
     - 0.235
     - 0.375
   * - Wall time of the bench (s)
     - 1350
     - 1290

The short preset's largest VCE comes from its transition walk and stays within 1 mV of the largest over
every preset, because its high pad sits one unit's 12.5 ohm drop below the full-swing level. Every other
row of the bench read the figures of the sign-off run on 2657e33 at both corners. The added preset costs
one more 1.2 ns walk and eight more DC sweeps a corner, so the bench's time-out is raised from 45 to
60 minutes, as its hot corner took 32 minutes of wall time in that run (and to 90 minutes after the run below).

The short preset's static states and walk run with self-heating off, as those of the full-swing and half-swing
presets do. Self-heating on is simulated only for the long preset's static symbols, whose main pairs carry
12 units as the short preset's do. The short preset is not run through the power-up bench, which holds
the codes of the logic in reset (16 main units a plane, term_code 8).

Word clock divider
------------------

clk_word (125 MHz) comes from a fourth ``ser_div2`` at the end of ``ser_chain``, behind a clock gate
(``circuits/ser_gate.spice``). The gate holds ck250 in a latch that is open while ck500 is low, and passes a
ck500 rise only when that latch holds a 1. That is the ck500 rise that raises ck250b (clk_ser), so the third
and fourth dividers switch from the same ck500 edge. clk_word toggles on every clk_ser rise, a little after
it, and so rises on every second one. The gate's NAND and output inverter are narrow to set that lag. The latch is written again
every ck500 period and holds no loop, so clk_word keeps its place on the clk_ser rises from any start, and
the fourth divider starts from any state of its loop like the other three. The latch has no keeper, because
it holds for only 1 ns.

The chain's new port and its loads are listed below. The fourth divider uses drive 2, about 170 fF on
clk_word, and its ``ck_balance`` is tied to ground because the gated clock has no complement.

.. list-table::
   :header-rows: 1

   * - Net
     - Load
     - Basis
   * - clk_word
     - 100 fF
     - Wire to the logic's clock root, about 500 um, estimated
   * - clk_word
     - 70 fF
     - The logic's clock root, estimated as four sg13g2_buf_16 inputs of 17 fF (kit Liberty, typical)
   * - clk_wordb
     - 20 fF
     - Wire inside the chain, estimated

The tree bench times clk_word against ck250b at 50 % of vdd from 4.8 ns on. ``divided_clock`` in
``measure/serial.py`` fails unless each clk_word rise lies on every second clk_ser rise, and gives the
periods and the lag of each clk_word rise behind the nearest clk_ser rise. Rows ``tree_word_period``
(7.99 to 8.01 ns) and ``tree_word_lag`` (0 to 250 ps) take their means. Within one run the periods spread
by at most 2.5 ps and the lags by at most 1.6 ps.

The table gives one ``signoff sim signoff/lane.toml tree --corner CORNER --out build/signoff/tree_CORNER``
run a corner in this worktree, schematic, with two runs sharing the machine. The CPU is that of ngspice for
the start check and the tree run. Repeated runs at one corner moved by up to 21 s with the machine's load
(cold took 162 s in an earlier run). The chain power includes the gate and the fourth divider, which add
0.10 to 0.13 mW against the table of the tree section. Every other figure of the tree bench is unchanged
from that table.

.. list-table::
   :header-rows: 1

   * - Corner
     - clk_word period (ns)
     - Lag behind clk_ser (ps)
     - Bit errors / bits
     - Delay from ck2 (ps)
     - Chain power (mW)
     - CPU (s)
   * - tt
     - 8.000
     - 65.0
     - 0 / 64
     - 371.5
     - 3.88
     - 136
   * - slow
     - 8.000
     - 75.7
     - 0 / 64
     - 411.0
     - 3.38
     - 129
   * - fast
     - 8.000
     - 48.0
     - 0 / 64
     - 342.3
     - 4.44
     - 138
   * - cold
     - 8.000
     - 61.3
     - 0 / 64
     - 408.7
     - 3.39
     - 141
   * - hot
     - 8.000
     - 52.3
     - 0 / 64
     - 344.1
     - 4.47
     - 126

The logic's constraints start clk_word and clk_ser at their ports at time 0, so the lag is not in them. It
takes at most 76 ps from the setup of the gearbox's crossing, inside the 200 ps setup uncertainty, and adds
as much to its hold.

The gate and the fourth divider add 46 devices. With the first, larger gate (24 devices) the tree run at
hot took 186 CPU s, against 161 s for the bench as it was, run side by side, so the 3-minute budget was
missed. The operating point now uses source stepping alone (``gminsteps=0``), which converges in about 700
iterations, while the gmin stepping that ngspice tried first took about 3,000 (27 CPU s at hot). Every
figure of the bench came out the same as with gmin stepping at tt, slow, fast and hot. The lane and model
benches run the same deck, so their tree runs get faster too.

clk_word clocked by clk_ser
   The fourth divider was first clocked by ck250b itself. clk_word then toggled on the clk_ser rise, but a
   ``ser_div2`` takes four gate stages from its clock to its output, so clk_word rose 433.3 ps after clk_ser
   at slow, 304.9 ps at tt and 220.0 ps at fast (tree bench runs), and row ``tree_word_lag`` failed at slow
   and tt. In a scratch deck of the chain alone at slow (ck2 through 50 ohm, with the bench's clock gates of
   the other branches), drive 1 and 4 gave 456 and 455 ps against 432 ps at drive 2, so no sizing of that
   divider comes near 250 ps. Gating ck500 lets both dividers start from one
   edge. With 1 um in the NAND and a 2 um output inverter, the same scratch deck gave a lag of only 4.7 ps
   at slow and 13.0 ps at fast, and the present widths give 82 and 51 ps there.

Flow run time
-------------

The logic flow (``python3 flow/run.py``, ``make flow``) now takes 685 s of wall time and 1,466 CPU s with
three threads, and 836 s and 1,495 CPU s with two, where it took 2,333 s and 4,142 CPU s with two. Detailed
routing reaches 0 violations in its fifth iteration instead of its seventeenth. You choose the thread count with
``--cores N``, which defaults to NUM_CORES and else to 2, and the script prints the wall and CPU time of
each stage as it goes. The per-step times are in the ``Elapsed time`` line at the end of each log under
``build/flow/logs/ihp-sg13g2/tx_logic/base``. The figures below replace those of the Logic flow section.

Cause of the slow routing
   The cells' pins are small Metal1 shapes, reached only by a Via1 up to Metal2, and the flow's even layer
   adjustment of 0.3 let global routing put nearly every net on Metal2 and Metal3 (2 % of Metal4 and 1 %
   of Metal5 were used). Over every cluster of cells the detailed router then ran vertical Metal2 wires
   across neighbouring pins' Via1 pads, which gave the 970 Metal2 shorts and 825 Metal2 spacing
   violations of the first iteration. Pin access was slow as well, because abutting cells are analysed
   together. It took 310 CPU s in detailed routing and again 264 CPU s in global routing. The track grid
   was not the cause. With the flow's tracks (0.48 um in x and 0.42 um in y from the origin), 245 of the
   library's 283 signal pins can hold a Via1 on a track crossing, against 82 on average with the platform's
   own tracks and 68 or 110 with a half-pitch offset in x or y. Nor was the power grid, which has no
   Metal2 straps (Metal1 rails, TopMetal1 and TopMetal2 stripes). Only 53 of the 2,342 first-iteration
   violations of the padded attempt below touched VDD or VSS.

Fix
   ``flow/fastroute.tcl`` reduces Metal2 by 0.8, Metal3 by 0.6 and Metal4 and Metal5 by 0.3 for global
   routing, so long vertical wires go to Metal4 and Metal2 is left mostly for pin access.
   ``flow/config.mk`` pads every cell by two sites on each side in global placement and by one site in
   detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT). Global
   routing wire grew from 418,780 to 483,645 um, and the clock, constraints, derates, margins, utilisation
   and place density are unchanged.

Attempts
   Each attempt below ran pin access, global routing without timing repair and the first detailed-routing
   iteration in one OpenROAD session from the same clock-tree database, on one thread. The table gives
   the violations and CPU time of that iteration and the CPU time of the detailed router's own pin access.
   The starting point ran with three threads from the flow's own global routing result. Attempts with
   padding started from a database placed again with that padding. The layer figures are the adjustments
   of Metal2, Metal3, and Metal4 and Metal5.

   ========================================  ==========  =============  ==============
   Change                                    Violations  Iteration CPU  Pin access CPU
   ========================================  ==========  =============  ==============
   None (starting point, three threads)      2,853       808 s          310 s
   Layers 0.6, 0.4 and 0.2                   1,891       468 s          274 s
   PLACE_DENSITY 0.40                        2,780       589 s          241 s
   Padding of 2 and 1 sites                  2,342       477 s          52 s
   Padding, layers 0.6, 0.4 and 0.2          1,682       330 s          37 s
   Padding, layers 0.8, 0.6 and 0.3 (final)  1,277       260 s          45 s
   ========================================  ==========  =============  ==============

   The platform's own tracks (Metal2 at 0.42 um in x, Metal1 and Metal3 at 0.48 um in y) were also tried on
   the last configuration, laid over the same placement. Because the Metal2 pitch then differs from the
   0.48 um site, one cell at different sites gives different pin access patterns. Pin access saw 1,428
   unique instances instead of 85 and took 905 CPU s before global routing. The attempt was stopped there,
   before detailed routing.

Full runs
   The final configuration ran through ``python3 flow/run.py --cores 3`` from an empty ``build/flow``. The
   starting point ran through the same make targets with three threads up to global routing, and its first
   detailed-routing iteration is in the table above. Its whole run, with two threads in the Logic flow
   section, took 2,333 s and 4,142 CPU s, of which detailed routing took 3,202 CPU s.

   ==================  ======================  ======================
   Stage               Starting point          Final
   ==================  ======================  ======================
   synth               37 s, 37 CPU s          38 s, 39 CPU s
   floorplan           27 s, 29 CPU s          24 s, 26 CPU s
   place               112 s, 160 CPU s        87 s, 128 CPU s
   cts                 40 s, 53 CPU s          30 s, 51 CPU s
   global routing      191 s, 471 CPU s        214 s, 518 CPU s
   detailed routing    not run to the end      224 s, 622 CPU s
   fill and finish     not run                 59 s, 71 CPU s
   whole flow                                  685 s, 1,466 CPU s
   ==================  ======================  ======================

   Detailed routing went through 1,217, 123, 57, 4 and 0 violations. Global routing is now the largest
   stage after it. Its timing repair took 162 s, against 52 s before. On the padded placement its estimate
   of the worst endpoint (train.applied_fine[0]) stays at -0.18 ns, against +0.01 ns before, so the repair
   runs until it gives up. After extraction the same sequencer paths have 0.54 ns at slow. The repair keeps
   its 50 ps margins and is left as it is.

Thread count
   The same configuration with two threads (the make targets of ``flow/run.py`` with NUM_CORES=2 in a
   separate work folder) took 836 s and 1,495 CPU s and gave the same figures, violations and cell count.
   Global routing took 251 s and detailed routing 310 s there. Fitting a fixed and a parallel part to each
   stage's wall time at two and three threads gives about 500 s of wall time at eight, of which 200 s are
   synthesis, floorplan, placement, the clock tree and the final report, which hardly use more threads. CPU
   time should stay near 1,500 s, so a CI job gains little wall time beyond four threads. These runs
   shared the host with simulation jobs, so the times can vary by some tens of seconds.

Final figures
   The figures come from the same run (``python3 flow/run.py --cores 3`` on this configuration) and
   are timed on the layout that OpenRCX extracted after detailed routing. Every ``flow_*`` row is met.

   =============================  ==========  ==========
   Figure                         slow        fast
   =============================  ==========  ==========
   Worst setup slack (ns)         0.54        2.53
   Worst hold slack (ns)          0.16        0.03
   Power (mW)                     20.6        31.7
   =============================  ==========  ==========

   Detailed routing ended with 0 violations, and the final SDC keeps the 5 % derate early and late. The
   block holds 8,071 cells in 132,589 um2 on the same core of 318,467 um2, against 7,893 cells and
   129,918 um2 before. The worst setup path at slow
   still runs inside the training sequencer. The worst hold path at both corners is now the input
   reg_write_data[5] into regs.term_target[5], with 0.03 ns at fast, where the reset synchronisers'
   second stages keep 0.20 and 0.06 ns.

Flow in the sign-off run
------------------------

With the padding and layer adjustments of "Flow run time", ``signoff/lane.toml`` holds the flow as bench
``flow`` (``python3 flow/run.py --cores 2``, 45-minute time-out), so every sign-off run routes the logic
and judges the six ``flow_*`` rows. Two threads keep the bench near one job's share of the machine. It
starts in the sign-off run after the logic bench, as the last lane transient ends.

``signoff sim signoff/lane.toml flow`` on the logic with the short preset at 15 units took 997 s of wall
time and 1,742 CPU s with two threads, while another flow run with three threads shared the machine.
Routing took 708 s and 1,361 CPU s of it. Every flow row was met: 0 violations, setup slack 0.51 and
2.52 ns and hold slack 0.22 and 0.06 ns at slow and fast, and the 5 % derate. The block holds 7,995
cells in 131,849 um2 on a core of 315,256 um2, and the flow estimates 20.4 and 31.4 mW at slow and fast.

One site of padding in global placement in place of two was also run with three threads on the logic
before the short preset changed: 736 s and 1,686 CPU s, and a second run 629 s and 1,371 CPU s,
with 0 violations, setup slack 0.51 and 2.55 ns, hold slack 0.22 and 0.06 ns, and 7,891 cells. One Metal3
spacing violation stayed through 16 iterations there, and routing reached 0 only in the 20th, against the
fifth with two sites. Two runs of the same configuration differed by about 20 % in CPU time, as much as the
two paddings differ, so the bench keeps two sites, the configuration that the run above met every row with.

Sign-off run with the flow, the word clock and the short preset
---------------------------------------------------------------

``.ci/run`` on a clean clone of commit 463e8e8 (empty HOME, eight cores) took 108 minutes and exited 0. drv_out
ended in SIGNOFF PASS with its layout fault caught. The lane ended in SIGNOFF OPEN with 94 of its 95 items
passed, the one failure being ``pad_capacitance`` (385.8 fF at slow), and its three faults were caught in
775 s. 165 tests passed. The spec rows took 93 minutes of it, against 75 minutes in the run on 2657e33.

Every flow row was met with the figures of the ``signoff sim`` run above, in 1,191 s of wall time and
1,727 CPU s on two threads. The flow started 21 minutes into the run, 40 s before the last lane bench (slow)
ended. The lane transients took 299.6 to 441.2 CPU s (row ``lane_cpu``), against 348.9 to 537.8 s in the run on 2657e33, so the flow
barely overlapped them. The reflection bench met its rows
at every corner in 119.7 to 132.5 CPU s. short_model_eye read 10.23 mV at slow, as in the ``signoff sim``
run of the model bench.

The driver bench took 16 to 48 minutes of wall time a corner, 48 minutes at hot, which came close to its
60-minute time-out while nine jobs shared the machine. Its time-out is now 90 minutes. That change was made
after this run and changes no figure.

First latches in the tree deck again
   A scratch copy of the tree deck of the run on 463e8e8 at tt, with clk2_buf on the received ck2 and two
   ``cml_latch`` on the received line as in the retimer (one on each ck2 phase), failed its operating point
   with source stepping alone (``gminsteps=0``, time step too small at ``xbias.xqreplica_drop``). With gmin
   stepping allowed the same deck ran to its end at tt in 201 s of ngspice time (6,864 time points), against
   the 3-minute budget of the tree bench. The bench does not hold these latches yet, and their outputs were
   not checked against the sent bits.

Sign-off run on the CI machine and the lane's held ladder
---------------------------------------------------------

The project's CI run on commit 20f38ec failed after 7,082 s. Row ``lane_cpu`` read 445.5 to 638.7 s and
missed its 600 s at cold and one more corner, and the whole run came within 2 minutes of the 120-minute
limit. The same commit's circuits had taken 299.6 to 441.2 s here, so the CI machine's transient took
about 1.45 times as long.

The lane transient spends 80 % of its time loading devices, and its time step is held by the 4.5 ps
ceiling almost everywhere (2,800 points in 12.5 ns), so the cost follows the device count. Of the 2,323 kit
devices in the lane, 947 (726 of them sg13_lv MOS, 221 rppd) are the calibration ladder. While the lane
sends data, cal_en and every ladder code are low and the tap does not move, so the PRBS run now holds the
tap at the first solve's voltage by a source through 1 kohm in a copy of tx_cal, and checks the ladder's
devices for overstress in the first solve, which still holds the whole lane.

A 3 ns copy of the lane deck at fast, run both ways while other jobs shared the machine, gave the same 682
time points and 3,973 against 3,976 iterations. Load time fell from 105.3 to 69.1 s, and the far-end and
pad voltages differed by less than 1 uV. Two more options were tried on the same copy and dropped:
``bypass=1`` took 4,197 iterations and 101.5 s of load time, and ``method=gear`` 3,888 iterations and
79.5 s against 75.0 s with the trapezoidal rule.

``signoff sim signoff/lane.toml lane --corner cold`` (schematic) then gave every printed figure of the CI
run on 463e8e8 at cold: no bit error in 254 bits, eye 86.54 mV and 0.4141 UI, driver VCE 1.3351 V, VBC
0.392 V and model error 7.41 %, with 16,257 iterations against 16,258. ``power_mw`` read 339.02 against
339.42 mW, the ladder's string current, which the PRBS run no longer carries. The transient took 318.8 s
against 419.9 s, both runs with about nine jobs on eight cores.

Model bench run time
--------------------

Every static state of the whole driver in the model bench is an operating point reached by dynamic gmin
stepping from zero, 220 to 300 Newton iterations (3 to 4 s of CPU at fast), because a plain Newton start never
converges ("Operating points straight to gmin stepping"). A profile of the trained-code deck of the
sign-off run on commit 463e8e8 at fast, run by hand with ``rusage`` after every analysis, took 13,813
iterations: 7,648 in its four dc sweeps of 20 states, 644 in the two return-loss operating points and 5,521
in the pulse run (5,199 of them in 2,358 time points at the 5 ps ceiling).

Each static state is now an operating point of its own
   A dc sweep first tries 100 Newton iterations at every new point (ngspice raises ``itl2`` to at least
   100) and then falls back to the same gmin stepping from zero, so a state that the sweep cannot reach
   from the one before costs 100 iterations more than an ``op`` does. In the sign-off logs every
   point of the case deck's pad sweeps and of the trained deck's level and walk sweeps fell back, except
   one or two points at some corners. The first three points of a sweep fall back even when nothing
   changes: a sweep of a source connected to nothing but a resistor took 963 iterations for 6 points and
   975 for 12, with three fallbacks each time. The case deck now takes an ``op`` at each of its 8 pad
   states and the trained deck at each of its 16 or 20 states, appended to one raw file (``pads.raw``,
   ``states.raw``) that the bench reads back in the old groups. The termination, the return loss and the
   pulse run are unchanged.

   The operating points are the sweeps' own fallbacks, so the figures do not move. At fast the cases
   agreed with the sign-off run's within 8e-10 of each value, and the 20 trained states within 0.5 nV at
   every pad and far-end node. Every figure the bench prints came out the same at all five corners,
   with the same trained codes at 99, 100 and 101 uA, except ``deemphasis_min_db``, which is rounding
   noise of 1e-11 to 2e-5 dB against its 0.1 dB limit and moved by at most 5.5e-9 dB. The tolerance
   held for this change is the same six printed digits for every figure and code, and any value below
   1e-4 dB for ``deemphasis_min_db``.

Power-up bench run time
-----------------------

The power-up bench spends its time in operating points that start from zero. A point of a DC sweep
that follows from the point before it takes about three Newton iterations (0.2 to 0.3 s at fast, 18,299
equations), while every solve that falls back to gmin stepping from zero takes 35 to 360 s at fast. The
bench therefore runs as few fresh solves as it can, and the figures below count them.

Where the time went
   The table splits the reference run of bench powerup at fast (``.ci/run`` on commit 463e8e8, schematic,
   2582 CPU s). The first two rows come from scratch copies of its decks at fast, one ngspice thread each,
   the others from its own logs.

   .. list-table::
      :header-rows: 1

      * - Run
        - What took the time
        - CPU
      * - Operating point of state up
        - Dynamic gmin stepping failed after 284 s, true gmin stepping then converged
        - 356 s
      * - power_down
        - Points 0, 1 and 2 each solved afresh by gmin stepping (128, 125 and 114 s), the other 30
          points 6 s together
        - 387 s
      * - Operating points of iref_off and vdd_off
        - Two fresh solves, the rest of the states run
        - 306 s
      * - vcc_first
        - Point 50 failed every fallback inside the sweep (304 s in all), a fresh start at point 50
          failed them again (243 s), then the bridge back from point 51 (126 s) and the sweep on from
          point 51 (311 s)
        - 984 s
      * - vdd_first
        - Point 0 and five points solved afresh inside the sweep
        - 423 s

   The two points after a fresh solve with the supplies up failed Newton from the point before and
   started gmin stepping from zero again. A sweep that starts with everything off did not, so a sweep
   from zero is the cheap way to reach a state with the supplies up. A fresh start at a point that has
   just failed inside a sweep repeats the same fallbacks from zero, and at fast it failed again.

What the bench now runs
   The bench runs three decks a corner, each with one analysis and no reset:

   .. list-table::
      :header-rows: 1

      * - Deck
        - What is solved
      * - vdd_off
        - Operating point with vdd at 0 and the other two up
      * - vcc_first_0
        - vcc_first as one DC sweep of 97 ramp points
      * - vdd_first_0
        - vdd_first and then power_down as one DC sweep of 129 ramp points

   The power-down now goes on from the end of vdd_first, the state that a lane powers down from, so it
   needs no fresh solve. The state up is read at the point where vdd_first ends and power_down starts,
   and the state iref_off at the last point of power_down. Before, each had an operating point of its
   own as well. Every state and sequence of "Power-up bench" is still judged, and the device
   stress is checked at every point as before.

   vramp now counts the points of a sweep, and a pwl table of vramp gives the ramp position, so a sweep
   can split a step. Where a sweep cannot cross a step, the bench sweeps again from ramp point 0 with that
   step in eighths. Only a split step that still fails ends the solution, and the sweep then starts again
   at that point from a fresh operating point (with the bridge back from the next point, as before). No
   corner needed either in the runs below.

   Four other changes were tried and dropped. With ``itl2=50`` the operating point of state up at fast
   failed dynamic and true gmin stepping and went on to source stepping. A DC sweep of one point in
   place of ``op`` took 255 s for iref_off at fast, and vdd_off's dynamic gmin stepping failed after
   223 s, against 91 s as an ``op``. Splitting the first four steps of the iref ramp (ramp points 65 to
   68 of vcc_first at fast) into eighths did not save the gmin stepping where the bias starts. Splitting
   step 50 of vcc_first at fast, which the whole step now crosses, made Newton and dynamic gmin stepping
   fail at one of its sub-steps.

Run time and figures
   Each new figure comes from ``signoff sim signoff/lane.toml powerup --corner C --out
   build/signoff/pup_C`` on the schematic, two corners at a time beside other jobs (``pupfinal_C`` at fast
   and hot, a repeat that gave the same node voltages as a first run of 598 and 632 CPU s). The reference
   is the run of ``.ci/run`` on commit 463e8e8 (eight jobs on eight cores). CPU is the bench's own
   ``powerup.cpu_s``.

   .. list-table::
      :header-rows: 1

      * - Corner
        - case.sp CPU (s), before / after
        - trained.sp CPU (s), before / after
        - cal_blocks.sp CPU (s), before / after
        - Bench CPU (s), before / after
      * - tt
        - 100 / 80
        - 162 / 128
        - 39 / 29
        - 362 / 286
      * - slow
        - 184 / 150
        - 197 / 160
        - 39 / 34
        - 532 / 438
      * - fast
        - 81 / 62
        - 195 / 144
        - 37 / 28
        - 373 / 282
      * - cold
        - 86 / 69
        - 138 / 106
        - 33 / 28
        - 304 / 244
      * - hot
        - 129 / 108
        - 158 / 125
        - 27 / 26
        - 352 / 293

   "Before" is the sign-off run of ``.ci/run`` on commit 463e8e8 with eight jobs on eight cores, and
   "after" is ``signoff sim signoff/lane.toml model --corner C --out build/signoff/modcpu_model_C`` at each
   corner (schematic, with the same netlists as that run), one corner at a time beside other jobs. The
   calibration blocks' deck did not change, and it ran 4 to 26 % faster in these runs, so part of the
   difference is the load. Iterations do not follow the load: the decks of the fast runs, run again by
   hand with ``rusage``, took 6,139 and 5,349 iterations for the case deck before and after, and 13,813 and
   12,206 for the trained deck, 12 % fewer in all. The cut is about 100 iterations a state, and it falls
   short of the third that the run time needs. What is left is one gmin stepping a state (16 termination
   codes and 8 pad states, 20 trained states, 2 return-loss points and the pulse run's start) and the
   pulse run itself.

These did not help
   Each was run by hand on copies of the sign-off decks at fast, or at slow for the pulse run.

   * One dc sweep of a state knob through all 20 trained states, each knob a B-source on it: every state
     after the first still fell back, because a new symbol, walk entry or trim step did not converge from
     the state before. In the case deck all 8 pad states fell back in the same way.
   * Ramping the symbol in steps of 0.1 took 2,250 iterations for the four levels against 1,688, with
     fallbacks where the LSB pairs switch. A trim bit ramped in steps of 0.05 fell back where its level
     shifter's latch flips, so the termination stays one operating point a code.
   * ``maxord=1`` during a sweep leaves three state vectors to rotate in place of four, which removed the
     third fallback at a sweep's start (646 iterations against 963 for the six points above). The states
     fall back anyway, so nothing is left for it to save.
   * ``gminfactor=100`` saved 5 % of an operating point's iterations, but moved the pads of the same state
     by up to 1.1 mV, which is Newton's own tolerance at reltol 1e-3, and the next state took 1,378
     iterations.
   * A 10 ps ceiling in the pulse run took 3,352 iterations at slow (5,521 at 5 ps at fast), and moved the
     peak-distortion eye at slow from 13.76 to 5.35 mV and the superposed eye from 68.96 to 64.07 mV, so
     the 5 ps ceiling stays.

        - CPU before
        - CPU after
        - Wall before
        - Wall after
        - Devices overstressed
        - Largest sg13_lv voltage, before and after
      * - tt
        - 1093 s
        - 373 s
        - 1184 s
        - 377 s
        - 0 and 0
        - 1.2000 V and 1.2000 V
      * - slow
        - 900 s
        - 567 s
        - 978 s
        - 577 s
        - 0 and 0
        - 1.1986 V and 1.1986 V
      * - fast
        - 2582 s
        - 616 s
        - 2759 s
        - 618 s
        - 0 and 0
        - 1.2600 V and 1.2600 V
      * - cold
        - 843 s
        - 494 s
        - 922 s
        - 505 s
        - 0 and 0
        - 1.2019 V and 1.2019 V
      * - hot
        - 1479 s
        - 633 s
        - 1568 s
        - 635 s
        - 0 and 0
        - 1.2600 V and 1.2600 V

   The five corners took 2683 CPU s against 6897 s, 39 % of the reference. The largest sg13_lv voltage
   is vdd at every corner, so both rows keep their margin (60 mV at fast and hot) exactly, against a
   tolerance of 1 % of it (0.6 mV). The largest sg13_lv voltage of vdd_off agreed at every corner as well.

   Compared point by point with the reference, every node voltage of vcc_first, vdd_first and vdd_off
   agreed within 1 mV at every corner, except vcc_first at fast from ramp point 51 to 64, where the
   reference had started afresh at point 51 and the calibration comparator (xlane.xcal.xcmp, which
   has no clock in this bench) sat in its other state. The end of power_down agreed with the former
   operating point of iref_off within 0.22 mV outside that comparator. The start of power_down differs
   from the former fresh solve of state up at fast, cold and hot by 0.22, 0.23 and 0.39 V at txn, and
   the first 4 to 20 points of the power-down follow that difference. The reference's state up sat on
   another solution than the end of either power-up sequence, which it also differed from by the same
   amount, and the two solutions meet again further down the iref ramp. At tt the reference's power-down
   fell onto that solution at point 2, which it solved afresh, and followed it to point 21. The
   comparator's state differs in power_down at tt and fast. No stress figure changed.

   The all-up state is also solved on its own again (run ``up_alone``), so the solution that the fresh
   solve reaches stays checked. ``signoff sim signoff/lane.toml powerup --corner fast`` with that run took
   779 CPU s beside other jobs, 94 s of it in ``up_alone``, with no device overstressed and 1.2600 V as the
   largest sg13_lv voltage. There txp and txn both sit at 2.229 V, the balanced solution of the CML chain
   with its inputs held, where the end of vdd_first holds 2.439 and 2.008 V, with the same supply current
   (170.4 against 170.9 mA) and the same bias voltages to 1 uV. The power-down is swept only from the end of vdd_first, not
   from this solution.

Retimer bench run time
----------------------

The retimer bench took 1057 to 1645 s a corner in the run of ``.ci/run`` on commit 463e8e8, about 6500 s for
the five corners and the longest at hot. A scratch copy of the bench at hot, with ``rusage`` after each
analysis, showed where the time went. Each corner ran 16 or 17
transients: one timing run of 1.3 ns, 12 or 13 probes of 4.3 ns and three ten-word runs of 6.3 ns, about
76 ns in all. A probe took 2762 time points (none rejected) and 8672 Newton iterations on 4212
equations in 58 s. Of these, 11 s went to its operating point (1756 iterations), because plain Newton
and dynamic gmin stepping failed there before true gmin stepping converged. Matrix loads took two
thirds of the time and the Sparse factorisation a fifth.

The bench judges the same states as before, and steps the same offsets, with these changes:

- The ten-word run at the lane's offset comes first at each reference current. At 100 uA it also gives
  the capture timing that places the first probes, which a separate 1.3 ns run used to take from the
  same state. Every figure other than the windows is read from it as before.
- A probe pauses after each of the first four samples of line 3 and ends once every line has failed,
  because more symbols cannot turn a failed line into a pass. A probe that ends early prints the
  errors counted so far. Probes stop at 4.2 ns, just after their last sample at 4.194 ns.
- Every run after the first at a corner starts from the first run's bias (vbh, vbn, vbq and vcas as
  nodesets). At hot the operating point then converges by dynamic gmin stepping in 1125 iterations in
  place of 1524.
- The deck solves on KLU. On the probe below it took the same 2762 time points and 8709 iterations as
  Sparse, gave the same 48 sample levels to six digits, and took 18 % less CPU.
- The stimulus is made of B-sources of time with the old waveforms, so the clock and data corners no
  longer set breakpoints. A pause now sets a breakpoint of its own, which is why only four are kept.
- The time-step ceiling is 2.5 ps in place of 2 ps.

The ceiling and the stimulus were checked on the most marginal probe of the run on 463e8e8 (hot, 95 uA,
150 ps), which fails with one error a line. The table compares its 48 sample levels with those of the
old settings. All runs are scratch copies at hot beside other jobs, so their CPU figures scatter by a
few percent, and the time points and levels are the better measure.

.. list-table::
   :header-rows: 1

   * - Solver, stimulus, ceiling
     - Errors on l0 to l3
     - Largest level change
     - Time points
     - Transient CPU
   * - Sparse, pwl and pulse, 2 ps (before)
     - 1 1 1 1
     - (reference)
     - 2762
     - 50.0 s
   * - KLU, pwl and pulse, 2 ps
     - 1 1 1 1
     - 0
     - 2762
     - 42.0 s
   * - KLU, pwl and pulse, 2.5 ps
     - 1 1 1 1
     - 0.09 mV
     - 2250
     - 32.4 s
   * - KLU, pwl and pulse, 3 ps
     - 2 1 2 2
     - 349 mV
     - 1952
     - 29.0 s
   * - KLU, B-sources, 2.5 ps
     - 1 1 1 1
     - 0.30 mV
     - 1728
     - 28.0 s

A 3 ps ceiling flips a symbol of this probe, so the bench stays at 2.5 ps. The capture timing that
places the first probes, before it is rounded to 5 ps, moved by at most 0.009 of a step between the
old settings and KLU at 2.5 ps at the five corners, and no guess crossed a step.

The table gives ``signoff sim signoff/lane.toml retimer --corner C`` at each corner (schematic), run one
at a time while other jobs kept the machine's load at 7 to 8 on eight cores, about as in the sign-off
run. Before is the wall time of the bench in the run on 463e8e8, where its single ngspice thread ran
beside seven other jobs. Without the B-sources and the ceiling of 2.5 ps, with the other changes, the bench
took 623 s at tt and 631 s at hot.

Kickback bench run time
-----------------------

A scratch copy of the calkick deck of the run on 463e8e8 (tt, ngspice alone on one core, ``rusage`` after
each analysis) took 773 CPU s. Each of the five kickback runs (eight comparisons, 1,537 ns) took about
105 s for 2,850 time points, of which the 1 ns step ceiling set about half. Each of the ten step runs took
about 20 s. Every run's operating point took 8.5 s of that, because Newton fails alone and dynamic gmin
stepping then needs about 550 iterations.

The bench now differs in four ways, and the step runs keep their 1 ns ceiling and the logic's timing:

- The kickback runs hold three comparisons in place of eight. The first starts from DC and reads zero.
  From the second on, the ladder side at the edge repeats: at slow, fine code 16, comparisons 2 to 8 read
  0.0622 to 0.0626 mV with the old settings, and comparisons 2 and 3 read 0.06240 and 0.06239 mV with a
  250 ps ceiling.
- Their step ceiling is 2 ns. In a three-comparison run at slow, fine code 16, the ladder side and the
  comparator input read 0.06240 and 0.05435 mV with a 250 ps ceiling, 0.06234 and 0.05433 mV with 2 ns,
  and 0.06195 and 0.05364 mV with 4 ns.
- The kickback readout's window ends at the edge, as the step readout's does. The old window reached
  1 ps past the edge and took any time point that fell there, with the clock's feedthrough in it (note
  "Kickback on the ladder side", where the window was kept). At tt, fine code 16, the old bench had points
  at the third edge and 0.15 and 0.46 ps after it, reading 0.0464, 0.0486 and 0.0569 mV, and printed
  0.0569 mV. Such points come and go with any change of time step, so the old figures could not be kept by
  any faster setting. At slow they read up to 0.029 mV above the edge.
- The operating points go straight to gmin stepping in steps of 100 (``option noopiter gminfactor=100``).
  Each takes 5 s in place of 9, and the tap's operating point agrees to 0.1 uV.

The kickback rows are compared with a scratch copy of the old bench at slow with only its window ended
at the edge (1 ns ceiling, eight comparisons). At every fine code the new bench reads within 0.0003 mV of
it on both rows (0.06240 against 0.06256 mV and 0.05442 against 0.05469 mV at fine code 16). At hot the
same copy read 0.0015 to 0.0018 mV at fine code 16 from the second comparison on (0.00177 mV now), where
the old window had read up to 0.040 mV, so the old figure of 0.048 mV at hot was the feedthrough. The
tolerance taken is 0.001 mV, 1 % of the rows' limit, which is above the 0.0004 to 0.0008 mV that the old
settings scatter between comparisons that should read alike. The step row is within 0.00001 mV of the
run on 463e8e8 at every corner.

``signoff sim signoff/lane.toml calkick --corner C --out build/signoff/calkick_C`` (schematic), beside the
run on 463e8e8 (old window, wall time on eight shared cores). The CPU time now was taken while other
simulations shared the machine, and the old deck took 773 CPU s at tt alone:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - Now (CPU)
     - Change
   * - tt
     - 1057 s
     - 416 s
     - -61 %
   * - slow
     - 1082 s
     - 519 s
     - -52 %
   * - fast
     - 1345 s
     - 555 s
     - -59 %
   * - cold
     - 1358 s
     - 587 s
     - -57 %
   * - hot
     - 1645 s
     - 481 s
     - -71 %
   * - all five
     - 6487 s
     - 2559 s
     - -61 %

At every corner each reference current stepped the offsets of the run on 463e8e8, each line passed or
failed there as before, and every window figure is the same. Time figures agree within 0.35 ps, about
a seventh of the ceiling, which is how closely a crossing between time points 2 or 2.5 ps apart is
placed. Voltage figures agree within 2 mV, the change of a peak read from time points 2 or 2.5 ps
apart. Neither exceeds 2 % of the margin of any retimer row. Every retimer row is met at every corner.

     - Ladder side (mV), before and now
     - Comparator input (mV), before and now
     - First decision after a step (mV), before and now
     - Time (s), wall before, CPU now
   * - tt
     - 0.0712, 0.0465
     - 0.0401, 0.0398
     - 0.00217, 0.00217
     - 1,118, 301
   * - slow
     - 0.0917, 0.0624
     - 0.0546, 0.0544
     - 0.01063, 0.01063
     - 1,041, 300
   * - fast
     - 0.0803, 0.0354
     - 0.0306, 0.0306
     - 0.00091, 0.00091
     - 974, 286
   * - cold
     - 0.0853, 0.0502
     - 0.0426, 0.0421
     - 0.00999, 0.00999
     - 961, 339
   * - hot
     - 0.0479, 0.0018
     - 0.0020, 0.0019
     - 0.00282, 0.00281
     - 946, 344

Front-end bench run time
------------------------

A scratch copy of the calfront deck of the run on 463e8e8 (tt, alone on one core, ``rusage`` at each
section) took 339 s of ngspice time. The comparator's 78 runs took 228 s of it, at about 1,200 time points
each, because the 50 ps ceiling sets the step through all of their 58 ns. The 32 sweeps of the power states
took 105 s, with 121,000 Newton iterations and 133 rounds of gmin stepping, and the rest took 6 s.

The search runs, 72 of the 78, now end 9 ns after the second edge and read the decision at 8 ns, in place
of 25 and 24 ns. They keep their 50 ps ceiling and their first 41 ns, so a decision can change only if
it takes longer than 8 ns, ten times the slowest decision 0.5 mV past the flip (0.84 ns at cold). The six runs
0.5 mV past the flip keep their 25 ns for row ``calfront_decision``.

Two other changes were tried and not kept. A 100 ps ceiling in the comparator runs halved their time
points, but at fast with the pads at vcc - 0.1 V the search took another path from its seventh step on,
as the flip moved by more than 0.3 mV. Larger gmin steps (``option noopiter gminfactor=100``) made the
power-state sweeps slower at tt (159 s against 105 s), because dynamic gmin stepping then failed and fell
back to true gmin stepping with vdd off, and ``noopiter`` alone took 127 s.

``signoff sim signoff/lane.toml calfront --corner C --out build/signoff/calfront_C`` (schematic) read every
search decision as the run on 463e8e8 did, and printed every figure to all its digits as that run did, at
all five corners. Its rows read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
     - hot
     - Largest change
   * - Pass window (ps)
     - 240
     - 240
     - 240
     - 240
     - 240
     - 0
   * - Window low at 100 uA (ps)
     - -85
     - -75
     - -90
     - -70
     - -95
     - 0
   * - Window high at 100 uA (ps)
     - 160
     - 165
     - 150
     - 170
     - 150
     - 0
   * - Slot margin (ps)
     - 25.044
     - 27.819
     - 21.007
     - 27.681
     - 22.453
     - 0.03 ps
   * - ck2 edge (ps)
     - 43.45
     - 56.85
     - 35.09
     - 49.20
     - 40.69
     - 0.27 ps
   * - Data setup (ps)
     - 150.59
     - 157.20
     - 146.33
     - 153.87
     - 148.85
     - 0.09 ps
   * - Data hold (ps)
     - 104.64
     - 99.21
     - 107.47
     - 103.05
     - 104.84
     - 0.30 ps
   * - sg13_lv peak (V)
     - 1.2530
     - 1.2074
     - 1.2979
     - 1.2310
     - 1.2949
     - 0.13 mV
   * - sg13_hv peak (V)
     - 1.6875
     - 1.6197
     - 1.7783
     - 1.5145
     - 1.8887
     - 0.10 mV
   * - Tail headroom (V)
     - 0.4766
     - 0.4547
     - 0.5485
     - 0.2703
     - 0.7467
     - 1.04 mV
   * - VBC (V)
     - 0.3335
     - 0.3422
     - 0.3170
     - 0.3408
     - 0.3119
     - 0.92 mV
   * - VCE (V)
     - 1.4928
     - 1.4415
     - 1.5498
     - 1.4382
     - 1.5326
     - 1.34 mV

   * - Corner
     - Loading (%)
     - Sink error (%)
     - Decision (ns)
     - lv peak (V)
     - VCE (V)
     - Time (s), wall before, CPU now
   * - tt
     - 0.1094
     - 0.0858
     - 0.476
     - 1.200
     - 1.512
     - 552, 320
   * - slow
     - 0.1052
     - 0.1754
     - 0.693
     - 1.140
     - 1.477
     - 710, 453
   * - fast
     - 0.1307
     - 0.1848
     - 0.326
     - 1.264
     - 1.559
     - 638, 424
   * - hot
     - 0.1746
     - 0.0189
     - 0.329
     - 1.260
     - 1.568
     - 614, 379
   * - cold
     - 0.0788
     - 0.0519
     - 0.838
     - 1.140
     - 1.457
     - 584, 404

The search runs now hold 878 time points in place of 1,198, which should take about 60 s, near 18 %,
from the bench at tt. The old deck took 337 CPU s at tt in the scratch copy and the new one 320 s, under
different loads from other runs on the machine, so the measured figures scatter as much as the saving.
The power-state sweeps and the comparator's 50 ps ceiling hold most of what is left. The 16-step search at
vcc - 0.1 V resolves 0.6 uV, far below the 0.3 mV by which the simulated flip moves with the time step.

Driver bench run time at hot and cold
-------------------------------------

The driver bench judges its static states with level sweeps and operating points and its transitions with
ten transients, and almost all of its time goes to fresh operating points. The deck sends every operating
point straight to gmin stepping (``noopiter``). A DC sweep starts each point from the last one and falls
back to a fresh operating point only where that fails.

A scratch copy of the hot deck of the run on 463e8e8, with ``rusage`` after each analysis, showed why hot
and cold took two to three times tt:

- At hot (ff, 1.26 V, 105 C) every fresh operating point took 2,400 Newton iterations and 23.5 s.
  Dynamic gmin stepping from 1e-3 S stalled near 3.6e-3 S and fell back to true gmin stepping. The run
  held 75 of them, and every sweep went on from its first point, so a two-point termination sweep took
  25 s.
- At cold (ss, 1.14 V, -20 C) an operating point took about 310 iterations, but the sweeps fell back at
  about half their points, 270 times in the run. A level sweep fell back at 6 of its 13 points, and a sweep
  over three identical states or a 1 uA test step fell back at every point. The corners at 105 C never
  fell back, tt did 139 times and fast 288.

So hot was slow for the cost of one operating point and cold for their number. The bench now changes two
numerical settings and drops repeated analyses, and every state, preset, term code, iref end and power
state of the judgement stays:

- Gmin stepping starts at 3.3e-4 S with steps of up to 30 (``gminfactor=30``). An operating point at hot
  takes about 730 iterations, and at cold 180 to 270.
- The level sweeps step a quarter of a sign (0.125 in vlevel) in place of half. A level sweep at cold then
  falls back at 3 of its 25 points, and 1,430 iterations replace 2,530.
- The self-heating comparison takes its case without self-heating from the static state at the calibrated
  code, which is the same state, so four operating points go.
- The supplies are read from the operating point with every code off, in place of a solve of their own.

The table gives ``signoff sim signoff/lane.toml driver --corner C`` on the extracted output stage (the
rest schematic, as in the sign-off run), one corner a job while other benches shared the machine, beside
the wall time of the sign-off run on 463e8e8 with eight jobs. Fresh operating points are the gmin-stepping
runs in each log.

======  ===================  ============  ===============  ======================
Corner  Wall on 463e8e8 (s)  Wall now (s)  ngspice CPU (s)  Fresh operating points
======  ===================  ============  ===============  ======================
tt      1,086                947           944              139 to 134
slow    981                  684           681              75 to 70
fast    1,645                904           900              288 to 178
cold    1,802                966           962              270 to 166
hot     2,896                825           821              75 to 70
all     8,400                4,326         4,308            847 to 618
======  ===================  ============  ===============  ======================

Every figure that the bench prints stayed within 1e-3 of its value in the run on 463e8e8 (the deck's
relative tolerance), and every row passed at every corner as before. The exceptions are small differences
and leakages. compression_pct moved by at most 0.001 percentage points, under 0.1 % of its margin to the
2 % limit, off_supply_vcc_ma (12 to 32 uA of leakage with a supply off) by up to 1.2 %, and
ifull_error_pct by up to 0.002 points. The closest row, driver_vbc at fast, read 0.3750394 V against
0.375035 V. The transients start from an operating point found along another gmin path, so their figures
move within the convergence tolerance of that point.

The five corners took 4,326 s of wall time in all against 8,400 s, 48 % less, and hot went from the
longest run to the shortest but one. tt gained least. It has few fallbacks to save, and the quarter-sign
steps double its sweep points. A step chosen by temperature would help it, and so would a second look at
why the sweeps at -20 C and 27 C cannot go on from a solved point at all.

Chained static states
   Walking each preset's seven static states (three codes at 100 uA, two at 95 and 105 uA) in one sweep,
   with behavioural sources setting the level, the term code and iref from one swept voltage, cut the
   fallbacks at cold for full swing from about 45 to 10, and the termination codes in one sweep took one
   operating point at hot in place of 16. The states between slots were the problem. With the code bits
   ramped through mid-rail, a fallback there failed gmin, true gmin and source stepping at cold and went
   on to a transient operating point that had not ended after two minutes. With the bits switched in one
   step, the same happened at tt, in the static chain and in the termination chain, although the same
   states solved from a plain sweep, and at hot the static chains fell back 46 times. The bench keeps its
   separate sweeps. The scratch decks are not kept.

Sign-off run after the run-time cuts
------------------------------------

``.ci/run`` on a clean clone of commit 3217301 (empty HOME, eight cores) took 63 minutes and exited 0,
against 108 minutes for 463e8e8. drv_out ended in SIGNOFF PASS. The lane ended in SIGNOFF OPEN with 94 of
its 95 items passed, the one failure being ``pad_capacitance`` (385.8 fF at slow, as before), and its
three faults were caught in 417 s. 175 tests passed. The spec rows took 55 minutes.

The table gives the wall time that each bench took over its corners or samples in the two runs. Both
runs had eight jobs on eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - 463e8e8
     - 3217301
     - Longest corner, 3217301
   * - driver
     - 8,410 s
     - 4,738 s
     - 1,044 s (cold)
   * - power-up
     - 7,411 s
     - 3,766 s
     - 924 s (hot)
   * - retimer
     - 6,487 s
     - 2,802 s
     - 639 s (cold)
   * - calkick
     - 5,040 s
     - 1,905 s
     - 393 s (tt)
   * - lane
     - 5,605 s
     - 3,895 s
     - 909 s (slow)
   * - calfront
     - 3,098 s
     - 2,156 s
     - 513 s (slow)

Every row that passed on 463e8e8 passed again. The lane transient took 193.3 to 298.3 CPU s (row
``lane_cpu``), against 299.6 to 441.2 s. The trained codes and the lane's eyes, bit counts and stress
figures were those of the run on 463e8e8 at every corner. The retimer's window figures and offsets were
the same, and its time and voltage figures moved by at most 0.35 ps and 2 mV, as in "Retimer bench run
time". ``calkick_ref_error`` now reads 0.0018 to 0.0624 mV against 0.0479 to 0.0917 mV, because the
readout ends at the clock's edge ("Kickback bench run time").

``signoff run signoff/lane.toml --release`` on a clean clone of commit e92e54e, which differs from 3217301
only in documents, took 3,675 s and ended in SIGNOFF FAIL (exit 1), as a release run must while a row is
open. 94 of the 95 spec items passed, the one failure again being ``pad_capacitance`` (385.8 fF at slow),
and the three faults were caught. The lane transient took 226.0 to 293.2 CPU s in that run.

Attempts at the pad's capacitance
---------------------------------

Row ``pad_capacitance`` (at most 360 fF a pad at 8 GHz) is missed at every corner, with 360.2 fF at fast
and 385.8 fF at slow in the run of ``.ci/run`` on commit 3217301 (model bench, extracted drv_out). The
return loss row at the pads is met at every corner. The attempts, each recorded in its own section above:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure it gave
     - Section
   * - Main pre-drivers at twice the current, which lowers the Miller share of the main pairs' collectors
     - 17.6 fF less a pad in the scratch decks
     - "Main pre-drivers at twice the current"
   * - Trim branches shortened and trim switches halved
     - 7.9 fF less at term_code 9 in the scratch decks
     - "Smaller trim branches and switches"
   * - Both changes together in the model bench
     - 23.9 fF less at tt and 18.4 fF less at slow, still 8.6 and 26.8 fF over
     - "Runs with both changes"
   * - Pad buses moved over the collectors and the trim branches packed beside the fixed leg
     - wiring from 65.3 to 54.0 fF a pad in the extraction
     - "Return loss on the extracted driver"
   * - Emitter straps lowered away from their collector straps
     - 0.65 fF less on six rows and 2.21 fF more on two, not kept
     - "Couplings of the extraction to vss and the emitter straps"

The split of "Where the pad's capacitance is" shows why the rest is out of reach without a change of
plan. The kit's ESD diodes and the pad model take 183.4 fF, half the budget. The collectors of the 20
driver emitters a pad take 87.2 fF, most of it Miller capacitance set by the swing and tail current that
the swing row needs. The wiring is sized for the current density at fast and cannot narrow. Of what is
left, the trim switches and rppd bodies take about 44 fF, and halving them again would move the
termination further with the pad voltage, which the termination rows hold. A split of the pad's
capacitance (a T-coil or an inductive peaking section between the ESD and the driver) is the remaining
way to the budget, and it is not built.
