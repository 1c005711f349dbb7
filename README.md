# budgettransmit

budgettransmit is a 16 GBd PAM4 (32 Gb/s) transmitter lane for the IHP SG13G2 process. Its fast path is npn13G2 CML at 2.5 V, and its serialiser and control are sg13_lv CMOS at 1.2 V. The output stage sums six segmented HBT pairs into a 3-tap FFE (pre, main, post), with MSB at twice the LSB weight, and a common-mode dump pair per plane keeps 16 units on in every mode. It drives the pads through an rppd termination with a 4-bit trim behind 150 fF of ESD per side. SystemVerilog logic calibrates the termination and trims the level ratio around a Python peak-distortion model whose parameters come from transistor runs at the same corner, and the transistor lane then runs on the codes the logic found. Every block is a hand-written ngspice subcircuit under `circuits/`.

```
 word[255:0] @125 MHz
      |
 [tx_logic: gearbox, Gray map, PRBS7, training, registers] <-- cmp_out (model readout of the measured calibration blocks)
      | d_msb[7:0], d_lsb[7:0] @2 Gb/s (CMOS)     ck2 (CMOS)       ck4_0/90/180/270 (CML)     iref
      |        codes: presets, dump, trim, term_code                                              |
 [cml_in x16] ------------------------- [cml_in] -> [clk2_buf per plane]                       [bias: vbh, vbn, vbq, vcas]
      |                                                           |
 [tx_retimer per plane: latch + cml_mux2 on ck2, flip-flops on delayed ck4_180, stagger latches] <- [clk_buf x2]
      | 4 lines a plane @4 Gb/s, line s changes in slot s+2
      v
 [tx_ffe: mux4 x6 (pre/main/post x MSB/LSB), clk_pulse x24, clk_buf x4]
      v
 [tx_driver: drv_pre x6 -> drv_out (6 HBT pairs, 2 dump pairs, rppd termination, hv trim) <- tail_seg + idac_fine on sg13_hv]
      v
 [pad_esd] -> txp/txn -> long channel -> far end 100 ohm differential, 200 fF per side
```

## Results

