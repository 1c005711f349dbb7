# budgettransmit

budgettransmit is a 16 GBd PAM4 (32 Gb/s) transmitter lane for the IHP SG13G2 process. Its fast path is npn13G2 CML at 2.5 V, and its serialiser and control are sg13_lv CMOS at 1.2 V. The output stage sums six segmented HBT pairs into a 3-tap FFE (pre, main, post), with MSB at twice the LSB weight, and a common-mode dump pair per plane keeps 16 units on in every mode. It drives the pads through an rppd termination with a 4-bit trim behind 150 fF of ESD per side. SystemVerilog logic calibrates the termination and trims the level ratio around a Python peak-distortion model whose parameters come from transistor runs at the same corner, and the transistor lane then runs on the codes the logic found. A CMOS latch-mux tree serialises each plane's 64 lines to eight 2 Gb/s lines on one shared divider chain. Every block is a hand-written ngspice subcircuit under `circuits/`.

```
 word[255:0] @125 MHz
      |
 [tx_logic: gearbox, Gray map, PRBS7, training, registers] <-- cmp_out (model readout of the measured calibration blocks)
      | 2 x 64 lines @250 Mb/s                  clk_ser <------+
 [ser_branch x16: ser_mux2 4+2+1, ser_retime on ck2] <-- [ser_chain: ser_div2 x3] <-- ck2
      | d_msb[7:0], d_lsb[7:0] @2 Gb/s (CMOS)     ck2 (CMOS)       ck4_0/90/180/270 (CML)     iref
      |        codes: presets, dump, trim, term_code                                              |
 [cml_in x16] ------------------------- [cml_in] -> [clk2_buf per plane]                       [bias: vbh, vbn, vbq, vcas]
      |                                                           |
 [tx_retimer per plane: latch + cml_mux2 on ck2, flip-flops on delayed ck4_180, stagger latches] <- [clk_buf x2]
      | 4 lines a plane @4 Gb/s, line s changes in slot s+2
      v
 [tx_ffe: mux4 x6 (pre/main/post x MSB/LSB), clk_pulse x24, clk_buf x4]
      v
 [tx_driver: drv_pre x6 -> drv_out (drawn: 6 HBT pairs, 2 dump pairs, rppd termination, hv trim) <- tail_seg + idac_fine on sg13_hv]
      v
 [pad_esd] -> txp/txn -> long channel -> far end 100 ohm differential, 200 fF per side
      |
 [tx_cal: cal_sink, cal_sense -> strongarm <- cal_ladder <- cal_vref] --> cmp_out
```

## Results

The output stage (drv_out) is drawn with the kit's devices and signed off on its own (`signoff run signoff/drv_out.toml`: zero DRC errors, an LVS match, capacitance-only extraction, its termination rows met). Every bench that holds it simulates its extraction. Every other block is a schematic with estimated wire loads. Unless a row says otherwise, the figures below come from one run of `.ci/run` on a clean clone of commit 78802dc, in which all benches shared eight cores. That run took 99 minutes and ended in SIGNOFF OPEN with exit 0: everything that failed is listed in `signoff/pending`. The run before it, on 88da5e6, ended in SIGNOFF FAIL on two items. The lane transient took 647.8 and 663.3 CPU s at cold and fast against the 600 s of row `lane_cpu`, on the same circuits and codes, so the figure moves by about a fifth with the load the run puts beside it. The planted fault `trim_wraps` was not counted as caught, because in signoff's copy of the project benches/ stood ahead of the root on the import path and every case of the logic bench failed to import the model package. Commit 78802dc puts the root first in every bench. The channel and the far end (100 ohm differential, 200 fF per side) are bench parts outside the IP, and the bench drives every input through 50 ohm. The calibration reads the pads through the model's readout of the comparator, ladder, dividers and sinks that the model bench measures on transistors at the same corner.

