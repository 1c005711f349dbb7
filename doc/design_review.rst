Design review
=============

The plan was reviewed before design by readers who had no part in it. Each finding below was worked as a
concrete case at its worst corner, and the architecture was changed to answer it. The table keeps the failing
case, its severity, the fix, and the bench, row or planned test that covers it. Rows named ``lane.*``,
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
       sinks are not built yet.
   * - DR6
     - A 64-tap ladder and 100 uA test currents resolved neither the termination nor the level trim.
     - high
     - A two-step 64 by 32 ladder (0.2 mV at the comparator), majority of 16 decisions, 2 mA test currents,
       and a model that quantises readings to the real step.
     - Planned: the cal bench over mismatch samples and logic bench cases with real tap sizes
       (pending ``dr6-cal-bench``).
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
     - Planned: the de-emphasis sweep over the logic's code walk (row ``deemphasis_step``, pending).
   * - DR9
     - A level trim found before the preset was overwritten, wrapped or mis-scaled when the preset was
       loaded, while training reported success.
     - high
     - Train termination, then the preset, then the level trim with the preset applied; trim again on
       every mode change; saturate with a flag.
     - Planned: logic bench cases for a trim near full scale and for long, short and long modes
       (pending ``dr9-logic-cases``).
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
     - A bleed current of about 0.25 % of the plane current in every driver pair.
     - Driver bench at every corner with pre and post off, printing the largest tail voltage (row
       ``driver_tail_ffe_off``).
   * - R2
     - Sixteen tree branches, each with its own divider that may start in either state, can send symbols
       from different groups.
     - high
     - One divider chain shared by every branch and by clk_ser; the tree bench loads it with the clock
       inputs and wiring of the other 15 branches.
     - Not built yet: tree bench (pending ``ser_div2`` and ``r2-shared-divider``).
   * - R3
     - No bench put the extracted driver into the eye, swing and return-loss rows, so 120 fF of wiring
       would pass as 9.0 dB return loss instead of 6.6 dB.
     - high
     - An analog configuration for drv_out, and model and lane benches that include its extracted
       netlist and fail when it is missing or older than the layout.
     - Not built yet: layout of drv_out (pending ``drv_out-layout`` and ``r3-extracted-driver``).
   * - R4
     - With a preset whose LSB main fine code is 0, the level trim cannot lower the LSB weight and
       saturates, leaving RLM near 0.93.
     - medium
     - Every preset holds its LSB main fine code near 16 (one coarse unit fewer for the same total), and
       the trim is checked in both directions for every mode's preset.
     - The hand-chosen presets of the lane bench keep the LSB main fine code at 16. Planned: logic bench
       cases in both directions (pending ``r4-trim-both-ways``).
   * - R5
     - The order of the 64 logic lines into the eight tree branches was not defined, so the link could
       send symbols 0, 8, 16 while every bench passed.
     - medium
     - Input m of branch j takes msb[8m+j] (likewise lsb) and is sent m-th; the logic bench and the tree
       bench use this one map.
     - Not built yet: tree and logic benches (pending ``r5-line-order``). The lane bench already drives
       line j with symbols 8k+j.
   * - L1
     - With iref at 0, or vdd late, the driver emitters (the drains of the sg13_lv tail_seg and idac_fine
       switches) and the pre-driver tails rose to 2.0 to 2.2 V.
     - high
     - Every driver tail is an sg13_hv NMOS mirrored from vbh, switched at its gate between vbh and ground by
       sg13_lv devices on vdd. A thick-oxide pulldown on a hold node keeps the tails off while vdd is absent.
     - Driver bench power states (iref, vdd and vcc each absent, every code off and on) at every corner:
       rows ``driver_tail_hv``, ``driver_pre_tail_hv`` and ``driver_lv``. The lane's power-up bench covers
       the rest of the lane.
   * - L2
     - The always-on bleed of the post tap flowed through its toggling pair, 0.43 dB of de-emphasis with the
       post tap off.
     - medium
     - The bleed is removed. A tap with code 0 has its source gates at ground and carries no current.
     - Driver bench at every corner (the post tap's emitter floats with FFE off, figure ``vds_mpost_v``).
       Planned: ``deemphasis_zero`` in the model bench.
   * - L3
     - A half-swing preset raised the conducting VCE to about 1.64 V at cold, and term_code 0 added 25 mV.
     - high
     - 8 dump segments a plane on a common-mode pair whose bases take the main pre-driver's mid level, so
       16 units are always on in a plane. The pre-driver high level is about 0.5 V below vcc.
     - Driver bench at every corner with full swing, half swing, one dump unit and the long preset at
       term_code 0, calibrated and 15: row ``driver_vce`` (all states) and ``driver_vbc``.
   * - L4
     - At hot an iref 3.5 % low erased the 20 mV margin of the thin-oxide tails, and at cold the conducting
       VCE rose 4 mV per percent of iref.
     - high
     - Thick-oxide tails (L1), whose limit is 3.6 V. iref's tolerance for the calibration is stated
       separately (A1).
     - Driver bench at every corner with iref at 95, 100 and 105 uA: figures ``vce_max_iref95_v``,
       ``vce_margin_iref105_mv``, ``tail_margin_iref95_mv`` and the rows ``driver_vce`` and ``driver_tail_hv``.
   * - L5
     - Self-heating was off, and a design note claimed under 10 mV of VBE for the main pair.
     - medium
     - drv_out takes a selfheat parameter and a start rise for each pair. The driver bench measures the
       static and the average rise, and the lane starts its driver devices at the average rise.
     - Driver bench at every corner: VCE, swing and tail voltages with and without self-heating, and
       ``dtemp_mmain_k`` and the other average rises.
   * - A2
     - An sg13_hv series switch gated at a vdd-level code has no overdrive at cold, and made wide enough it
       adds about 1 pF to an emitter node budgeted at 30 fF.
     - high
     - No series switch: each hv source's gate is switched. The sources themselves still load the emitter
       node (1.12 pF on the MSB main emitter at cold), which the bench's transients include.
     - Driver bench at every corner: each tail's drain voltage (``vds_mmain_v`` and so on), I_full against
       its 48 LSB units (``ifull_ma``, ``unit_current_ua``) and the swing at full and half current.
