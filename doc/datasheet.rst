Transmitter lane datasheet
==========================

The lane sends 32 Gb/s as 16 GBd PAM4. It takes two planes of eight 2 Gb/s CMOS lines, retimes each plane
8:4 in HBT CML on a 2 GHz clock and four 4 GHz phases, multiplexes each FFE tap 4:1 at quarter rate, and sums
six HBT pairs into a 50 ohm termination at each pad. MSB carries 2/3 of the full current and LSB 1/3, so the
pads show the four levels of a Gray-coded PAM4 symbol (MSB = b1, LSB = b1 xor b0, level = 2 MSB + LSB).

Only the output stage (drv_out) is drawn. Every bench that holds it simulates its extraction, and every other
block is a schematic with estimated wire loads. Each table names the run that made its figures and says whether
they come from the schematic, the extracted output stage, the model or the training logic's simulation.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ``dm0`` to ``dm7``, ``dl0`` to ``dl7``
     - in
     - CMOS, 0 and vdd
     - MSB and LSB lines at 2 Gb/s. Line j of a plane carries symbols 8k + j.
   * - ``ck2``
     - in
     - CMOS, 0 and vdd
     - 2 GHz clock. Each retimer has its own receiver for it.
   * - ``ck4_0``, ``ck4_90``, ``ck4_180``, ``ck4_270``
     - in
     - CML, vcc - 0.05 V high, vcc - 0.45 V low
     - 4 GHz phases. ``ck4_0`` and ``ck4_180`` form one pair, ``ck4_90`` and ``ck4_270`` the other.
   * - ``iref``
     - in
     - current
     - 100 uA reference current into the lane, within 1 % (see below).
   * - ``mpre_t0`` to ``mpre_t2``, ``mmain_t0`` to ``mmain_t15``, ``mpost_t0`` to ``mpost_t5`` (and ``l...`` for LSB)
     - in
     - CMOS, static
     - Thermometer segments of each tap, high = on. An LSB unit is 343.75 uA and an MSB unit 687.5 uA.
   * - ``mdump_t0`` to ``mdump_t7`` (and ``ldump_t...`` for LSB)
     - in
     - CMOS, static
     - Dump segments of each plane, high = on. A dump unit is one plane unit, steered equally into both pads.
   * - ``mpre_f0`` to ``mpre_f4`` and the other fine codes
     - in
     - CMOS, static
     - 5-bit binary fine DAC of each tap, LSB = unit/16.
   * - ``term0`` to ``term3``
     - in
     - CMOS, static
     - Termination trim, binary. A high bit turns its branch off, so the resistance rises with the code.
   * - ``cal_en``, ``cal_isink0`` and ``cal_isink1``, ``cal_coarse0`` to ``cal_coarse5``, ``cal_fine0`` to ``cal_fine4``, ``cal_side``, ``cmp_clk``
     - in
     - CMOS
     - Calibration controls from the logic (see Calibration front end). Hold them low when the lane is not calibrating.
   * - ``cmp_out``
     - out
     - CMOS
     - Comparator decision to the logic's synchroniser.
   * - ``txp``, ``txn``
     - out
     - near vcc, 50 ohm to vcc
     - Pads, each with 150 fF of ESD and 40 fF of modelled pad capacitance.
   * - ``vcc``, ``vdd``, ``vss``
     - supply
     - 2.5 V, 1.2 V, 0
     - CML supply, CMOS supply and ground, each +/-5 %.

Signal levels inside the lane
-----------------------------

Data between blocks swings down from vcc by 0.23 V (latches) to 0.3 V (H level). Clock and select inputs of the
lower pairs of two-level gates swing from about vcc - 0.95 V to vcc - 1.25 V (L level), made by emitter
followers on sg13_hv sinks or, for ck2, by a diode shift. The slot pulses take both clock phases at H level. The pre-driver outputs swing down from about vcc - 0.5 V, and a 3 kohm
tap between them gives the mid level that the dump pairs take on their bases.

Every tail that hangs from an emitter or a follower output is an sg13_hv NMOS on ``vbh``, so no bias, supply
order or code can take a thin-oxide device past 1.32 V. The driver's static codes switch each tail source's
gate between ``vbh`` and ground, with no series switch. The follower sinks of the pre-drivers, clock buffers and
slot pulses are sg13_hv NMOS on ``vbh`` too, because an npn13G2 sink passed 1.6 V of VCE while iref came up.
The termination trim uses sg13_hv PMOS switches behind a vdd-to-vcc level shifter.

Power-up and reference current
------------------------------

You can apply vcc and vdd in either order. iref must come after both supplies and must be removed before
either of them falls. To power the lane down, remove iref with both supplies up. With iref up and vcc rising
through 1.6 V, the pre-driver pairs conduct with their collectors near vcc and their emitters at ground,
which takes them past the 1.6 V VCE limit at cold. With vdd absent, a thick-oxide pulldown on a hold node
keeps every driver tail off. The power-up bench (``signoff sim signoff/lane.toml powerup``) solves the lane
at full supply, with iref at 0 and with vdd at 0 (iref up), and sweeps both supply orders with iref last
and a power-down hold.

iref must come from a precision reference within 1 % of 100 uA, because the termination is read as a drop
over a test current that iref sets (at 95 uA the calibration alone would land 5.3 % high). Every device stays
within its limits, and the eye rows hold, with iref anywhere from 95 to 105 uA: the driver, mux4 and retimer
benches run at 95, 100 and 105 uA at every corner, and the model bench calibrates at 99 and 101 uA.

Bias
----

.. list-table::
   :header-rows: 1

   * - Net
     - Use
     - Unit
   * - ``vbh``
     - gates of the sg13_hv tails of every CML gate, the driver segments, fine DACs and pre-drivers
     - ``sg13_hv_nmos w=20u l=0.5u ng=4`` carries iref with its drain 0.4 V below its gate
   * - ``vbn``
     - gate of the sg13_lv tail of the CMOS-to-CML receivers
     - ``sg13_lv_nmos w=4u l=0.5u ng=2`` carries 100 uA, copied from iref through the hv PMOS mirror
   * - ``vbq``
     - no block takes it now that every sink is an sg13_hv NMOS on ``vbh``; the bias still makes it from a
       beta-helped sink replica
     - ``npn13G2 Nx=1`` over ``rppd w=1u l=3u``
   * - ``vcas``
     - cascode bases of the CMOS-to-CML receivers and the test sinks
     - a vcc divider plus one VBE
   * - ``vcg``
     - gates of the test sinks' sg13_hv cascodes, which hold every sink mirror's drain at the hv
       reference's drain voltage
     - a two-unit copy of the hv reference at twice iref with one cascode diode above it, fed from the hv
       PMOS mirror (about 0.2 mA of vcc)
   * - ``vmid``
     - decision reference, vdd/2
     -

