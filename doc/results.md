# Results

These figures come from one run: `.ci/run` on a clean clone of the project with an empty HOME, on 2026-12-25, which runs the pytest tests (303 passed) and then `signoff run signoff/sample_hold.toml`. The run ended SIGNOFF OPEN and took 1948 s on 8 cores, with no other simulation running. An earlier clean-clone run the same day, before the start-up bench's output reset followed the circuit, gave the same figures but for bias_startup (0.3102, 0.2992 and 0.3232 us) in 2616 s on a shared machine. Every figure is from the schematic, with estimated wire loads and no layout. The circuit is the one described in doc/track-state.md.

## Rows

The margin is the distance from the worst figure to the limit.

| Row | Limit | tt | slow | fast | Worst, at | Margin |
|---|---|---|---|---|---|---|
| settling | at most 0.4 mV | 0.0017 | 0.0037 | 0.0013 | 0.0037, slow | 0.396 mV |
| settling_mismatch | at most 0.4 mV | 0.0003 to 0.0060 | 0.0006 to 0.0093 | | 0.0093, slow sample 2 | 0.391 mV |
| settling_untrimmed (stretch) | at most 0.4 mV | 0.0017 | 0.0037 | 0.0013 | 0.0037, slow | 0.396 mV |
| gain_error | at most 0.15 % | 0.0210 | 0.0154 | 0.0783 | 0.0783, fast | 0.072 % |
| gain_error_low_supply (own) | at most 0.15 % | | | 0.1015 (1.08 V) | 0.1015, fast at 1.08 V | 0.049 % |
| gain_mismatch | at most 0.15 % | 0.0182 to 0.0360 | | | 0.0360, tt sample 2 | 0.114 % |
| phase_margin | at least 50 deg | 58.98 | 58.80 | 59.48 | 58.80, slow | 8.8 deg |
| cm_phase_margin | at least 50 deg | 65.71 | 60.78 | 69.37 | 60.78, slow (code 0) | 10.8 deg |
| cm_track_phase_margin (own) | at least 50 deg | 67.93 | 62.89 | 68.64 | 62.89, slow (code 0) | 12.9 deg |
| wakeup | at most 2 us | 1.2586 | 1.4852 | 1.2508 | 1.4852, slow | 0.51 us |
| bias_startup | at most 1.5 us | 0.3104 | 0.2966 | 0.3257 | 0.3257, fast | 1.17 us |
| power_down | at most 100 nA | | | 58.63 | 58.63, fast | 41.4 nA |
| supply_current | at most 250 uA | 134.42 | | | 134.42, tt | 115.6 uA |
| function_typical | at most 1.5 mV | 0.152 | | | 0.152, tt | 1.35 mV |
| function | at most 1.5 mV | 0.152 | 0.110 | 0.566 | 0.566, fast | 0.93 mV |
| noise (stretch) | at most 150 uV | 285.5 | 256.8 | 334.6 | 334.6, fast | missed by 185 uV |
| capture_steady (own) | at most 0.1 mV | 0.0001 | 0.0001 | 0.0000 | 0.0001, tt | 0.1 mV |
| drive_reset (own) | at most 10 mV | 3.56 | 7.97 | 10.15 | 10.15, fast | missed by 0.15 mV |
| held_common_mode (own) | at most 10 mV | 2.14 | 4.30 | 0.88 | 4.30, slow | 5.7 mV |
| vcmo_track_current (own) | at most 1 uA | 0.0016 | 0.0008 | 0.0021 | 0.0021, fast | 1.0 uA |
| vcmi_track_current (own) | at most 1 uA | 0.0051 | 0.0043 | 0.0064 | 0.0064, fast | 0.99 uA |
| vhref_track_hold (own) | at most 10 mV | 0.110 | 0.129 | 0.115 | 0.129, slow | 9.9 mV |
| vlref_track_hold (own) | at most 10 mV | 0.003 | 0.002 | 0.003 | 0.003, tt and fast | 10.0 mV |

model_agreement and thd wait for the model. The planted fault bias_startup_open turns bias_startup into a failure, as it must. drive_reset stands on signoff/pending with its attempts (doc/notes-amplifier.md).

## Trim bench

| Corner | Code chosen | End-of-hold error against its own long hold, codes 0 to 7 (mV) | Mid-hold error, worse direction, codes 0 to 7 (LSB) |
|---|---|---|---|
| tt | 4 | 0.0003, 0.0006, 0.0011, 0.0014, 0.0017, 0.0019, 0.0019, 0.0018 | 1, 0, 0, 1, 1, 1, 1, 1 |
| slow | 4 | 0.0009, 0.0020, 0.0029, 0.0034, 0.0037, 0.0035, 0.0031, 0.0026 | 0, 1, 1, 0, 0, 1, 1, 0 |
| fast | 4 | 0.0004, 0.0007, 0.0010, 0.0012, 0.0013, 0.0013, 0.0012, 0.0010 | 0, 0, 0, 0, 0, 0, 0, 0 |

Every hold is a 1.2 us long hold, read at the SAR capture and at its own end. Their last 0.5 us moved by less than 0.0001 mV at every corner. The differential margin at +-0.8 V was 59.21, 59.54 and 59.66 degrees at tt, slow and fast, against 58.98, 58.80 and 59.48 at 0 V, so the rest state sets the row. The loop crosses unity gain at 19.6, 17.2 and 21.3 MHz.

## Other figures

| Figure | tt | slow | fast |
|---|---|---|---|
| output change in the 2 ns after p2 falls, function bench (mV) | 5.42 | 4.29 | 6.79 |
| the same over the trim sweep (mV) | 6.23 | 5.07 | 7.74 |
| wake-up at release phases 0, 125, 250, 375 ns, code 4 (us) | 0.993, 0.868, 1.243, 1.118 | 0.993, 1.368, 1.243, 1.118 | 0.993, 0.868, 1.243, 1.118 |
| release phase of the worst wake-up, every code (ns) | 234.4 | 7.8 | 242.2 |
| bias line settled after release, one-period average (us) | 1.03 | 1.29 | 1.02 |
| wake-up transients run | 30 | 41 | 30 |
| output-stage quiescent current, quiescent bench (uA) | 27.16 | 19.92 | 38.59 |
| common-mode loop crossover, hold, worst code (MHz) | 7.23 | 6.55 | 7.75 |
| sampled track noise and hold noise (uV) | 74.8 and 275.5 | 68.1 and 247.6 | 85.9 and 323.4 |
| largest single leakage path asleep (nA) | | | 5.72 |

Every code wakes at the same time at each corner, since no trim unit carries charge from one hold to the next any more. The wake-up starts from both CMFB capacitor sets leaked, set A toward ground, so the first hold after a late release is lost at every corner.
