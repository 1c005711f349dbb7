# budgettransmit

budgettransmit is a 16 GBd PAM4 (32 Gb/s) transmitter lane for the IHP SG13G2 process. Its fast path is npn13G2 CML at 2.5 V, and its serialiser and control are sg13_lv CMOS at 1.2 V. The output stage sums six segmented HBT pairs into a 3-tap FFE (pre, main, post), with MSB at twice the LSB weight, and drives the pads through an rppd termination with a 4-bit trim behind 150 fF of ESD per side. Every block is a hand-written ngspice subcircuit under `circuits/`.

```
 d_msb[7:0], d_lsb[7:0] @2 Gb/s (CMOS)      ck2 (CMOS)        ck4_0/90/180/270 (CML)     iref
      |                                       |                   |                        |
 [cml_in x16] ------------------------- [cml_in] -> [clk2_buf per plane]                [bias]
      |                                                           |
 [tx_retimer per plane: latch + cml_mux2 on ck2, flip-flops on ck4_180, stagger latches] <- [clk_buf x2]
      | 4 lines a plane @4 Gb/s, line s changes in slot s+2
      v
 [tx_ffe: mux4 x6 (pre/main/post x MSB/LSB), clk_pulse x24, clk_buf x4]
      v
 [tx_driver: drv_pre x6 -> drv_out (6 HBT pairs, rppd termination, hv trim) <- tail_seg + idac_fine]
      v
 [pad_esd] -> txp/txn -> long channel -> far end 100 ohm differential, 200 fF per side
```

## Results

Every figure below is from the schematic (no layout is drawn yet), on the project's own channel models. The lane figures come from the sign-off run of `.ci/run` on a clean clone, bench `lane`, in which the five corners and the retimer, mux4 and driver benches shared eight cores. The channel and the far end (100 ohm differential, 200 fF per side) are bench parts outside the IP, written with plain R, L, C and a lossless T line, and the bench drives every input from a source through 50 ohm. The lane's power is the mean drawn from vcc and vdd by the transistor lane alone (no tree, no calibration blocks), so it is not the specification's energy figure, which stays open.

| Figure | tt | slow | fast | cold | hot | Run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, long channel | 0 | 0 | 0 | 0 | 0 | lane bench |
| Bits compared | 254 | 254 | 254 | 254 | 254 | lane bench |
| Far-end eye height, worst of three (mV) | 82.9 | 72.3 | 89.0 | 76.4 | 88.6 | lane bench |
| Far-end eye width, worst of three (UI) | 0.453 | 0.453 | 0.445 | 0.438 | 0.453 | lane bench |
| Devices past their voltage limits | 0 | 0 | 0 | 0 | 0 | lane bench |
| Largest conducting driver VCE (V) | 1.557 | 1.469 | 1.493 | 1.548 | 1.411 | lane bench |
| Latency, lane pins to far end (ps) | 2346 | 2358 | 2338 | 2352 | 2343 | lane bench |
| Supply power over the compared symbols (mW) | 400 | 363 | 439 | 353 | 451 | lane bench |
| ngspice CPU time of the lane run (s) | 845 | 1243 | 1402 | 1773 | 1089 | lane bench |
| Channel loss at 8 GHz, long / short (dB) | 10.00 / 4.00 | | | | | `make channel-check`, channel models |

Each lane run simulates 200 symbols and compares 127 PAM4 symbols (254 bits). The first compared symbol is symbol 23, which reaches the far end about 60 UI into the run, after the retimer and mux latency and 1.4 ns of flight. A run this short proves no low error rate, and ngspice's devices are silent in transient, so no rate is claimed. The eye rows of the specification ask for the extracted driver, and these figures are from the schematic driver, so `signoff/pending` keeps them open (`eye-extracted`). A lane corner takes 14 to 30 CPU minutes of ngspice in that run, over the 10-minute budget (`lane-cpu` in `signoff/pending`).

The block benches run at all five corners in the same sign-off run: the retimer's capture window is 235 to 240 ps wide and its ck2 edge at most 45.5 ps (slow), every mux4 output settles at least 96.1 % by mid-slot, and the driver bench gives 830 mVppd of swing with FFE off at slow and a termination trim that spans 50 ohm at every corner. `doc/datasheet.rst` has the block figures by corner.

Until the training logic exists, the long-channel FFE preset and the termination code of the lane bench are chosen by hand at tt (`LONG_PRESET` and `TERMINATION_CODE` in `benches/lane.py`): MSB main 12 and post 4 units, LSB main 11 units with fine code 16 and post 4, termination code 8.

![Far-end eye at tt](doc/plots/eye_tt.png)

The eye is the far-end differential voltage of the tt lane run, folded over the 127 compared symbols, with the three slicer thresholds dashed. It comes from the schematic and is drawn by `scripts/plot_eye.py` (`make plots-eye` after `make lane`).

## Getting started

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run signoff/lane.toml` means the lane is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole transistor lane at tt, printing the bits compared, the bit errors and the eye (about 15 CPU minutes at tt):

    make lane

Run the tests:

    make test

Other targets: `make CORNER=slow lane` for another corner, `make plots-eye` for `doc/plots/eye_tt.png` from the last lane run, `make plots-channel` for `doc/plots/channel_loss.png`, `make sizing` for the gm/ID tables in `build/sizing/`, and `make bringup` for the behavioural bring-up deck.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | Leaf blocks (one subcircuit a file) and the parents `tx_retimer`, `tx_ffe`, `tx_driver`, `tx_lane` |
| `benches/` | The lane bench (`lane.py`) and the retimer, mux4 and driver decks |
| `measure/` | PRBS7 and Gray map, raw-file reader, slicer and eye, overstress count |
| `scripts/` | gm/ID tables, channel models and their check, plots |
| `bringup/` | Behavioural stand-ins and the bring-up script, never used by sign-off |
| `signoff/` | Sign-off configuration, the specification's limits and the pending list |
| `doc/` | Design review, design notes and plots |

## Sign-off

`.ci/run` installs what the project uses, builds with `make all`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and runs `make test`. The lane bench, the retimer, mux4 and driver benches run at all five corners (tt, slow, fast, cold and hot). What is not met yet, and every part of the specification that is not built yet, stands in `signoff/pending` with its reason.