No part of the bias needs vdd. Every mirrored current comes from iref, and the cascode reference for vcas
is a vcc divider with a diode fed from vcc through 10.4 kohm, so vcas holds its level with iref at 0. No
start-up circuit is needed.

Timing at the pins
------------------

The lane bench places ``ck4_0`` rising 50 ps after ``ck2`` rising. It changes the data lines where one tree
branch changes its line at the same corner, timed from a short run of the tree inside the lane bench
(342.5 to 411.7 ps after each ``ck2`` rising edge over the corners in the run of ``.ci/run`` on commit 463e8e8). The retimer bench checks its capture window
around 375 ps after the ``ck2`` rise, with at least 95 ps to either edge. An rppd in each retimer clock line delays the retimer's ck4 domain by
about 25 ps, so every retimer line changes inside its slot s + 2. The retimer bench prints the capture window
of every line and the margin from the lane's offset to each of its edges.

Mux4 passes input i during slot i, which starts a fixed delay plus i x 62.5 ps after the ``ck4_0`` pin edge.

FFE presets
-----------

Each plane has 16 main, 6 post and 3 pre segments and 8 dump segments, and the units on in a plane always add
up to 16, so the peak current is the same in every mode. The LSB main tap keeps its fine code at 16 in place of
one coarse unit, so the level trim can move either way. The presets are the reset values of the logic's preset
registers.

.. list-table::
   :header-rows: 1

   * - Preset
     - MSB pre / main / post / dump (units)
     - LSB pre / main / post / dump (units, fine)
   * - long channel
     - 0 / 12 / 4 / 0
     - 0 / 11 + fine 16 / 4 / 0
   * - short channel, 15 of 16 units
     - 0 / 12 / 3 / 1
     - 0 / 11 + fine 16 / 3 / 1
   * - FFE off (first code of the de-emphasis walk)
     - 0 / 16 / 0 / 0
     - 0 / 15 + fine 16 / 0 / 0

The de-emphasis walk moves one fine LSB from main to post in both planes a step, from post off to 5 post
units (long mode), and the logic steps it itself.

Driver figures
--------------

From the driver bench in the run of ``.ci/run`` on commit 0616cc0, with the long channel and the
100 ohm far end as the load and the driver's HBTs self-heated where the row says so. Schematic. Every figure
in the worst-state rows is the worst over iref at 95, 100 and 105 uA, full swing, half swing (8 main and 8
dump units), one dump unit and the long preset at term_code 0, the calibrated code and 15.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
     - hot
   * - Swing, FFE off (mVppd)
     - 835.1
     - 751.9
     - 926.3
     - 846.4
     - 812.2
   * - Swing, half-swing preset (mVppd)
     - 422.6
     - 384.5
     - 467.3
     - 428.7
     - 412.5
   * - I_full against 16.5 mA (mA)
     - 16.64
     - 15.23
     - 18.34
     - 16.73
     - 16.40
   * - RLM untrimmed
     - 0.9986
     - 0.9947
     - 0.9995
     - 0.9983
     - 0.9986
   * - Termination over the trim (ohm)
     - 41.9 to 56.8
     - 47.2 to 62.8
     - 37.3 to 51.3
     - 45.9 to 61.8
     - 38.3 to 51.9
   * - Best code of the bench's sweep (ohm)
     - 9 (49.7)
     - 3 (49.7)
     - 14 (50.0)
     - 5 (50.2)
     - 13 (49.6)
   * - Largest conducting VCE, worst state (V)
     - 1.350
     - 1.299
     - 1.443
     - 1.411
     - 1.219
   * - Largest conducting VBC, worst state (V)
     - 0.211
     - 0.174
     - 0.323
     - 0.220
     - 0.224
   * - Largest sg13_hv tail voltage, any state (V)
     - 2.18
     - 2.12
     - 2.40
     - 2.36
     - 2.29
   * - Drain of the MSB main tail / dump tail / pre-driver tail (V)
     - 1.07 / 0.97 / 0.82
     - 0.96 / 0.84 / 0.81
     - 1.19 / 1.09 / 0.88
     - 0.85 / 0.73 / 0.59
     - 1.32 / 1.23 / 1.10
   * - Driver supply power (mW)
     - 70.4
     - 62.0
     - 80.7
     - 66.8
     - 73.7

The mmain and lmain pre-drivers now run at twice the current into half the load (``drv_pre`` with
``units=2``), which takes about 18 fF of Miller capacitance off each pad and adds 3.0 mA of vcc. The trim
switches are half as wide behind shorter branches. In the driver bench of the run of ``.ci/run`` on commit
93eb7e7 (extracted drv_out), every driver row was met at every corner. That run gave 13.7 to 15.7 mA into the
six pre-drivers, 68.8 to 89.3 mW of driver supply power, a largest conducting VCE of 1.456 V (fast) and a
largest VBC of 0.375 V (fast). The table above predates both changes.

I_full follows the hv reference, whose drain sits near 0.45 V while the driver tails sit at 0.73 to 1.32 V, so
it runs 7.7 % low at slow and 11 % high at fast. The swing at slow still keeps 102 mV above 650 mVppd on the
schematic.

Self-heating
~~~~~~~~~~~~

A static symbol heats the conducting MSB main device by 19.9 K at tt (16.8 K at hot to 22.3 K at cold) and
lowers its VBE by 14.4 mV. Running drv_out with self-heating on raises the swing by 0.3 to 0.7 % and lowers the
largest output-stage VCE by 15 to 20 mV, and leaves the tail voltages unchanged. The lane starts each driver
HBT at its PRBS-average temperature through the instance's dtemp, computed from the pair's power in a first
solve (the MSB main pair starts 8.3 K above ambient at tt).

Output stage layout
-------------------

drv_out is drawn by ``layout/drv_out.py`` (``make layout``) from the kit's PCells, and its extraction is what
every bench holding it simulates. The figures in this section come from ``signoff run signoff/drv_out.toml``
and from ``signoff sim signoff/lane.toml BENCH --corner slow`` on the extraction, with out folders
``build/signoff/layout_BENCH_slow``.