Every figure below is from the schematic (no layout is drawn yet) on the project's own channel models, or from the model or the logic's simulation where the row says so. Every figure comes from one run of `.ci/run` on a clean clone of the tree at commit 0616cc0, in which all the benches shared eight cores and the run took 31 minutes. The commits after it change documents, plots and the wording of `signoff/pending` only. The channel and the far end (100 ohm differential, 200 fF per side) are bench parts outside the IP, and the bench drives every input through 50 ohm. That run came before the comparator, dividers, test sinks and ladder were built, so its calibration read the pads through planned figures (0.2 mV ladder step, 5 mV offset, 0.3 mV rms noise, majority of 16), and every termination and RLM figure below depends on them. The model bench now measures those blocks at its corner and builds its case from them (see the datasheet's Calibration front end).

| Figure | tt | slow | fast | cold | hot | Source, run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel, trained codes | 0 | 0 | 0 | 0 | 0 | schematic, lane bench |
| Bits compared | 254 | 254 | 254 | 254 | 254 | schematic, lane bench |
| Far-end eye height, worst of three (mV) | 88.0 | 75.2 | 99.6 | 88.9 | 84.5 | schematic, lane bench |
| Far-end eye width, worst of three (UI) | 0.406 | 0.391 | 0.414 | 0.414 | 0.398 | schematic, lane bench |
| Model eye over the same 127 symbols (mV) | 81.2 | 69.5 | 92.6 | 83.7 | 75.9 | model from transistor pulse responses, lane bench |
| Model against the lane, worst eye height (%) | 7.7 | 7.6 | 7.1 | 5.9 | 10.2 | model and schematic, lane bench |
| Model eye height at SER 1e-12 (mV), an estimate with 1 mV rms noise, 0.5 ps rms RJ, 0.05 UI DJ | 19.4 | 14.9 | 24.6 | 22.7 | 14.7 | model, model bench |
| Termination after calibration, txp / txn (ohm) | 49.89 / 49.76 | 50.08 / 49.80 | 50.04 / 50.01 | 49.59 / 49.37 | 49.65 / 49.61 | schematic at the trained code, model bench |
| Termination calibrated at iref 99 uA / 101 uA, worst side (ohm) | 50.92 / 49.76 | 50.94 / 48.95 | 50.04 / 50.01 | 50.51 / 49.37 | 50.76 / 49.61 | schematic, model bench |
| RLM after trim (untrimmed) | 0.9990 (0.9990) | 0.9989 (0.9989) | 0.9986 (0.9986) | 0.9991 (0.9991) | 0.9986 (0.9986) | schematic at the trained codes, model bench |
| Largest de-emphasis of the logic's walk (dB) | 8.55 | 8.58 | 8.54 | 8.56 | 8.56 | schematic, model bench |
| De-emphasis with the post tap off (dB) | 2e-8 | 1.5e-6 | 4e-11 | 4e-9 | 2e-5 | schematic, model bench |
| Largest step of the walk (% of full swing) | 0.784 | 0.785 | 0.784 | 0.784 | 0.808 | schematic, model bench |
| Swing with FFE off (mVppd) | 835 | 752 | 926 | 838 | 812 | schematic driver, model bench (the specification's row waits for the extracted driver) |
| Differential return loss to 8 GHz (dB) | 7.92 | 7.76 | 8.01 | 8.04 | 7.80 | schematic driver and pad, model bench (the specification's row waits for the extracted driver) |
| Devices past their voltage limits, PRBS run | 0 | 0 | 0 | 0 | 0 | schematic, lane bench |
| Largest conducting driver VCE (V) | 1.338 | 1.301 | 1.323 | 1.448 | 1.195 | schematic, lane bench |
| Largest conducting VBC (V), against 0.4 | 0.379 | 0.388 | 0.366 | 0.392 | 0.358 | schematic, lane bench |
| Largest sg13_lv terminal voltage over every power state (V) | 1.20 | 1.14 | 1.26 | 1.14 | 1.26 | schematic, power-up bench |
| Devices past their limits over the power states | 0 | 0 | 0 | 0 | 0 | schematic, power-up bench |
| Supply power of the transistor lane (mW) | 366 | 334 | 405 | 331 | 403 | schematic, lane bench |
| Latency, lane pins to far end (ps) | 2350 | 2361 | 2342 | 2354 | 2348 | schematic, lane bench |
| ngspice CPU of the lane transient (s), against 600 | 199 | 186 | 213 | 232 | 189 | lane bench, eight jobs sharing eight cores |
| CPU of the model bench (s), against 180 | 151 | 205 | 137 | 132 | 170 | model bench, eight jobs sharing eight cores |
| Channel loss at 8 GHz, long / short (dB) | 10.00 / 4.00 | | | | | `make channel-check`, channel models |

The logic bench (`make logic`, Icarus with cocotb around the readout of project-written cases) passes all 19 of its cases: 0 failures, the out-of-range ladder ends in the time-out flag, and no output is unknown after reset. At tt the lane bench sums 358.5 mW for the lane's own blocks on their own supplies (bias 2.7, each retimer 80.0, FFE 125.2, driver 70.7), beside the 366 mW that the lane draws. The tree and the calibration blocks are not built yet, so the specification's energy row stays open. Each lane run simulates 200 symbols and compares 127 PAM4 symbols (254 bits) from symbol 23 on. A run this short proves no low error rate, and ngspice's devices are silent in transient, so no rate is claimed from the transistors.

The rows that are missed, and every part of the specification that is not built yet, stand in `signoff/pending` with their best figures. Of the rows built so far only the model bench's CPU is missed (205 s at slow against 180 s), and the whole run took 31 minutes against its 30-minute aim.

![Far-end eye at tt](doc/plots/eye_tt.png)

The eye is the far-end differential voltage of the lane bench at tt on the trained codes, in the same run of `.ci/run` as the table (worst eye 88.0 mV), folded over the 127 compared symbols, with the three slicer thresholds dashed. It comes from the schematic and is drawn by `scripts/plot_eye.py` (`make plots-eye` after `make lane`). The model's bathtub at slow is `doc/plots/bathtub_slow.png` (`make plots-bathtub`, a model bench run at slow on the circuits of the table, worst eye 14.9 mV at SER 1e-12 as in the sign-off run), and one training run of the logic is traced in `doc/plots/training_trace.png` (`make plots-training`).

## Getting started

You need ngspice 45, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` (cocotb among them), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run signoff/lane.toml` means the lane is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the model bench and then the whole transistor lane on the codes the logic found, at tt, printing the bits compared, the bit errors, the eye and the model's agreement (about 8 CPU minutes). It exits 0 when every row of the lane bench is met at that corner:

    make lane

Run the tests:

    make test

Other targets: `make CORNER=slow lane` for another corner, `make CORNER=cold powerup` for the power states and supply orders, `make logic` for the logic bench, `make plots-eye` for `doc/plots/eye_tt.png` from the last lane run, `make plots-bathtub` for `doc/plots/bathtub_slow.png`, `make plots-training` for `doc/plots/training_trace.png`, `make plots-channel` for `doc/plots/channel_loss.png`, `make cases` for the logic bench's cases in `tests/cases/`, `make sizing` for the gm/ID tables in `build/sizing/`, and `make bringup` for the behavioural bring-up deck.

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