| Figure | tt | slow | fast | cold | hot | Source, run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel, trained codes | 0 | 0 | 0 | 0 | 0 | extracted drv_out, schematic elsewhere, lane bench |
| Bits compared | 254 | 254 | 254 | 254 | 254 | lane bench |
| Far-end eye height, worst of three (mV) | 86.6 | 74.4 | 96.5 | 87.3 | 83.1 | extracted drv_out, lane bench |
| Far-end eye width, worst of three (UI) | 0.406 | 0.391 | 0.406 | 0.422 | 0.398 | extracted drv_out, lane bench |
| Model eye over the same 127 symbols (mV) | 79.2 | 69.0 | 89.4 | 80.1 | 75.2 | model from transistor pulse responses, lane bench |
| Model against the lane, worst eye height (%) | 8.5 | 7.3 | 7.4 | 8.2 | 9.5 | model and transistors, lane bench |
| Model eye height at SER 1e-12 (mV), an estimate with 1 mV rms noise, 0.5 ps rms RJ, 0.05 UI DJ | 17.5 | 13.8 | 20.8 | 18.0 | 13.3 | model, model bench |
| Smallest distance of a termination reading to the ladder's ends at the comparator (mV), against 30 | 166.5 | 114.7 | 119.6 | 104.8 | 108.6 | model readout of the measured calibration blocks over the codes the search visits, model bench |
| Termination after calibration, txp / txn (ohm) | 50.44 / 49.79 | 50.34 / 48.99 | 50.02 / 49.90 | 50.91 / 49.66 | 49.76 / 49.56 | extracted drv_out at the trained code, model bench |
| Termination calibrated at iref 99 uA, worst side (ohm) | 50.44 | 51.10 | 50.02 | 50.91 | 50.79 | extracted drv_out, model bench |
| Termination over six mismatch samples, iref 99 and 101 uA (ohm) | 46.06 to 49.68 | 48.26 to 50.52 | 46.46 to 50.18 | | | transistors, cal bench, each sample trained on its own ladder table with the comparator offset at 0 (design review C3); slow and fast from `make cal-corners` |
| RLM after trim (untrimmed) | 0.9984 (0.9984) | 0.9988 (0.9988) | 0.9913 (0.9984) | 0.9984 (0.9984) | 0.9980 (0.9980) | transistors at the trained codes, model bench |
| RLM over six mismatch samples | 0.9910 to 0.9986 | 0.9847 to 0.9997 | 0.9853 to 0.9989 | | | transistors, cal bench, `make cal-corners` |
| CPU of a cal bench sample (s), against 120 | 361 to 501 | | | | | cal bench, eight jobs sharing eight cores |
| Largest de-emphasis of the logic's walk (dB) | 8.53 | 8.54 | 8.51 | 8.53 | 8.53 | model bench |
| Largest step of the walk (% of full swing) | 0.783 | 0.784 | 0.782 | 0.783 | 0.807 | model bench |
| Swing with FFE off (mVppd) | 839 | 753 | 928 | 846 | 815 | extracted drv_out, model bench |
| Swing one trim step below / above the calibrated code (mVppd) | | 747 / 759 | | | | extracted drv_out, model bench |
| Differential return loss to 8 GHz at the pads (dB), against 7 | 7.47 | 7.25 | 7.69 | 7.45 | 7.45 | extracted drv_out, pad_esd and calibration blocks, package on the channel's side, model bench |
| Pad capacitance at 8 GHz (fF), budget 360 | 371.0 | 385.8 | 360.2 | 371.1 | 374.7 | extracted drv_out, pad_esd and calibration blocks, model bench |
| Differential return loss to 8 GHz at the package balls (dB) | 10.91 | 10.90 | 11.05 | 10.85 | 11.02 | extracted drv_out, pad and package, model bench |
| Devices past their voltage limits, PRBS run | 0 | 0 | 0 | 0 | 0 | lane bench |
| Largest conducting driver VCE (V) | 1.252 | 1.262 | 1.194 | 1.347 | 1.149 | lane bench |
| Largest conducting VBC (V), against 0.4 | 0.379 | 0.388 | 0.366 | 0.392 | 0.358 | lane bench |
| Power-up: devices past their limits, largest sg13_lv voltage (V) | 0, 1.20 | 0, 1.20 | 0, 1.26 | 0, 1.20 | 0, 1.26 | power-up bench, iref after both supplies, 1159 to 3171 CPU s a corner |
| Supply power of the transistor lane (mW) | 375 | 343 | 415 | 339 | 413 | lane bench |
| Calibration bandgap (V) and ladder step (mV) | 1.1993, 0.1999 | 1.1981, 0.1997 | 1.1988, 0.1998 | 1.2019, 0.2003 | 1.1972, 0.1995 | schematic, calref bench |
| Kickback at a decision, ladder side / comparator input (mV), against 0.1 | 0.071 / 0.040 | 0.092 / 0.055 | 0.080 / 0.031 | 0.085 / 0.043 | 0.048 / 0.002 | schematic, calkick bench |
| Ladder side at the first decision after a code step (mV), against 0.1 | 0.0022 | 0.0106 | 0.0009 | 0.0100 | 0.0028 | schematic, calkick bench, LADDER_DEFAULT 22 |
| Test sink error at 2 mA (%), against 1 | 0.086 | 0.175 | 0.185 | 0.052 | 0.019 | schematic, calfront bench |
| ngspice CPU of the lane transient (s), against 600 | 478 | 486 | 575 | 553 | 465 | lane bench, eight jobs sharing eight cores |
| CPU of the model bench (s), against 180 | 332 | 464 | 322 | 294 | 356 | model bench, eight jobs sharing eight cores |
| Channel loss at 8 GHz, long / short (dB) | 10.00 / 4.00 | | | | | `make channel-check`, channel models |