Floorplan
~~~~~~~~~

The HBT pairs stand in eight rows on the centre line, the device on padp to the left and the device on padn
to the right, so the two pad sides mirror each other. From the bottom the rows are mdump, ldump, lpost, mpost,
mmain, lmain, lpre and mpre, so each MSB tap sits in the row next to its LSB tap (dump in rows 0 and 1, post
in 2 and 3, main in 4 and 5, pre in 6 and 7). This is an ordering, not a common centroid, because each pair
lies whole in its own row. The dump capacitors and the vss rail with its substrate ties lie below the array;
the two MIMs stand 1.84 um apart, so that their Metal5 bottom plates, 11.2 um wide side by side over 10.6 um,
keep the 0.6 um space of wide Metal5 lines (rule M5.f) with 0.04 um in hand.
Above each pad bus sit the fixed termination leg, the four trim branches packed beside it and their switches
over them. The four level shifters and the hold transistor lie between the two fixed legs, with the four
switch gate lines above them and the hold rhigh across the top. The cell is 151.0 x 125.8 um (18996 um2).

.. image:: plots/drv_out_layout.png

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Ports
     - Metal
     - Place
   * - ``padp``, ``padn``
     - TopMetal1
     - Pad bus on each side of the array
   * - ``vcc``
     - TopMetal1
     - Plates over the switches and across the top
   * - ``mprep`` to ``lpostn``
     - Metal1
     - Base contact of each HBT
   * - ``mpre_e`` to ``ldump_e``
     - Metal3
     - Emitter strap of each pair, on the centre line
   * - ``mdump_b``, ``ldump_b``
     - Metal1
     - Strap joining the dump pair's bases
   * - ``term0`` to ``term3``
     - Metal2
     - Input of each level shifter
   * - ``hold``
     - Metal2
     - Drain of the hold transistor
   * - ``vdd``, ``vss``
     - Metal1
     - lv PMOS rail of the shifters, substrate-tie rail below the capacitors

Buses
~~~~~

Each strap and via array is sized with the average DC current density of the kit's technology LEF
(``sg13g2_tech.lef``, DCCURRENTDENSITY AVERAGE): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on
TopMetal1, 0.4 mA a cut on Via1 to Via4 and 1.4 mA a TopVia1. The LEF gives no unit for cut layers, so the
figure is read as mA a cut, and it gives no temperature, so the same figures are held at every corner, 105 C
included. The layout rules document on this machine has no current section. Each width is the current over
the rule plus 10 %. A pair's collector and emitter straps carry the whole nominal tail of the pair. The pad
side and the trim path carry the worst static state at fast (rppd at bcs): term_code 0, every branch on, both
main tails at 16 units with fine code 31, both dump tails at 8 units and 2 mA of test current on each pad,
with the far end open. In that state a pad carries 27.0 mA, its fixed leg 19.8 mA and its branches 3.87,
1.94, 0.97 and 0.49 mA (7.27 mA on the shared pad strap), from a DC operating point of tx_driver with the
extracted drv_out. In operation a pad carries far less: over the four symbols at the long preset it sinks
8.43 mA on average in the model bench's case at cold (``signoff sim`` on commit 45c326e) and 8.25 mA in the
linear nominal case of the logic bench. ``tests/test_density.py`` reads the built GDS and checks 302 sections of the pad buses,
the collector stacks and the trim path against the rule at these currents (``layout/density.py``).

.. list-table::
   :header-rows: 1

   * - Bus
     - Metal
     - Width
     - Rule
   * - Pad bus, over the inner end of each collector
     - TopMetal1
     - 2.2 um (33 mA against the worst 27.0 mA)
     - 15 mA/um
   * - Pad strap of the trim branches
     - TopMetal1
     - 1.7 um (25.5 mA against 7.27 mA), with a via stack down to each branch head
     - 15 mA/um
   * - Link from a branch to its switch, branch 3 / 2 / 1 / 0
     - Metal1, with Metal2 jogs for branches 2 to 0
     - 7.96 / 2.2 / 1.1 / 0.8 um, jogs 1.1 / 0.8 / 0.8 um, 8 / 4 / 4 Via1 cuts at each jog end
     - 1 mA/um, 2 mA/um
   * - Drain bar of a trim switch, switch 3 / 2 / 1 / 0
     - Metal1
     - 2.2 / 1.1 / 0.6 / 0.4 um
     - 1 mA/um
   * - Collector strap of a pair's device
     - Metal3
     - tail / (2 mA/um), at least 1.5 um (5.5 um for mmain)
     - 2 mA/um
   * - Emitter strap of a pair
     - Metal3
     - tail / (2 mA/um), at least the 1.55 um emitter contact (5.5 um for mmain)
     - 2 mA/um
   * - Vias of the straps and stacks
     - Via1 to Via4, TopVia1
     - full arrays over each strap
     - 0.4 mA a cut, 1.4 mA a TopVia1

Extraction
~~~~~~~~~~

The extraction holds 424 fF of wiring, 50.8 fF of it on each pad (31.5 fF to vss and 12.9 fF to the emitter
straps under the pad bus), which replaces the 25 fF estimate of tx_driver's collector bus and termination. The schematic's
estimates for the wires from the pre-drivers to the bases and dump taps, and for the emitter wires along the
tail row, stay in tx_driver, because drv_out's ports sit on the HBTs' own contacts. Magic writes each
npn13G2 with its emitter count alone, so ``layout/heat.py`` gives the extracted HBTs back the selft and dtemp
of their schematic instances, and that netlist is drv_out's ``extracted`` view.

At fast with every segment and fine code on, the emitter straps of mpre, mpost, mmain and lmain carry 1.11 to
1.25 times the rule, because the tails run above their nominal currents there. They are not resized yet and
the density check leaves them out (``signoff/pending``, ``drv-emitter-straps``).

The termination bench (``benches/drv_out.sp``) drives the extracted drv_out alone with every HBT off, and
reads each pad's resistance to vcc from a 1 mA step at every trim code. The table gives the worse pad.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Row
   * - Termination at trim code 0 (ohm)
     - 41.74
     - 47.83
     - 36.67
     - at most 49.5
   * - Termination at trim code 15 (ohm)
     - 56.77
     - 62.76
     - 51.26
     - at least 50.5
   * - Rises with every code step
     - yes
     - yes
     - yes
     - both pads

