Transmitter lane datasheet
==========================

The lane sends 32 Gb/s as 16 GBd PAM4. It takes two planes of eight 2 Gb/s CMOS lines, retimes each plane
8:4 in HBT CML on a 2 GHz clock and four 4 GHz phases, multiplexes each FFE tap 4:1 at quarter rate, and sums
six HBT pairs into a 50 ohm termination at each pad. MSB carries 2/3 of the full current and LSB 1/3, so the
pads show the four levels of a Gray-coded PAM4 symbol (MSB = b1, LSB = b1 xor b0, level = 2 MSB + LSB).

All figures in this sheet are from schematic simulations with estimated wire loads. No block is drawn or
extracted yet. The run that made each figure is named beside it.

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
     - 100 uA reference current into the lane.
   * - ``mpre_t0`` to ``mpre_t2``, ``mmain_t0`` to ``mmain_t15``, ``mpost_t0`` to ``mpost_t5`` (and ``l...`` for LSB)
     - in
     - CMOS, static
     - Thermometer segments of each tap, high = on. An LSB unit is 343.75 uA and an MSB unit 687.5 uA.
   * - ``mpre_f0`` to ``mpre_f4`` and the other fine codes
     - in
     - CMOS, static
     - 5-bit binary fine DAC of each tap, LSB = unit/16.
   * - ``term0`` to ``term3``
     - in
     - CMOS, static
     - Termination trim, binary. A high bit turns its branch off, so the resistance rises with the code.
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

Data between blocks swings from vcc to vcc - 0.3 V (H level). Clock and select inputs of the lower pairs of
two-level gates swing from about vcc - 0.95 V to vcc - 1.25 V (L level), made by emitter followers on npn13G2
sinks or by a level-shift resistor. The pre-driver outputs swing down from vcc - 0.7 V, so a conducting driver
HBT keeps its VCE under 1.6 V at -20 C.

Every thin-oxide device sits below the lower emitters of its gate. Nodes near vcc - VBE are sunk by npn13G2
with rppd degeneration, and the termination trim uses sg13_hv PMOS switches behind a vdd-to-vcc level
shifter.

Bias
----

.. list-table::
   :header-rows: 1

   * - Net
     - Use
     - Unit
   * - ``vbn``
     - gates of the NMOS tails
     - ``sg13_lv_nmos w=4u l=0.5u ng=2`` carries 100 uA with its drain at 0.3 V
   * - ``vbq``
     - bases of the npn13G2 sinks, driven by a beta helper
     - ``npn13G2 Nx=1`` over ``rppd w=1u l=3u`` sinks 188 to 223 uA over the five corners with 190 units loaded (scratch deck of bias alone, not kept)
   * - ``vcas``
     - cascode bases of the CMOS-to-CML receivers
     - see ``circuits/bias.spice``
   * - ``vmid``
     - decision reference, vdd/2
     -

Timing at the pins
------------------

The lane bench places ``ck4_0`` rising 50 ps after ``ck2`` rising, and changes the data lines 125 ps before each
``ck2`` rising edge, at every corner. The retimer bench (``signoff sim signoff/lane.toml retimer``) finds the
capture window of every line 235 to 240 ps wide at all five corners, and in the earlier runs of the same bench the 50 ps offset lay 90 ps or more
from both of its edges.

Mux4 passes input i during slot i, which starts 20 to 31 ps (fast to slow) plus i x 62.5 ps after the
``ck4_0`` pin edge. Retimer line s changes only in slot s + 2.

FFE presets
-----------

Each plane has 16 main, 6 post and 3 pre segments, and a preset never turns on more than 16 units' worth in a
plane. The LSB main tap keeps its fine code at 16 in place of one coarse unit, so the level trim can move
either way.

.. list-table::
   :header-rows: 1

   * - Preset
     - MSB pre / main / post (units)
     - LSB pre / main / post (units, fine)
     - Used by
   * - long channel, chosen by hand at tt
     - 0 / 12 / 4
     - 0 / 11 + fine 16 / 4
     - lane bench
   * - long channel, driver bench
     - 1 / 11 / 4
     - 1 / 10 + fine 16 / 4
     - driver bench, compression figure
   * - FFE off
     - 0 / 16 / 0
     - 0 / 15 + fine 16 / 0
     - driver bench, swing and levels

Every pair also carries an always-on bleed of 1 % of its plane's current, so a tap that is switched off keeps
its emitters, the drains of the thin-oxide tail segments, below 1.32 V at the hot corner.

Driver figures
--------------

From the driver bench in the sign-off run of ``.ci/run`` (``signoff sim signoff/lane.toml driver --corner C``
runs the same deck), with the long channel and the 100 ohm far end as the load. Schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing, FFE off (mVppd)
     - RLM untrimmed
     - Peak against linear sum (%)
     - Termination over the trim (ohm)
     - Best code (ohm)
     - Largest conducting VCE (V)
     - Tail with pre and post off (V)
   * - tt
     - 863.5
     - 0.9998
     - 0.41
     - 41.9 to 56.8
     - 9 (49.7)
     - 1.37
     - 1.08
   * - slow
     - 830.0
     - 0.9983
     - 0.51
     - 47.2 to 62.7
     - 3 (49.7)
     - 1.41
     - 0.96
   * - fast
     - 902.1
     - 1.0000
     - 0.55
     - 37.3 to 51.3
     - 14 (50.0)
     - 1.32
     - 1.22
   * - cold
     - 815.7
     - 0.9997
     - 0.39
     - 45.9 to 61.8
     - 5 (50.2)
     - 1.44
     - 0.89
   * - hot
     - 924.6
     - 0.9997
     - 0.38
     - 38.4 to 51.9
     - 13 (49.6)
     - 1.25
     - 1.30

Block figures
-------------

From the same sign-off run, schematic.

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
     - 235
     - 240
   * - Retimer ck2 edge, 10 to 90 % (ps)
     - 36.8
     - 45.5
     - 29.4
     - 42.4
     - 32.5
   * - Mux4 settled by mid-slot (%)
     - 97.4
     - 96.1
     - 97.9
     - 96.9
     - 97.7
   * - Slot pulse edge (ps)
     - 23.1
     - 28.2
     - 18.4
     - 25.7
     - 20.7
   * - Slot start after the ck4_0 pin edge (ps)
     - 24.5
     - 31.0
     - 19.7
     - 27.5
     - 22.3
