Design review
=============

The plan was reviewed before design by readers who had no part in it. Each finding below was worked as a
concrete case at its worst corner, and the architecture was changed to answer it. The table keeps the failing
case, its severity, the fix, and the bench, row or planned test that covers it. The C rows come from a review of the calibration blocks after they were built, by a reader
who had no part in them, and the T rows from a review of the drawn output stage, the calibration and the
logic against their own runs. Rows named ``lane.*``,
``retimer.*``, ``mux4.*`` and ``driver.*`` are sign-off rows of ``signoff/lane.toml``. A test that is not
built yet stands in ``signoff/pending`` under the key given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The four 4 Gb/s lines of a plane all change on ck2, and capturing them on four ck4 phases put one
       capture within 31 ps of a transition (71 ps of demand against a 62.5 ps slot at tt).
     - high
     - Capture all four lines on one ck4 phase at mid-bit, then stagger them with latches on successive
       quarter phases. The ck2-to-ck4 skew budget is 40 ps.
     - Retimer bench: the ck2-to-ck4 offset is swept in 5 ps steps and each capture's pass window is
       printed at every corner (row ``retimer_window``).
   * - DR2
     - One 0.3 mA cml_in drove all ck2 inputs of both retimers (about 0.2 pF, a 200 ps time constant), so ck2
       reached less than half its swing.
     - high
     - A 2.5 mA clk2_buf with 120 ohm loads per plane, at most 12 clock inputs on a node.
     - Retimer bench with the real ck2 path and full fan-out, printing the ck2 10 to 90 % edge (row
       ``retimer_ck2_edge``).
   * - DR3
     - One 1 mA slot pulse per slot drove the selects of six mux4, so its edge (76 ps at slow) was longer
       than a UI and adjacent symbols blended.
     - high
     - Four clk_pulse beside each mux4, and a 3 mA clk_buf per phase.
     - Mux4 bench with its own four pulses and their buffers, printing settling at mid-slot and pulse
       overlap (row ``mux4_settle``).
   * - DR4
     - Emitter-follower pre-drivers left the driver emitters at vcc - 2 VBE, so a conducting driver HBT saw
       1.63 to 1.81 V of VCE at -20 C.
     - high
     - A CML pre-driver whose high level is vcc - 0.7 V.
     - The lane prints the largest conducting VCE of the driver devices and counts overstress at all
       five corners (rows ``overstress`` and ``lane_driver_vce``, and ``driver_vce`` in the driver bench).
   * - DR5
     - sg13_lv sinks on vcc - VBE nodes, a trim PMOS at vcc that a 1.2 V gate cannot turn off, and test sinks
       on the pad all exceeded the thin-oxide limit.
     - high
     - npn13G2 sinks with rppd degeneration under followers, sg13_lv only below the lower emitters,
       sg13_hv trim switches behind a vdd-to-vcc level shifter.
     - Overstress count of the lane at all five corners, and a DC sweep of termination against term_code
       in the driver bench that must be monotonic (row ``driver_term_monotonic``). The calibration
       front-end bench holds the test sinks, dividers and comparator to rows ``calfront_lv_peak`` and
       ``calfront_vce`` with the pads anywhere from 0 to vcc, every code and power state.
   * - DR6
     - A 64-tap ladder and 100 uA test currents resolved neither the termination nor the level trim.
     - high
     - A two-step 64 by 32 ladder (0.2 mV at the comparator), majority of 16 decisions, 2 mA test currents,
       and a model that quantises readings to the real step.

       A two-step search of 11 decisions, each the majority of 16 comparisons, and readings of the same
       pad subtracted so that the offset cancels.
     - Logic bench cases ``rppd_42_ohm``, ``rppd_low``, ``nominal_long``, ``rppd_high``, ``rppd_58_ohm``,
       ``dr9_long_short_long`` and ``lsb_weak`` (termination 46 to 54 ohm on both sides and RLM at least
       0.95). The calibration front-end bench (``calfront``, every corner) holds the comparator's decision,
       the dividers' loading and the sink current to rows, and the model bench trains on the comparator
       offset and noise, divider ratios, sink currents and ladder step that it measures on the blocks at
       its corner. The cal bench (``benches/cal.py``, six mismatch samples at tt, each trained at 99 and
       101 uA on its own measured case, transistors) gave 47.7 to 52.0 ohm on both pads and RLM 0.986 to
       0.999 (rows ``termination_mismatch`` and ``rlm_mismatch``).
   * - DR7
     - A current-adding 8 dB preset drew 21.5 mA and pulled a pad below the driver base, so emphasised
       symbols saturated.
     - medium
     - Constant peak current, at most 16 units on in a plane, with 16 main, 6 post and 3 pre segments.
     - Driver bench with the long preset and a 0 3 0 pattern, printing the peak level against the linear
       sum (row ``driver_compression``).
   * - DR8
     - At constant peak each post step came with a main step, so the de-emphasised level moved 1.56 % of
       full swing per step.
     - medium
     - A 5-bit fine DAC of unit/16 and a code walk that moves one fine step from main to post in both
       planes.
     - Rows ``deemphasis_step``, ``deemphasis_range`` and ``deemphasis_zero`` in the model bench at every
       corner, over the walk that the logic itself steps (``benches/train.py --walk``). The schematic's
       largest step is 0.78 to 0.81 % of full swing, and the walk ends at 8.52 to 8.58 dB.
   * - DR9
     - A level trim found before the preset was overwritten, wrapped or mis-scaled when the preset was
       loaded, while training reported success.
     - high
     - Train termination, then the preset, then the level trim with the preset applied; trim again on
       every mode change; saturate with a flag.
     - Logic bench (row ``logic_bench``), case ``dr9_long_short_long``, which checks the trim's starting
       code, the termination and RLM from the codes on the driver pins after each mode. The fault
       ``trim_wraps`` lets the trim wrap and must fail that row.
   * - DR10
     - 15 mA gave 652.5 mVppd after losses, so a termination half a step low already failed the swing.
     - medium
     - I_full of 16.5 mA.
     - Driver bench prints the FFE-off swing. Planned: swing at slow with term_code one step either side
       of the calibrated code and with mismatch codes (pending ``dr10-swing-steps``).
   * - DR11
     - 160 simulated symbols left 33 for start-up, against about 50 needed.
     - medium
     - 200 symbols with at least 60 before the first compared one.
     - The lane prints its latency and first compared symbol beside the bits row.
   * - DR12
     - The headroom point (2.375 V, -20 C) and the stress point (2.625 V, 105 C) were in no corner.
     - medium
     - Corners cold and hot beside tt, slow and fast.
     - Every row without its own corners runs at all five; the lane bench runs at all five.
   * - R1
     - A tap that is switched off leaves its driver pair with only leakage, so at hot (2.625 V, 105 C) its
       emitters, the drains of the sg13_lv tail segments, rise to about 1.4 V.
     - high
     - A bleed of 2.5 % of the plane current in every driver pair (137.5 uA per LSB fine DAC cell). It was
       removed once thick-oxide tails took over the protection, because it acted as a tap (L1, L2).
     - Driver bench at every corner with pre and post off, printing the largest tail voltage (row
       ``driver_tail_ffe_off``).
   * - R2
     - Sixteen tree branches, each with its own divider that may start in either state, can send symbols
       from different groups.
     - high
     - One divider chain shared by every branch, by clk_ser and by clk_word, whose divider is clocked
       through a gate on the clk_ser rise; the tree bench loads it with the clock inputs and wiring of the
       other 15 branches and with the logic's clock input.
     - Tree bench (``benches/tree.py``) at every corner: one branch on the shared ``ser_chain`` loaded with
       the clock gates of the other 15 branches, rows ``tree_prbs``, ``tree_bits`` and
       ``tree_divider_start`` (every start state of ``ser_div2`` divides), ``tree_word_period`` and
       ``tree_word_lag``.
   * - R3
     - No bench put the extracted driver into the eye, swing and return-loss rows, so 120 fF of wiring
       would pass as 9.0 dB return loss instead of 6.6 dB.
     - high
     - An analog configuration for drv_out, and model and lane benches that include its extracted
       netlist and fail when it is missing or older than the layout.
     - ``signoff run signoff/drv_out.toml`` (DRC, LVS and extraction of the drawn output stage, its
       termination rows). Every bench that holds drv_out simulates its extraction with the HBTs' thermal
       parameters put back.
   * - R4
     - With a preset whose LSB main fine code is 0, the level trim cannot lower the LSB weight and
       saturates, leaving RLM near 0.93.
     - medium
     - Every preset holds its LSB main fine code near 16 (one coarse unit fewer for the same total), and
       the trim is checked in both directions for every mode's preset.
     - Logic bench cases ``r4_near_zero`` and ``r4_near_full`` (long, short, long, RLM at least 0.95 and
       no flag), and ``r4_past_zero`` and ``r4_past_full`` (saturation flag and fine code 0 or 31 in
       both modes).
   * - R5
     - The order of the 64 logic lines into the eight tree branches was not defined, so the link could
       send symbols 0, 8, 16 while every bench passed.
     - medium
     - Input m of branch j takes msb[8m+j] (likewise lsb) and is sent m-th; the logic bench and the tree
       bench use this one map.
     - Logic bench cases ``gearbox_order`` (six random words) and ``prbs7_order`` (three periods against
       the PRBS7 reference), which rebuild the serial order through that map. The tree bench compares its
       branch's line with the PRBS7 plane in that order (rows ``tree_prbs`` and ``tree_bits``), and
       ``tests/test_serial.py`` fails on a rotated or swapped order.
   * - L1
     - With iref at 0, or with vdd late, about 230 sg13_lv devices pass 1.32 V, because the tails that hang
       from emitters and follower outputs rise towards vcc.
     - high
     - Those tails are sg13_hv NMOS on vbh, whole multiples of the 20 um by 0.5 um unit. The bias makes
       vbh from iref with no other supply, and vcas and the mirror cascode's gate from a vcc divider. Every
       current in the bias comes from iref or vcc, so it needs no start-up.

       Every driver tail is an sg13_hv NMOS mirrored from vbh, switched at its gate between vbh and ground by
       sg13_lv devices on vdd. A thick-oxide pulldown on a hold node keeps the tails off while vdd is absent.
     - Rows ``powerup_overstress`` and ``powerup_lv_peak`` at every corner: the power-up bench solves
       three power states and sweeps both supply orders with iref last and a power-down hold over the
       whole lane (row P1 gives the order).

       Rows ``retimer_hv_peak``, ``retimer_tail_headroom``, ``mux4_hv_tail``, ``mux4_tail_headroom``. Lane
       operating points with iref at 0, vdd at 0 and vcc at 0 at hot and cold (scratch decks, schematic):
       no CML or bias device past its limit. The power-up bench of the lane covers the ramps.

       Driver bench power states (iref, vdd and vcc each absent, every code off and on) at every corner:
       rows ``driver_tail_hv``, ``driver_pre_tail_hv`` and ``driver_lv``. The lane's power-up bench covers
       the rest of the lane.

       The power-up bench finishes at every corner in 6 to 13 CPU minutes, and no sg13_lv device passes
       1.32 V in any state (1.14 to 1.26 V, the vdd level). The cml_in cascodes, the sink bias helper and
       replica and the pre-driver sinks no longer pass 1.6 V (design notes, "Cascode reference with iref
       low" and the notes after it). The follower and tail sinks of clk2_buf, clk_buf and clk_pulse, 52
       npn13G2 devices that passed 1.6 V on the first points of each iref ramp at every corner but cold, are
       now sg13_hv NMOS on vbh. The power-up bench then counts no device past its limit at tt, slow, fast
       and hot (design notes, "Clock sinks while iref comes up"). In the sign-off run of ``.ci/run`` on
       commit 0616cc0 the power-up bench counted no device past its limit at any corner, with 1.14 to
       1.26 V as the largest sg13_lv voltage and 268 to 686 CPU s a corner.
   * - L2
     - With the post tap off the bleed flows through its pair, 0.43 dB of de-emphasis.
     - medium
     - The bleed is removed. A tap with code 0 has its source gates at ground and carries no current.
     - Row ``deemphasis_zero`` in the model bench at every corner, from the whole driver at the first code
       of the logic's walk (post off). With the bleed removed the schematic gives at most 2e-5 dB.

       Driver bench at every corner (the post tap's emitter floats with FFE off, figure ``vds_mpost_v``).
   * - L3
     - A half-swing preset raised the conducting VCE to about 1.64 V at cold, and term_code 0 added 25 mV.
     - high
     - 8 dump segments a plane on a common-mode pair whose bases take the main pre-driver's mid level, so
       16 units are always on in a plane. The pre-driver high level is about 0.5 V below vcc.
     - Driver bench at every corner with full swing, half swing, one dump unit and the long preset at
       term_code 0, calibrated and 15: row ``driver_vce`` (all states) and ``driver_vbc``.
   * - L4
     - The retimer and mux4 benches ran at 100 uA only.
     - high
     - Both benches alter iref to 95 and 105 uA in the same deck and print every figure as its worst over
       the three currents (the retimer repeats its window search from the 100 uA edges).

       Thick-oxide tails (L1), whose limit is 3.6 V. iref's tolerance for the calibration is stated
       separately (A1).
     - Rows ``retimer_window``, ``retimer_vbc``, ``retimer_vce``, ``retimer_lv_peak``, ``mux4_settle``,
       ``mux4_vce``, ``mux4_vbc``, ``mux4_swing`` at every corner.

       Driver bench at every corner with iref at 95, 100 and 105 uA: figures ``vce_max_iref95_v``,
       ``vce_margin_iref105_mv``, ``tail_margin_iref95_mv`` and the rows ``driver_vce`` and ``driver_tail_hv``.
   * - L5
     - Self-heating was off, and a design note claimed under 10 mV of VBE for the main pair.
     - medium
     - drv_out takes a selfheat parameter and a start rise for each pair. The driver bench measures the
       static and the average rise, and the lane starts its driver devices at the average rise.
     - Driver bench at every corner: VCE, swing and tail voltages with and without self-heating, and
       ``dtemp_mmain_k`` and the other average rises.
   * - L6
     - clk2_buf saturates at slow, with the base-collector junction of its conducting device forward biased
       by about 0.77 V.
     - medium
     - Resize clk2_buf so that a conducting HBT keeps VBC at or below 0.4 V.

       Two-emitter pair, 24 hv units, pair bases 0.12 V below the follower outputs, and a shift of one
       diode VBE in place of 300 ohm, so the ck2 high level follows the data emitters of the latches below
       it (their clock devices reached 0.44 V at fast). cml_latch and cml_mux2 loads of 300 ohm in place of
       380 ohm and tails of seven hv units (0.23 V swing), and eight emitters in the diode above the bias's
       beta helper (design notes, "ck2 levels and VBC in the retimer"). clk_pulse is a single-level gate
       with both clocks at H level and its load at vcc, so a conducting input device sees only its 0.27 V
       swing (design notes, "Base-collector forward bias in clk_pulse").
     - Row ``lane_vbc`` at every corner: the lane prints the largest VBC of an HBT carrying over 1 % of
       its tail (``measure/stress.py``, with tests).

       Rows ``retimer_vbc`` and ``mux4_vbc`` (largest VBC of a conducting HBT, at most 0.4 V).

       mux4 reaches 0.33 to 0.37 V over the five corners, set by its data pairs, and the retimer 0.318 to
       0.345 V (mux4 and retimer benches, ``signoff sim``, schematic). The lane reaches 0.332 to
       0.368 V over the five corners on the trained codes (lane bench, ``signoff sim``, schematic).
   * - L7
     - Lines changed before their slot s+2 opened, and the lane's offset was not checked against the
       capture window.
     - medium
     - An rppd in each retimer clock line delays the retimer's ck4 domain by about 25 ps. The retimer bench
       measures the slots at a real main mux4 and the window against the lane's offset (50 ps, ck4_0 after
       ck2).
     - Rows ``retimer_line_slot`` (at least 10 ps inside the slot), ``retimer_offset_early`` and
       ``retimer_offset_late`` (at least 40 ps).
   * - L8
     - The lane took 708 CPU seconds alone at tt against 600, ``make lane`` exited 1 because the model
       agreement was not printed, and the fixed term_code 8 hid 20 mV of VCE at cold.
     - medium
     - A transient on KLU from a first solve, with a 3 ps ceiling chosen against a 1 ps run, and the lane
       on the codes that the logic finds at its corner through the model bench.
     - Row ``lane_cpu`` at every corner (transient CPU, with the operating point printed apart), the 1 ps
       comparison in the design notes, and row ``model_agreement``. The lane's stimulus has no breakpoints
       and its ceiling is 4.5 ps, checked against a 1 ps run of the present circuits at cold (design notes,
       "Stimulus without breakpoints" and "A coarser ceiling for the lane transient"). In the sign-off run of ``.ci/run`` on commit 0616cc0 the lane ran on its trained
       codes with no bit error at every corner, the model agreed within 5.9 to 10.2 %, and the transient
       took 186 to 232 CPU s with eight jobs sharing eight cores, so every lane row is met and ``make
       lane`` exits 0 at tt. The CI machine's run on commit 20f38ec read 445.5 to 638.7 s and missed the
       600 s at two corners. The PRBS run now holds the calibration ladder's tap by a source and checks the
       ladder's devices in the first solve (design notes, "Sign-off run on the CI machine and the lane's
       held ladder"), and the run of ``.ci/run`` on commit 3217301 read 193.3 to 298.3 s.
   * - A1
     - iref 5 % low makes the test current 1.90 mA, so a 100 mV drop reads 52.6 ohm and the calibration
       lands about 5 % high.
     - high
     - iref within 1 % from the host's reference. The model bench builds a case at 99 and at 101 uA, in
       which the pad currents follow the tails measured at that iref and the sink currents are the test
       sinks' own at that iref, and trains on each.
     - Rows ``termination_iref99`` and ``termination_iref101`` (model bench, both sides, 46 to 54 ohm,
       every corner), and row ``termination_mismatch`` of the cal bench, which trains each of six mismatch
       samples at 99 and at 101 uA: 47.7 to 52.0 ohm at 99 uA and 47.7 to 51.0 ohm at 101 uA. The model
       bench gave 50.3 to 50.9 ohm at 99 uA and 48.9 to 50.0 ohm at 101 uA over the five corners in the
       sign-off run on 0616cc0, before the calibration blocks were built.
   * - A2
     - A series sg13_hv switch at a vdd-level gate has no overdrive at cold.
     - high
     - The CML blocks and the bias use no series switch. Every tail is a plain hv source on vbh.

       No series switch: each hv source's gate is switched. The sources themselves still load the emitter
       node (1.12 pF on the MSB main emitter at cold), which the bench's transients include. The pre-driver
       follower sinks are plain hv sources on vbh as well.
     - Netlists of circuits/ (no switch in the CML cells).

       Driver bench at every corner: each tail's drain voltage (``vds_mmain_v`` and so on), I_full against
       its 48 LSB units (``ifull_ma``, ``unit_current_ua``) and the swing at full and half current.
   * - A3
     - At hot with iref at 0, the tail drains of mux4, clk_pulse, cml_latch, cml_mux2, drv_pre and
       clk2_buf sit near 1.87 V with their gates at 0.
     - high
     - sg13_hv tails sized for VDS,sat of 0.2 V at cold, or a clamp that needs no bias.

       hv tails as in L1. Each cml_in drain has its own 40 kohm rhigh to vss, so its cascode carries 15 to
       37 uA in every state, and vcas comes from vcc, so with iref at 0 that cascode holds 1.32 to 1.48 V of
       VCE. The largest sg13_lv voltage with vdd at 0 is 1.01 V at cold to 1.15 V at hot, on a cml_in input
       device (power-up bench).
     - Row ``powerup_lv_peak``, the largest terminal voltage of any sg13_lv device in the whole lane over
       every power state and sequence.

       Row ``retimer_lv_peak`` and the lane power-state operating points of L1.
   * - A4
     - A 5 ns thermal time constant and a 1 us bias settling cannot fit a 12.5 ns record, and a 1 ps
       ceiling doubles the steps of a run that is already over budget.
     - medium
     - The lane starts each driver HBT at its PRBS-average temperature through dtemp, from a first solve,
       and the ceiling was chosen once against a 1 ps run.
     - ``lane.cpu_s`` and ``lane.op_cpu_s`` printed by the lane, ``lane.driver_rise_max_k`` beside them,
       and the comparison recorded in the design notes.
   * - A5
     - The energy table understated the lane by 47 % (400 mW measured against 271 mW).
     - medium
     - The lane bench sums the supply power of the lane's blocks (bias, both retimers, FFE, driver), each
       on supplies of its own at one static state of the trained codes, at tt.

       The hv reference sits at 0.38 to 0.47 V of drain, near the tails' drains, and every block keeps its
       first current. Block currents at tt are recorded in the design notes.
     - Lane bench figure ``block_power_mw`` at tt (372.8 mW from the schematic: bias 2.4, each retimer
       87.9, FFE 123.7, driver 70.8, made by the model bench before the run moved), beside the lane bench's
       ``power_mw``. The model bench now sums every leaf cell on supplies of its own with the 16 tree
       branches and the divider chain from the tree's own run, and prints ``model.energy_pj_per_bit`` at
       tt (row ``energy``, 11.67 pJ/bit in a ``signoff sim`` run before the tree's retiming flip-flop).

       Block power sum against the lane's supply power at tt, both in the lane bench.
   * - C1
     - The ladder tap reaches the comparator through 4.7 to 67 kohm (fine codes 0 to 16, tt and cold) and
       11.25 kohm of matched rhigh into about 0.15 pF, so the reference side settles with a time constant
       near 12 ns while the logic leaves 16 ns between decisions. At tt, coarse 32, four decisions at the
       logic's timing left the reference 0.7 mV (fine 0) to 21.7 mV (fine 16) above its DC value, and an
       emulation of the logic's reading on the tt case with those shifts trained 45.15 ohm at vcc 2.51 V.
       The calfront bench and the model's block deck drive the comparator from a 1 kohm stand-in for the
       tap, where the shift is 0.08 mV.
     - high
     - Fixed in the logic. A comparison takes 24 cycles of ``clk_word`` with ``cmp_clk`` high for two, so
       176 ns pass between the precharge kick and the next decision, and the reading limits grew six
       times. At the first timing neither 0.6 pF hold capacitors (11.4 mV) nor an ideal buffer at the
       tap, which left 0.16 mV on both inputs, brought the ladder side under 0.1 mV (design notes,
       "Kickback on the ladder side").
     - Bench ``calkick`` (``benches/cal_kick.sp``, tx_cal with the real bandgap and ladder at the logic's
       timing), rows ``calkick_ref_error`` and ``calkick_input_error`` at every corner: 20.4 to 22.9 mV
       at the first timing, and at most 0.062 mV on the ladder side and 0.054 mV at the comparator's
       input now, both read at the clock's edge (run of ``.ci/run`` on commit 3217301). The logic bench
       checks the new timing.
   * - C2
     - The logic's fixed TERM_TARGET of 444 codes assumes 2 mA of test current, and the sinks give 1.911 to
       2.080 mA away from tt (row ``calfront_sink_error``). With the measured ratio and step, 444 codes
       land on 52.71 ohm at slow and 99 uA and on 47.44 ohm at hot and 101 uA, before the trim step,
       quantisation and ladder terms.
     - medium
     - The sink mirror's drain must follow the hv reference's drain voltage, which needs that voltage or a
       copy of iref from the bias. A drain amplifier in cal_sink on a new bias port ``vdh`` (the hv
       reference's drain) met the row at every corner (0.08 to 0.57 %) and passed a review by scratch
       decks (phase margin 85 to 96 degrees, offset worth about 0.15 % of the sink), but with it the
       power-up bench's full-supply sweep failed at fast, so it was taken out (design notes, "Drain
       amplifier in the test sinks"). The sinks now have hv cascodes on a bias port ``vcg``, which a
       two-unit replica of the hv reference and a cascode diode make without a loop (design notes,
       "Cascode gate from a replica of the hv reference").
     - Row ``calfront_sink_error`` at every corner (met, 0.02 to 0.19 %), the power-up bench at every
       corner (met), and the model bench's rows ``termination_iref99`` and ``termination_iref101`` at
       every corner with the measured blocks (met at every corner, 48.78 to 51.10 ohm, in ``signoff sim``
       runs of the model bench after the pad changes).
   * - C3
     - The cal bench trains each sample on its own dividers, sinks, termination and pad currents, but with
       the comparator's offset at 0, its noise at the tt figure of the calfront bench and the ladder as a
       straight line between its end codes, so neither the sample's ladder INL nor C1 reaches
       ``cal.rterm_ohm``. The coarse unit's mismatch was estimated at about 0.28 % of a 222-code drop
       (1 sigma), against the 0.5 % ladder budget.
     - medium
     - The cal bench now reads the sample's ladder through its tap port at every coarse code and at fine
       code 31 of the top two, in the same ngspice run, and the case carries the sample's tap at every
       code (design notes, "Ladder table of the sample"). Sample 1's taps stood up to 0.26 mV off the
       straight line. The comparator's flip is not read yet, because each decision needs a transient of
       the whole sample (design notes, "Comparator flip in the sample's run"), so the offset stays 0.
     - Pending ``c3-sample-readout`` for the comparator's flip. The sample's ladder reaches rows
       ``termination_mismatch`` and ``rlm_mismatch``, which run six samples at tt only, and the recorded
       ``make cal-corners`` runs six at slow and six at fast outside CI. Every one of these trains with the
       comparator's offset at 0.
   * - C4
     - At fast, a vcc ramp of 10 ns lifted vref to 1.412 V and one of 100 ns to 1.329 V, past 1.32 V on
       the ladder's switches.
     - medium
     - The datasheet requires vcc to rise in 2 us or more. A weaker start-up kick removed the overshoot but
       raised a VCE to 1.636 V at cold, so it was not kept.
     - Row ``calref_startup`` on a 2 us ramp at every corner. Faster ramps are not covered by a row.
   * - C5
     - After a code change the ladder side at the comparator settles through the tap's 5 to 67 kohm and
       11.25 kohm of rhigh with a time constant of 17.2 ns (tt) to 20.6 ns (cold), and the logic raised
       ``cmp_clk`` for the first comparison of a decision 48 ns (6 cycles, LADDER_DEFAULT 4) after the
       change. A step from coarse 16 onto fine code 16 of coarse 32 (528 codes, more than the search's
       largest of 512) left the ladder side 7.58 mV off at tt at that decision. Row ``calref_settle`` reads the tap without cal_sense behind it.
     - high
     - Fixed in the logic. LADDER_DEFAULT is 22, so the first comparison comes 24 cycles (192 ns) after a
       code change, where slow and cold need 19. A reading takes 4.2 % longer, and the time-outs keep
       their values (design notes, "Kickback on the ladder side").
     - Row ``calkick_code_step_error`` (bench ``calkick``) at every corner: 7.58 mV at tt with 4 cycles,
       at most 0.012 mV now. The logic bench checks the new default.
   * - P1
     - With vdd up and iref applied before vcc, every tail conducts while vcc rises. At cold, in a sweep of
       vcc from 2.375 V to 0 with vdd and iref up, 12 pre-driver HBTs conducted about 10 uA at 1.615 V of
       VCE as vcc passed 1.63 V, their emitters at ground and their collectors near vcc (power-up bench,
       schematic with the extracted output stage). A sweep of vcc, then iref, then vdd lost its solution at
       slow at vdd 0.75 V, and a fresh operating point there failed, so that order was not shown safe.
     - medium
     - iref must come after both supplies and go before either, and the datasheet gives the order. A
       vcc-good gate on the bias that holds vbh at ground until vcc passes about 2 V would allow iref
       before vcc; it is not built.
     - Rows ``powerup_overstress`` and ``powerup_lv_peak``. The bench sweeps both supply orders with iref
       last and the power-down hold, and solves full supply, iref at 0 and vdd at 0 with iref up. The
       excluded orders are not covered by a row (pending ``powerup-iref-order``).
   * - T1
     - The logic drives the pad drop over the test current to a fixed 444 ladder codes, so the test
       current's error and the sense dividers' ratio error go into the calibrated resistance one for one.
       The sink mirror's drain sat 118 to 150 mV from the hv reference's (4.44 % low at slow, 4.06 % high
       at hot), and one mismatch sample's p divider read -2.25 % (rhigh units of 1 x 3.3 um). Stacked, slow
       at 99 uA with a +2.3 % draw gives 54.0 ohm and fast at 101 uA with a -5.7 % draw about 45 ohm.
     - high
     - The sinks have hv cascodes on a bias port ``vcg``, made by a replica of the hv reference, so every
       mirror drain sits at the reference's drain voltage (design notes, "Cascode gate from a replica of
       the hv reference"). The dividers are 18 rhigh units a side, 8 x 14.67 um with a 3.5 x 6.27 um unit
       at the pad, 0.39 % of ratio at three sigma in a 900-sample Monte Carlo at tt (design notes, "Sense
       divider matching").
     - Row ``calfront_sink_error`` at every corner (0.02 to 0.19 %), the model bench's ``termination``,
       ``termination_iref99`` and ``termination_iref101`` at every corner, ``termination_mismatch`` over
       six samples at tt, and ``make cal-corners``, which holds six samples at slow and six at fast to
       the same rows (recorded in the design notes, "Cal bench at the slow and fast corners").
   * - T2
     - Pad p is read at symbol 0, where it carries the full main current and the test current, and at cold
       its first reading lands 11.6 mV above the ladder's bottom at the comparator. rppd 4 to 6 % high, a
       -12 mV comparator offset, or iref +1 % with a -2 % divider puts it under range, and the logic
       retries an under-range reading until its time-out.
     - high
     - The logic reads txp at symbol 3 and txn at symbol 0, where each carries the small current. A reading
       at either end of the ladder is a decision of the search (under the ladder the code is too high, over
       it too low) and such a code is never kept. A search that reads no code inside the ladder starts
       again until the time-out, so an out-of-range ladder still ends in term_timeout.
     - Project row ``term_read_margin`` (at least 30 mV, the smallest distance of a visited termination
       reading to either end of the ladder) at every corner: 104.8 mV at cold and 166.5 mV at tt in
       ``signoff sim`` runs of the model bench. Logic bench cases ``t2_vcc_low_rppd_high``,
       ``t2_offset_up`` and ``t2_offset_down`` (vcc 2.375 V, rppd 16 % high, comparator offset 5, +15 and
       -15 mV), each held to 46 to 54 ohm.
   * - T3
     - The model bench read return loss at the package balls, where the bond wire tunes out part of the
       pad's capacitance. At the pads it read 6.71 dB at slow and 6.80 dB at cold with about 400 fF a pad.
     - high
     - The row is read at the pads with the package on the channel's side, and the ball figure is a project
       row. The main pre-drivers run at twice the current into half the load, which cuts the Miller share
       of the driver's collectors, and the trim switches are half as wide with shorter branches (design
       notes, "Where the pad's capacitance is").
     - Row ``return_loss`` at every corner (7.25 dB at slow, at least 7.45 dB elsewhere), project rows
       ``return_loss_balls`` and ``pad_capacitance``. The pad stays above its 360 fF budget (pending
       ``lane:spec:pad_capacitance``).
   * - T4
     - Each trim branch fed the pad through one Metal1 strap 0.6 um tall and linked to its switch through
       one Via1 cut at each end, at 2.3 to 2.9 mA/um against the kit's 1 mA/um and up to 1.23 mA a cut
       against 0.4 mA.
     - high
     - The trim path is sized for every branch on at the largest static drop at fast (7.27 mA on the pad
       strap, 3.87 mA in branch 3), with a TopMetal1 pad strap, a via stack at each branch and wider links,
       jogs and drain bars (design notes, "Current density on the trim path").
     - ``tests/test_density.py``, which reads the built GDS and checks 302 sections of the pad buses and
       the trim path against the kit's average rule, with cases of known answer and a missing and a
       garbled GDS. The emitter straps at fast are not covered (pending ``drv-emitter-straps``).
   * - T5
     - The model and lane benches print the training's flags but use its codes regardless, so a training
       that timed out signs off on reset codes.
     - medium
     - A training that ends not done, without a valid termination, or with a time-out, saturation or
       trim_flat flag fails the model, lane and cal benches, which name the flag. The model bench prints
       each flag of its training as a figure (``model.train_*``).
     - ``tests/test_training_flags.py`` runs the model bench's and the cal bench's training step on the
       out-of-range case and expects each to fail naming term_timeout, and the lane bench to pass the
       model's failure on.
   * - T6
     - Before the first preset load the driver codes follow the live preset registers, so a mode write
       during the termination step moves each pad's current by about 1 mA between a side's two readings.
     - medium
     - The training request copies the preset into the applied codes, which hold until the training ends.
       A mode written during it is served after it, with busy held high.
     - Logic bench case ``mode_write_in_termination``: the mode is written 200 us into the termination
       step, every later termination reading sees the long preset, and the training ends done with the
       short preset applied and a termination within 46 to 54 ohm.
   * - T7
     - The logic bench runs only a comparator stuck at 0 in the termination step. preset_timeout can not
       fire, a preset limit of 0 toggles every cycle, and equal level readings end the trim done with no
       flag.
     - medium
     - The trim may end only when the two MSB steps sum to 32 ladder codes or more, or else it sets
       trim_flat and ends not done. PRESET_LIMIT counts cycles, so it can be set below the step's settling
       time. A limit of 0 means no limit, and a preset time-out drops the mode change written during it.
     - Logic bench cases ``comparator_stuck_high``, ``trim_timeout``, ``preset_timeout`` (which also
       checks that the sequencer then stays idle and that a limit of 0 lets a mode change finish),
       ``dead_driver``, and ``reset_in_termination``, ``reset_in_preset`` and ``reset_in_trim``, which
       reset inside each step with the bus inputs held at known values and check every output and STATUS.
       The power-up reset case drives the bus inputs to known values from reset on.
   * - T8
     - The gearbox's clk_word-to-clk_ser path holds only if both clocks come from one source, and the
       static code outputs are combinational decodes that glitch on each trim or walk step.
     - low
     - The driver code pins and the ladder code come from flip-flops. The gearbox's comment and the
       datasheet state that ``clk_ser`` must be declared as generated from ``clk_word``'s source.
     - The logic bench on the registered outputs (every case). The flow bench of the sign-off run times
       the crossing with clk_ser generated from clk_word, rows ``flow_setup_slow`` to ``flow_hold_fast``,
       and the tree bench times clk_word's rise 48 to 76 ps behind clk_ser's (row ``tree_word_lag``).
   * - T9
     - Four statements of the documents differ from the code or the run (the eye plot's title, the
       termination search, the average pad current, the MSB and LSB row order), and C2 and C3 claimed
       coverage by rows that ran at tt only or without mismatch.
     - low
     - Correct each from the code and the run. The eye plot takes its title from the netlists that the lane
       run simulated. The datasheet says that the search keeps the best code tried, gives 8.43 mA as a pad's
       average current over the symbols at cold, and calls the row order an ordering. The C2 row names its
       runs at every corner, and the C3 row says that its rows run at tt only and with no offset.
     - The documents themselves, and the eye plot redrawn from a lane run at tt.
   * - T10
     - At tt the trim moves the LSB main fine code from 16 (RLM 0.9990) to 15 (0.9887), because one fine
       step moves RLM by about 1 % and the readout resolves about 2 %.
     - low
     - Later work, not a repair: read the levels with more resolution so the trim lands within 0.3 % of
       RLM.
     - Rows ``rlm`` and ``rlm_untrimmed`` at every corner and ``rlm_mismatch`` over the samples.
   * - S1
     - The branch's line left its last ``ser_mux2`` on the divided 1 GHz clock, so its delay from ck2
       carried the divider chain and moved 279 ps over the corners (322.6 ps at fast, 601.6 ps at slow)
       against the 200 ps that the retimer's window leaves. At slow and cold each bit left one ck2 period
       later, outside the window.
     - high
     - Each branch ends in a ``ser_retime`` flip-flop on the ck2 fall, so the delay is half a period plus
       three gate stages (342.3 ps at fast to 411.0 ps at slow). The lane bench times one branch at its
       corner and changes its data lines at that delay.
     - Tree bench at every corner, rows ``tree_delay`` (275 to 475 ps), ``tree_prbs``, ``tree_setup`` and
       ``tree_hold``. Lane bench figure ``lane.line_delay_ps``.
   * - S2
     - In short mode at half swing the echo from the package and via at both ends of the short channel,
       10 to 12 UI after each cursor, closes the peak-distortion eye at slow (-6.76 mV against 10 mV).
     - high
     - The short preset keeps 15 of 16 units a plane in the signal (MSB main 12, post 3, dump 1), the
       lowest split that meets the eye at slow (10.23 mV; 14 units gave 9.89 mV). The driver bench holds
       the preset in its static states and transition walk.
     - Reflection bench (``benches/tdr.py``) at every corner with rows ``tdr_rterm_p`` and ``tdr_rterm_n``,
       row ``short_model_eye`` of the model bench at slow, and row ``driver_vce_short`` of the driver bench
       at every corner.