At slow, the lane, model and driver benches on the extraction give the figures below beside the schematic
(the lane bench with ``--schematic`` on the same tree, and the model bench in the run of ``.ci/run`` on
commit 0616cc0). The training found the same codes on both (term_code 3, LSB main fine code 16). Every row
that the three benches print is met at slow on the extraction. In these runs the return loss was read at the
pads with the schematic's pad estimates. The specification's swing and return-loss rows take the extracted
driver (see "Return loss at the pads" below and the results in the README).

.. list-table::
   :header-rows: 1

   * - Figure at slow
     - Extracted drv_out
     - Schematic
     - Bench
   * - Far-end eye height, worst of three (mV)
     - 69.1
     - 75.8
     - lane
   * - Far-end eye width, worst of three (UI)
     - 0.359
     - 0.391
     - lane
   * - Model eye over the same symbols (mV)
     - 68.8
     - 70.7
     - lane
   * - Largest conducting driver VCE in the PRBS run (V)
     - 1.297
     - 1.305
     - lane
   * - Swing with FFE off, trained termination (mVppd)
     - 751.9
     - 752
     - model
   * - Differential return loss to 8 GHz (dB)
     - 7.14
     - 7.76
     - model
   * - Termination over the trim (ohm)
     - 47.2 to 62.8
     - 47.2 to 62.8
     - driver
   * - Largest conducting VCE, worst state (V)
     - 1.299
     - 1.299
     - driver

The pad wiring costs 6.7 mV of eye height and 0.6 dB of return loss at slow. The model bench on the
extraction at tt and hot (out folders ``build/signoff/layout_model_tt`` and ``layout_model_hot``) gives a
return loss of 7.28 and 7.16 dB (7.92 and 7.80 dB on the schematic in the run on commit 0616cc0) and a swing
of 835.1 and 812.2 mVppd, as on the schematic. The power-up bench on the extraction counts no device past
its limits at slow and cold, with 1.14 V on the sg13_lv terminals (``layout_powerup_slow`` and
``layout_powerup_cold``).

Return loss at the pads
-----------------------

Return loss is read at the pads, looking into the extracted drv_out, pad_esd and the calibration blocks at the
trained codes, with the package on the channel's side and the channel lifted off. The model bench drives the
two pads with a differential AC current, reads the worst point against 100 ohm up to 8 GHz, and prints each
pad's capacitance at 8 GHz from the odd-mode admittance. It also reads the return loss at the package balls,
with the package between the balls and the pads, as the project's own figure. Each pad has a budget of 360 fF,
of which the ESD diodes take about 143 fF and the pad model 40 fF. Most of the rest is the driver's collectors,
whose base sits on the pre-driver's load, and the pad's wiring, so the mmain and lmain pre-drivers run at
twice the current into half the load, and the trim switches sit behind their branches at half the width.

.. list-table:: Model bench, extracted drv_out, the run of ``.ci/run`` on commit 93eb7e7
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
     - hot
   * - Return loss at the pads (dB), at least 7
     - 7.47
     - 7.25
     - 7.69
     - 7.45
     - 7.45
   * - Return loss at the package balls (dB)
     - 10.91
     - 10.90
     - 11.05
     - 10.85
     - 11.02
   * - Pad capacitance at 8 GHz (fF), budget 360
     - 371.0
     - 385.8
     - 360.2
     - 371.1
     - 374.7

The pads stay above their capacitance budget at every corner (``signoff/pending``), while the return loss row
is met at every corner.

Block figures
-------------

Schematic, each figure the worst over iref at 95, 100 and 105 uA, from the retimer and mux4 benches in the run
of ``.ci/run`` on commit 0616cc0. Every row is met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
     - hot
   * - Retimer capture window (ps)
     - 240
     - 240
     - 240
     - 240
     - 240
   * - Margin from the lane's offset to the early / late window edge (ps)
     - 135 / 105
     - 125 / 115
     - 140 / 100
     - 120 / 120
     - 145 / 95
   * - Smallest margin of a retimer line inside its slot s + 2 (ps)
     - 25.1
     - 27.8
     - 21.0
     - 27.7
     - 22.5
   * - Retimer ck2 edge, 10 to 90 % (ps)
     - 43.5
     - 56.8
     - 34.8
     - 49.0
     - 40.5
   * - Retimer largest conducting VBC (V), against 0.4
     - 0.333
     - 0.342
     - 0.316
     - 0.341
     - 0.312
   * - Retimer largest sg13_lv terminal voltage (V)
     - 1.253
     - 1.207
     - 1.298
     - 1.231
     - 1.295
   * - Mux4 settled by mid-slot (%)
     - 96.8
     - 94.2
     - 97.7
     - 96.3
     - 96.5
   * - Slot pulse edge (ps)
     - 33.0
     - 44.7
     - 26.4
     - 34.0
     - 35.4
   * - Slot pulse overlap (ps)
     - 12.3
     - 13.4
     - 10.7
     - 13.9
     - 10.5
   * - Mux4 output swing (mV)
     - 310
     - 334
     - 289
     - 321
     - 294
   * - Mux4 largest conducting VBC (V), against 0.4
     - 0.354
     - 0.376
     - 0.336
     - 0.361
     - 0.342

Calibration reference
---------------------

cal_vref is a bandgap at vcc that needs no bias, code or vdd, and cal_ladder divides its output into the
2048 comparator thresholds. Code k = 32 cal_coarse + cal_fine sets the tap to about 0.748 V + k x 0.2 mV, so
the codes span 0.748 to 1.158 V at the comparator, or 1.68 to 2.61 V at the pad through the 0.4444 divider.
The ladder's DC current does not depend on the code. After a code change, the ladder side at the comparator
settles with a time constant of up to 20.6 ns (cold), so allow at least 152 ns before the next comparison. The
logic raises ``cmp_clk`` 192 ns after a code change (LADDER_DEFAULT of 22 cycles of ``clk_word``, then two
cycles to start the comparison), which leaves the ladder side within 0.012 mV of its DC value at that
decision (calkick bench, schematic, every corner, design review C5). The measured step (0.1995 to
0.2003 mV) keeps TERM_TARGET at 444.

.. list-table:: cal_vref ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - ``vref``
     - out
     - 1.20 V
     - Reference for cal_ladder only, which it must always load
   * - ``vcc``
     - supply
     - 2.5 V
     - Draws 0.28 to 0.37 mA with the ladder
   * - ``vss``
     - supply
     - 0
     -