The logic bench (`make logic`, Icarus with cocotb around the readout of project-written cases) passes all 31 of its cases, which include the edge of the ladder (vcc 2.375 V, rppd 16 % high, comparator offset of 5, +15 and -15 mV), a dead driver, a comparator stuck at 1, a mode write during termination, each time-out and a reset inside each step. It shares them among four Icarus processes and took 194 s of CPU in that run, over its two-minute budget (`logic-bench-cpu` in `signoff/pending`). Each lane run simulates 200 symbols and compares 127 PAM4 symbols (254 bits) from symbol 23 on. A run this short proves no low error rate, and ngspice's devices are silent in transient, so no rate is claimed from the transistors.

The rows that are missed, and every part of the specification that is not built yet, stand in `signoff/pending` with their best figures. The comparator's kickback on the ladder side shifted a reading by 20.4 to 22.9 mV at the logic's first 32 ns comparisons (design review C1). The logic now gives each comparison 192 ns, and the calkick bench holds the shift under 0.1 mV at every corner, but the cal and model benches' readout still leaves the kickback out. At the first comparison after a ladder code change, 48 ns after it, the ladder side still stood 7.58 mV from its value at tt (design review C5), so that comparison now comes 192 ns after the change (LADDER_DEFAULT 22).

![Far-end eye at tt](doc/plots/eye_tt.png)

The eye is the far-end differential voltage of the lane bench at tt on the trained codes, in a `signoff sim` run on commit 7894320 (worst eye 86.57 mV, extracted drv_out, as in the run on 78802dc), folded over the 127 compared symbols, with the three slicer thresholds dashed. It is drawn by `scripts/plot_eye.py` (`make plots-eye` after `make lane`). The model's bathtub at slow, `doc/plots/bathtub_slow.png` (`make plots-bathtub`), was drawn before the output stage was drawn (schematic, worst eye 14.9 mV at SER 1e-12) and has not been redrawn, and one training run of the logic is traced in `doc/plots/training_trace.png` (`make plots-training`). The layout of the output stage is `doc/plots/drv_out_layout.png` (`make plots-layout`).

## Getting started

You need ngspice 45, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` (cocotb among them), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run signoff/lane.toml` means the lane is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the model bench and then the whole transistor lane on the codes the logic found, at tt, printing the bits compared, the bit errors, the eye and the model's agreement (about 8 CPU minutes). It exits 0 when every row of the lane bench is met at that corner:

    make lane

Run the tests:

    make test

Other targets: `make CORNER=slow lane` for another corner, `make CORNER=cold powerup` for the power states and supply orders, `make logic` for the logic bench, `make cal-corners` for the cal bench's six mismatch samples at slow and at fast (about an hour of CPU), `make plots-eye` for `doc/plots/eye_tt.png` from the last lane run, `make plots-bathtub` for `doc/plots/bathtub_slow.png`, `make plots-training` for `doc/plots/training_trace.png`, `make plots-channel` for `doc/plots/channel_loss.png`, `make cases` for the logic bench's cases in `tests/cases/`, `make sizing` for the gm/ID tables in `build/sizing/`, and `make bringup` for the behavioural bring-up deck.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | Leaf blocks (one subcircuit a file) and the parents `tx_retimer`, `tx_ffe`, `tx_driver`, `tx_cal`, `tx_lane` |
| `rtl/` | Synthesisable SystemVerilog: `tx_gearbox`, `tx_prbs7`, `tx_train`, `tx_regs`, `tx_logic` |
| `model/` | Case files, measurement decks of the calibration blocks, readout of the pads through the comparator and ladder, presets read from the RTL, pulse responses, eyes and levels |
| `benches/` | The lane, model, power-up and logic benches, the training run, and the retimer, mux4, driver and calibration front-end decks |
| `measure/` | PRBS7 and Gray map, raw-file reader, slicer and eye, overstress and saturation counts |
| `scripts/` | gm/ID tables, channel models and their check, cases, plots |
| `tests/` | pytest tests, the logic bench's cases (`tests/cases/`) and its planted fault (`tests/faults/`) |
| `bringup/` | Behavioural stand-ins and the bring-up script, never used by sign-off |
| `signoff/` | Sign-off configuration, the specification's limits and the pending list |
| `doc/` | Datasheet, design review, design notes and plots |

## Sign-off

`.ci/run` installs what the project uses, builds with `make all`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and runs `make test`. The lane, model, power-up, retimer, mux4, driver and calibration front-end benches run at all five corners (tt, slow, fast, cold and hot), and the logic bench once. What is not met yet, and every part of the specification that is not built yet, stands in `signoff/pending` with its reason.