.. list-table:: cal_ladder ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - ``vref``
     - in
     - 1.20 V
     - Top of the string, about 184 uA. Also the switches' n-well
   * - ``c0`` to ``c5``
     - in
     - CMOS, 0 and vdd
     - ``cal_coarse[5:0]``, binary, ``c0`` the LSB
   * - ``f0`` to ``f4``
     - in
     - CMOS, 0 and vdd
     - ``cal_fine[4:0]``, binary, ``f0`` the LSB
   * - ``tap``
     - out
     - 0.748 to 1.158 V
     - Threshold for one comparator gate (about 10 fF). It carries no DC current
   * - ``vdd``
     - supply
     - 1.2 V
     - Decoder only, static leakage
   * - ``vss``
     - supply
     - 0
     -

vcc must rise in 2 us or more, as in the bench. A 100 ns ramp lifts vref to 1.33 V for a moment at fast, past what the
ladder's thin-oxide switches allow, and a 10 ns ramp to 1.41 V.

cal_vref holds 18 devices (five npn13G2) and cal_ladder 947 (726 sg13_lv devices and 221 rppd units),
which ``make ladder`` generates from ``scripts/ladder.py``. With vdd at 0 and vcc up, every segment switch
conducts and vref sits 0.5 to 5.7 mV below its value (1.1924 V at slow), which is harmless because no
reading is made then.

Schematic, from ``signoff sim signoff/lane.toml calref --corner C`` on each corner (ngspice took 64 s at fast
to 82 s at slow). Every row is met at every corner. vref is read with the ladder as its load. The start-up time runs from the start of a 2 us vcc
ramp to vref at 1.17 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
     - hot
   * - vcc current of cal_vref (uA)
     - 312
     - 298
     - 336
     - 277
     - 367
   * - vdd current of cal_ladder (uA)
     - 0.007
     - 0.011
     - 0.015
     - 0.001
     - 0.378
   * - vref with the ladder (V), 1.176 to 1.224
     - 1.1993
     - 1.1981
     - 1.1988
     - 1.2019
     - 1.1972
   * - vref error (%)
     - -0.06
     - -0.16
     - -0.10
     - +0.16
     - -0.23
   * - vref movement over the codes (uV)
     - 0.01
     - 0.36
     - 0.003
     - 0.80
     - 0.28
   * - vref drop against no ladder (mV)
     - 4.14
     - 12.64
     - 1.04
     - 5.23
     - 2.24
   * - Start-up, vdd first (us from the ramp's start)
     - 1.71
     - 1.78
     - 1.64
     - 1.81
     - 1.62
   * - Start-up, vcc first (us from the ramp's start)
     - 1.72
     - 1.80
     - 1.64
     - 1.81
     - 1.63
   * - Code 0 at the tap (V)
     - 0.74842
     - 0.74768
     - 0.74810
     - 0.75005
     - 0.74714
   * - Code 2047 at the tap (V)
     - 1.1576
     - 1.1564
     - 1.1571
     - 1.1601
     - 1.1555
   * - Fine step, mean over the codes (mV), 0.19 to 0.21
     - 0.19988
     - 0.19965
     - 0.19980
     - 0.20031
     - 0.19950
   * - Largest DNL (fine steps), under 0.5
     - 0.167
     - 0.196
     - 0.109
     - 0.322
     - 0.091
   * - Largest INL, end points (fine steps)
     - 0.173
     - 0.204
     - 0.110
     - 0.334
     - 0.121
   * - Settling to half a fine step (ns), under 32
     - 20.1
     - 19.4
     - 17.0
     - 20.5
     - 19.8
   * - Largest sg13_lv terminal voltage (V), at most 1.32
     - 1.202
     - 1.201
     - 1.260
     - 1.204
     - 1.260
   * - Largest conducting HBT VCE (V), at most 1.6
     - 1.311
     - 1.187
     - 1.462
     - 1.285
     - 1.440

Calibration front end
---------------------

``tx_cal`` sits on the pads. Each pad is divided by a matched rhigh divider (ten 2.54 kohm units over eight,
a ratio of 4/9, 45.7 kohm in all), and ``cal_side`` picks one tap for the comparator (0 picks ``txp``). The
units are 8 x 14.67 um, except a 3.5 x 6.27 um unit at the pad, which halves the divider's load on the pad at
8 GHz (about 3.5 fF). The ratio is within 0.39 % at three sigma of the PDK's mismatch (a 900-sample Monte Carlo
at tt). The layout must place the 36 units in one array with the p and n units alternating, so that a
gradient moves both strings alike. The ladder tap reaches the comparator's other input through one
11.28 kohm rhigh unit and a closed switch, which matches the divider's own source resistance. The ladder tap adds 5 to 67 kohm of its own, depending on the fine code, so the
comparator's kickback on the ladder side decays with a time constant near 18 ns. Keep ``cmp_clk`` low for
at least 176 ns before each rising edge, as the logic does. The kickback then moves the comparator's input
by at most 0.054 mV at a decision, and the ladder side by at most 0.062 mV at the clock's edge (calkick
bench, schematic, every corner of the run of ``.ci/run`` on commit 3217301, design review C1). The calibration figures below come from a readout that leaves the kickback out.
``cal_isink`` sinks a test current at both pads at once, from
npn13G2 devices whose bases sit on ``vcas`` over sg13_hv cascodes on ``vcg`` and sg13_hv mirrors on ``vbh``:
one 1 mA unit on bit 0 and two on bit 1, so codes 0, 1 and 2 sink 0, 1 and 2 mA (code 3 sinks 3 mA and is not used). ``cal_en`` low turns
every sink off whatever the code. The StrongARM comparator decides on each rising edge of ``cmp_clk``, and
an SR latch holds ``cmp_out`` until the next decision. The dividers load each pad by about 0.1 % of 50 ohm
at all times, and the model bench's termination includes them.

.. list-table:: tx_cal ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - ``cal_en``
     - in
     - CMOS
     - Enables the test sinks.
   * - ``cal_isink0``, ``cal_isink1``
     - in
     - CMOS
     - Test current code, 1 mA on bit 0 and 2 mA on bit 1, at both pads.
   * - ``cal_coarse0`` to ``cal_coarse5``, ``cal_fine0`` to ``cal_fine4``
     - in
     - CMOS
     - Ladder code, binary.
   * - ``cal_side``
     - in
     - CMOS
     - Pad under test, 0 for ``txp`` and 1 for ``txn``.
   * - ``cmp_clk``
     - in
     - CMOS
     - Comparator clock, high for 16 ns and low for at least 176 ns. A decision is made on the rising edge.
   * - ``cmp_out``
     - out
     - CMOS
     - High when the selected pad's tap is above the ladder tap. Sample it 24 ns after the edge.
   * - ``txp``, ``txn``
     - in/out
     - pad
     - The lane's pads.
   * - ``vbh``, ``vcg``, ``vcas``
     - in
     - bias
     - hv mirror gate, sink cascode gate and cascode base from the bias block.
   * - ``vcc``, ``vdd``, ``vss``
     - supply
     - 2.5 V, 1.2 V, 0
     - The ladder's reference runs from vcc, the dividers and comparator from vdd.

.. list-table:: Calibration front end, schematic, ``signoff sim signoff/lane.toml calfront`` at each corner (the run of ``.ci/run`` on commit 93eb7e7, tt from a run of its own on commit 7a18c67)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
     - hot
   * - Divider ratio, p and n (equal to 5 digits)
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
   * - Sink current at code 1 (mA), each pad
     - 0.999
     - 0.998
     - 0.998
     - 1.001
     - 1.000
   * - Sink current at code 2 (mA), each pad
     - 1.998
     - 1.997
     - 1.996
     - 2.001
     - 2.000
   * - Sink error against iref (%), at most 1
     - 0.086
     - 0.175
     - 0.185
     - 0.052
     - 0.019
   * - Pad settled within 0.1 mV after code 0 to 2 (ns)
     - 79
     - 75
     - 68
     - 90
     - 74
   * - Comparator offset (mV)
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
   * - Integration time (ps)
     - 33
     - 54
     - 21
     - 48
     - 25
   * - Input-referred noise (mV rms)
     - 0.35
     - 0.39
     - 0.35
     - 0.28
     - 0.47
   * - Largest sg13_lv terminal voltage (V), at most 1.32
     - 1.20
     - 1.14
     - 1.26
     - 1.14
     - 1.26
   * - Largest conducting sink VCE (V), at most 1.6
     - 1.512
     - 1.477
     - 1.559
     - 1.457
     - 1.568

The comparator's offset and noise, the divider ratios, the sink currents and the ladder's ends that the model
bench measures at its corner go into the case that the logic trains on. The divider's ratio moves a little
with the corner, because its pad-end unit is narrower than the rest. The offset grew from 0.02 to 0.40 mV with
the first dividers to 0.72 to 1.32 mV, because the ladder path matches the new tap's resistance but not its
capacitance, and this bench spaces its decisions 32 ns apart. Every reading is a difference of two readings
of one pad, so the offset cancels.

Over six mismatch samples at tt, each measured and trained on its own ladder table in one run of the cal
bench (the run of ``.ci/run`` on commit 93eb7e7, schematic with the extracted output stage), the trained
termination came out at 46.06 to 49.68 ohm on both pads, at iref 99 and 101 uA, and RLM at 0.991 to 0.999.
Six samples at slow gave 48.26 to 50.52 ohm and six at fast 46.46 to 50.18 ohm (``make cal-corners``, see the
design notes, "Cal bench at the slow and fast corners"). Most of the spread is the bandgap's mismatch, which
moved the ladder step by up to 8.7 % (``signoff/pending``, ``vref-mismatch``). The comparator's offset in those
trainings is 0 (design review C3).

Training logic
--------------

``tx_logic`` (``rtl/``) serialises the 128-symbol word, generates PRBS7 and trains the lane. To train, write
CONTROL, then bit 0 of COMMAND, and poll STATUS until busy clears. The request copies the mode's preset into
the applied codes, and they hold until the training ends, so register writes during a training do not move
the pads. Training runs termination calibration, then lets the preset settle, then trims the LSB main fine code
with the preset applied. A change of the mode bit loads that mode's preset and trims again, keeping the
termination code. A mode written during a training is served when the training ends, with busy held high.
Each reading is the ladder code at which ``cmp_out`` flips, found by 6 coarse and 5 fine decisions, each the
majority of 16 comparisons. Levels and drops are differences of two readings of the same pad, so the
comparator's offset cancels. The trim steps the fine code one LSB at a time until its error changes sign and
saturates at 0 or 31 with a flag, never wrapping.

A training may be used only when STATUS shows done and term_valid with no time-out, saturation or trim_flat
flag. The model, lane and cal benches fail on any other ending and name the flag.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Clock
     - Function
   * - ``clk_word``
     - in
     -
     - 125 MHz word clock from the serialiser's divider chain
   * - ``clk_ser``
     - in
     -
     - 250 MHz, rising edges aligned with ``clk_word`` (one divider chain)
   * - ``reset_n``
     - in
     - async
     - Active low, asserted at once, released on each clock through two flip-flops
   * - ``word[255:0]``
     - in
     - ``clk_word``
     - Symbol k is ``word[2k+1:2k]`` = (b1, b0), symbol 0 sent first
   * - ``reg_write``, ``reg_read``, ``reg_address[5:0]``, ``reg_write_data[15:0]``
     - in
     - ``clk_word``
     - Register bus
   * - ``reg_read_data[15:0]``
     - out
     - ``clk_word``
     - Registered, valid the cycle after ``reg_read``
   * - ``msb[63:0]``, ``lsb[63:0]``
     - out
     - ``clk_ser``
     - Gray planes. Line 8m + j is input m of tree branch j, sent m-th
   * - ``mpre_t``, ``mmain_t``, ``mpost_t``, ``mdump_t``, ``*_f[4:0]``, the same for ``l``
     - out
     - ``clk_word``, static
     - Codes in the encoding of the lane's pins, from flip-flops, reset value 0 until the first clock
   * - ``term_code[3:0]``
     - out
     - ``clk_word``, static
     - Termination trim from a flip-flop, reset value 8
   * - ``cal_en``, ``cal_isink[1:0]``, ``cal_side``, ``cal_coarse[5:0]``, ``cal_fine[4:0]``
     - out
     - ``clk_word``
     - Calibration controls from flip-flops (``cal_isink`` 2 is 2 mA, ``cal_side`` 0 is txp)
   * - ``cmp_clk``
     - out
     - ``clk_word``
     - One comparison every 24 cycles, high for 2
   * - ``cmp_out``
     - in
     - async
     - Two-stage synchroniser, sampled 23 cycles after ``cmp_clk`` rises

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - RW
     - [0] mode (0 long, 1 short), [2:1] data source (0 static symbol, 1 word, 2 PRBS7), [3] pad for level readings
     - 0
   * - 0x01
     - COMMAND
     - W, pulse
     - [0] train, [1] walk start, [2] walk step, [3] walk stop
     -
   * - 0x02
     - STATUS
     - R
     - [0] busy, [1] done, [2] term_timeout, [3] preset_timeout, [4] trim_timeout, [5] trim_low, [6] trim_high,
       [7] walk_active, [8] walk_end, [9] applied mode, [10] term_valid, [11] loaded, [12] trim_flat,
       [14:13] running step (0 idle, 1 termination, 2 preset, 3 trim)
     - 0
   * - 0x03
     - TERM_CODE
     - R
     - [3:0]
     - 8
   * - 0x04
     - TERM_TARGET
     - RW
     - [11:0] sum of both pads' drops in ladder codes
     - 444
   * - 0x05
     - SETTLE
     - RW
     - [7:0] cycles before each reading, [15:8] cycles after each ladder code
     - 32, 22
   * - 0x06 to 0x08
     - TERM_LIMIT, PRESET_LIMIT, TRIM_LIMIT
     - RW
     - Time-outs of the steps. TERM_LIMIT and TRIM_LIMIT count ticks of 1024 ``clk_word`` cycles (8.19 us),
       PRESET_LIMIT counts cycles. A limit of 0 means no limit
     - 384, 1024, 768
   * - 0x09
     - WALK_POSITION
     - R
     - [7:0] fine steps moved to post
     - 0
   * - 0x10 to 0x17
     - Long preset
     - RW
     - MSB pre, main, post, dump, then LSB. A tap is [4:0] units and [12:8] fine, a dump [3:0] units
     - FFE presets above
   * - 0x18 to 0x1F
     - Short preset
     - RW
     - Same layout
     - FFE presets above
   * - 0x20 to 0x27
     - CODES
     - R
     - Applied codes, same layout
     -

TERM_TARGET 444 is 2 x 100 mV x 0.4444 / 0.2 mV, from the divider ratio and the ladder step. The built
dividers give 0.44444 at every corner (calfront bench), and the ladder's step keeps it (Calibration
reference).

.. list-table:: Training steps (Icarus runs of the logic bench on the nominal case)
   :header-rows: 1

   * - Step
     - What it does
     - Time
     - Time-out at reset
   * - Termination
     - Searches term_code by successive approximation on the summed drops of both pads (test current 0
       and 2 mA), reading txp at symbol 3 and txn at symbol 0, where each carries the small current, then
       tries the neighbour of the result and keeps the best code tried. 20 readings
     - about 720 us
     - 3.15 ms
   * - Preset
     - Lets the preset settle. On a mode change it first loads the mode's preset, which discards any
       earlier trim
     - 0.3 us
     - 8.19 us
   * - Trim
     - Reads levels 0 to 3 on one pad and steps the LSB main fine code until twice the LSB steps less the
       MSB steps changes sign
     - 144 us with no step, 2.45 ms at most seen
     - 6.29 ms

A time-out aborts its step, clears busy and leaves done at 0. A saturated trim sets done and its flag.
A termination reading at either end of the ladder is not retried. A reading under the ladder counts as a code
that is too high and one over it as a code that is too low, which moves the next code toward the ladder's
middle, and a code with such a reading is never kept. A search that reads no code inside the ladder starts
again until TERM_LIMIT ends it in term_timeout, so an open or shorted sense path ends flagged. The trim
retries a reading at either end until TRIM_LIMIT. Before the trim may end, the two MSB steps of the four
levels must sum to 32 ladder codes or more (6.4 mV at the comparator, against 659 codes in long mode and 499
in short mode in the model bench's case at cold). Closer levels set trim_flat and end the training not done, because a dead driver
or plane reads four equal levels. A preset time-out drops a mode change written during that step.

The gearbox loads its hold registers on a ``clk_word`` edge and reads them on the ``clk_ser`` edge that
comes with it, so timing must declare ``clk_ser`` as a clock generated from ``clk_word``'s source. Declared as
asynchronous clocks, that path drops out of timing and a word can be sent half old.


Serialiser tree
---------------

Each plane's 64 logic lines reach its eight 2 Gb/s lines through eight ``ser_branch`` blocks, each four,
two and one ``ser_mux2`` on 250 MHz, 500 MHz and 1 GHz and a ``ser_retime`` flip-flop on the ck2 fall.
Input m of branch j carries msb[8m+j] (likewise lsb) and is sent m-th. One chain of three ``ser_div2``
(``ser_chain``) divides ck2 for all 16 branches and gives clk_ser (ck250b), so no branch can start in
another phase. A fourth ``ser_div2`` makes clk_word (125 MHz) in the same chain. It is clocked through a
``ser_gate``, which passes only the ck500 rises that also raise clk_ser, so clk_word rises on every second
clk_ser rise, 48 to 76 ps after it over the corners (rows ``tree_word_period`` and ``tree_word_lag``). A
``ser_div2`` divides from any state of its loop and from mid-rail. Because the flip-flop launches every line
from ck2 itself, the line's delay is half a ck2 period plus three gate stages and does not carry the divider
chain.

The tree bench (``signoff sim signoff/lane.toml tree``) runs one branch as transistors on the shared chain,
loaded with the clock gates of the other 15 branches and estimated wiring, from eight 250 Mb/s inputs
through 50 ohm into a real ``cml_in``. The figures below come from the tree bench in the run of ``.ci/run``
on commit 463e8e8, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - cold
     - hot
   * - Bit errors over 64 bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Line delay from ck2 rising (ps), row ``tree_delay`` 275 to 475
     - 371.5
     - 411.0
     - 342.3
     - 408.7
     - 344.1
   * - Setup / hold at the received ck2 (ps), rows ``tree_setup`` and ``tree_hold`` at least 25
     - 133.2 / 107.8
     - 86.0 / 148.5
     - 162.5 / 77.7
     - 92.0 / 147.4
     - 159.5 / 79.0
   * - Last mux to the ck2 fall, before / after (ps)
     - 333.6 / 147.8
     - 167.9 / 303.1
     - 439.9 / 45.3
     - 168.9 / 292.5
     - 423.2 / 56.3
   * - Branch / chain power (mW)
     - 0.197 / 3.88
     - 0.177 / 3.38
     - 0.224 / 4.44
     - 0.175 / 3.39
     - 0.234 / 4.47
   * - clk_word period (ns), row ``tree_word_period``
     - 8.000
     - 8.000
     - 8.000
     - 8.000
     - 8.000
   * - clk_word rise after clk_ser rise (ps), row ``tree_word_lag`` 0 to 250
     - 65.0
     - 75.7
     - 48.0
     - 61.3
     - 52.3

The flip-flop's hold is smallest at fast, where the last mux changes 45 ps after the ck2 fall that samples
it. The ck2 drive of the 16 flip-flops' clock inputs comes from the bench's ck2 source and is in neither
power column.

Energy
------

The energy per bit is the lane's static supply power at the trained codes, summed leaf cell by leaf cell
with each cell on supplies of its own, plus 16 tree branches and the divider chain from the tree's own run,
divided by 32 Gb/s. CML currents do not depend on the data, so a static state gives their mean. The model
bench prints the sum as ``model.energy_pj_per_bit`` at tt (row ``energy``) and writes the table to
``energy/energy.csv`` in its run folder. The figures below come from the model bench at tt in the run of
``.ci/run`` on commit 463e8e8, on the schematic with the extracted drv_out.

.. list-table::
   :header-rows: 1

   * - Group
     - Power (mW)
     - Share (%)
   * - Retimers and cml_in
     - 114.41
     - 30.5
   * - Clock buffers (clk_buf, clk2_buf)
     - 74.38
     - 19.9
   * - Slot pulses
     - 57.73
     - 15.4
   * - Driver tails, dump and termination
     - 42.12
     - 11.2
   * - mux4
     - 38.65
     - 10.3
   * - Pre-drivers
     - 36.34
     - 9.7
   * - Bias
     - 3.18
     - 0.8
   * - Calibration blocks, idle
     - 0.79
     - 0.2
   * - Tree branches, 16
     - 3.16
     - 0.8
   * - Tree divider chain, with the clk_word divider
     - 3.88
     - 1.0
   * - Total
     - 374.65
     - 100
   * - Energy per bit
     - 11.71 pJ/bit
     -

In the same run the lane bench measured 375.3 mW drawn from both supplies at tt over the compared symbols,
without the tree.

Short-channel mode
------------------

In short mode the logic loads the short preset, which steers one of the 16 units of each plane into the dump
pair, and trains the termination and trim as in long mode. The reflection bench (``signoff sim
signoff/lane.toml tdr``) steps each plane of the calibrated extracted driver into pad_esd and the short
channel, and steps the far end into the channel, and prints the reflection at each end against time and
the termination of each pad in the short preset (rows ``tdr_rterm_p`` and ``tdr_rterm_n``). The model bench
takes the short mode's pulse responses from the same deck at the codes its short-mode training found, so
they carry the channel's reflections, and prints ``model.short_eye_height_1e12_mv``.

The swing is the lowest that meets the eye at slow. Each plane's symbol response carries an echo 10 to 12
UI after its cursor, from the package and via at both ends of the short channel, which no tap of the FFE
reaches, so the eye's margin scales with the current in the planes. With 8 of 16 units in the dump the eye
at SER 1e-12 was -6.76 mV, and with 2 it was 9.89 mV (design notes, "Reflection bench and the
short-channel mode" and "Short preset at 15 units").

The plot shows the reflections at slow from ``make CORNER=slow tdr plots-tdr`` (``signoff sim``, extracted
drv_out) with the short preset.

.. image:: plots/tdr.png

In the model bench at slow in the run of ``.ci/run`` on commit 463e8e8 (model from transistor plane steps,
extracted drv_out), the short preset gives a peak-distortion eye of 10.23 mV at SER 1e-12 (1 mV
rms noise, 0.5 ps rms RJ, 0.05 UI DJ) against the 10 mV of row ``short_model_eye``, 89.9 mV by
superposition over the 127 PRBS7 symbols and 417.7 mVppd at the far end. The driver bench holds the short
preset in its static states and its transition walk (row ``driver_vce_short``), and in the same run its
largest conducting VCE was 1.373, 1.213, 1.455, 1.429 and 1.241 V at tt, slow, fast, cold and hot
(extracted drv_out).

Routed logic
------------

The logic (top ``tx_logic``) goes through the kit's stock OpenROAD flow with ``make flow`` (``flow/run.py``,
work under ``build/flow``), and the sign-off run holds it as bench ``flow`` with two threads. Its constraints
time ``clk_word`` at 125 MHz and ``clk_ser`` at 250 MHz as a clock generated from it, take ``cmp_out`` and
``reset_n`` as asynchronous inputs into their synchronisers, and load the kit's slow and fast Liberty corners
with a 5 % derate early and late. Every cell is padded by two sites in global placement and one in detailed
placement, and global routing keeps most of Metal2 and Metal3 for pin access. The figures below come from
the flow bench in the run of ``.ci/run`` on commit 463e8e8 (two threads, 1,191 s of wall time and 1,727 CPU
s beside the other benches), timed on the layout that OpenRCX extracted after routing. A run by ``signoff sim``
beforehand gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 0.51
     - 2.52
   * - Worst hold slack (ns)
     - 0.22
     - 0.06
   * - Power at the flow's default activity (mW)
     - 20.4
     - 31.4

Routing ends with no violation. The block holds 7,995 cells in 131,849 um2 of cells on a core of
315,256 um2.

.. image:: plots/tx_logic_routed.png

Results by row
--------------

.. include:: results.rst

Plots
-----

The loss of the project's channel models, drawn by ``make plots-channel``:

.. image:: plots/channel_loss.png

The far-end eyes of the lane bench at tt and slow, on the trained codes with drv_out extracted, from the run of ``.ci/run`` on commit 2657e33 (worst eye 86.30 and 73.66 mV), folded over the 127 compared symbols with the three slicer thresholds dashed and drawn by ``scripts/plot_eye.py``:

.. image:: plots/eye_tt.png

.. image:: plots/eye_slow.png

The model's bathtub at slow from the pulse responses of the model bench in the same run (13.76 mV at SER 1e-12, an estimate with 1 mV rms noise, 0.5 ps rms RJ and 0.05 UI DJ), drawn by ``scripts/plot_bathtub.py``:

.. image:: plots/bathtub_slow.png

One training run of the logic on the nominal case, drawn by ``make plots-training``:

.. image:: plots/training_trace.png
