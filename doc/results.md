# Results

These figures come from one run: `.ci/run` on a clean clone of the project (commit 8890fa3) with an empty HOME, on 2026-12-25, which runs the pytest tests (382 passed), the own layout checks and then `signoff run` on signoff/amplifier.toml (SIGNOFF PASS) and signoff/sample_hold.toml (SIGNOFF OPEN). It took 1666 s on 8 cores with no other simulation running. The transients of the trim, wake-up, gain and function benches run with a largest step of 2 ns (doc/simulation.md). The amplifier core is the extracted layout (Magic, capacitance only, doc/layout.md). bias, cmfb, flip_around and phase_drivers are simulated from their schematics, with the estimated wire loads of sample_hold.spice and flip_around.spice. signoff labels such rows "schematic" because not every block is drawn. The circuit is the one described in doc/track-state.md, with the folding stack of doc/sizing.md.

## Rows

The margin is the distance from the worst figure to the limit.

| Row | Limit | tt | slow | fast | Worst, at | Margin |
|---|---|---|---|---|---|---|
| settling | at most 0.4 mV | 0.0030 | 0.0052 | 0.0013 | 0.0052, slow | 0.395 mV |
| settling_mismatch | at most 0.4 mV | 0.0010 to 0.0080 | 0.0016 to 0.0101 | | 0.0101, slow sample 2 | 0.390 mV |
| settling_untrimmed (stretch) | at most 0.4 mV | 0.0030 | 0.0052 | 0.0013 | 0.0052, slow | 0.395 mV |
| gain_error | at most 0.15 % | 0.0304 | 0.0263 | 0.0483 | 0.0483, fast | 0.102 % |
| gain_error_low_supply (own) | at most 0.15 % | | | 0.0592 (1.08 V) | 0.0592, fast at 1.08 V | 0.091 % |
| gain_mismatch | at most 0.15 % | 0.0273 to 0.0448 | | 0.0458 to 0.0599 | 0.0599, fast sample 8 | 0.090 % |
| gain_mismatch_low_supply (own) | at most 0.15 % | | | 0.0553 to 0.0762 (1.08 V) | 0.0762, fast at 1.08 V sample 2 | 0.074 % |
| phase_margin | at least 50 deg | 56.97 | 57.79 | 54.80 | 54.80, fast | 4.8 deg |
| phase_margin of the amplifier alone (amplifier.toml) | at least 50 deg | 56.97 | 57.79 | 54.80 | 54.80, fast | 4.8 deg |
| phase_margin_mismatch | at least 50 deg | 54.44 to 61.55 | 55.98 to 62.10 | 52.19 to 58.77 | 52.19, fast sample 8 | 2.2 deg |
| cm_phase_margin | at least 50 deg | 64.49 | 60.62 | 63.75 | 60.62, slow (code 0) | 10.6 deg |
| cm_track_phase_margin (own) | at least 50 deg | 65.54 | 61.21 | 65.46 | 61.21, slow (code 0) | 11.2 deg |
| wakeup | at most 2 us | 1.2586 | 1.5238 | 1.2508 | 1.5238, slow | 0.48 us |
| bias_startup | at most 1.5 us | 0.3037 | 0.2849 | 0.3207 | 0.3207, fast | 1.18 us |
| power_down | at most 100 nA | | | 63.71 | 63.71, fast | 36.3 nA |
| supply_current | at most 250 uA | 135.14 | | | 135.14, tt | 114.9 uA |
| function_typical | at most 1.5 mV | 0.220 | | | 0.220, tt | 1.28 mV |
| function | at most 1.5 mV | 0.220 | 0.187 | 0.353 | 0.353, fast | 1.15 mV |
| noise (stretch) | at most 150 uV | 334.1 | 302.3 | 396.1 | 396.1, fast | missed by 246 uV |
| capture_steady (own) | at most 0.1 mV | 0.0001 | 0.0000 | 0.0000 | 0.0001, tt | 0.1 mV |
| drive_reset (own) | at most 10 mV | 2.44 | 8.21 | 7.65 | 8.21, slow | 1.79 mV |
| held_common_mode (own) | at most 10 mV | 5.00 | 8.28 | 3.28 | 8.28, slow | 1.72 mV |
| vcmo_track_current (own) | at most 1 uA | 0.0022 | 0.0018 | 0.0026 | 0.0026, fast | 1.0 uA |
| vcmi_track_current (own) | at most 1 uA | 0.0051 | 0.0043 | 0.0064 | 0.0064, fast | 0.99 uA |
| vhref_track_hold (own) | at most 10 mV | 0.116 | 0.136 | 0.116 | 0.136, slow | 9.9 mV |
| vlref_track_hold (own) | at most 10 mV | 0.003 | 0.007 | 0.002 | 0.007, slow | 10.0 mV |

model_agreement and thd wait for the model. The planted faults are caught: bias_startup_open turns bias_startup into a failure, and trim_unit_crossed turns the amplifier's LVS into a failure.

Against the clean-clone run of commit 259cd72 (the folding stack with degeneration resistors, drawn at its old sizes), drive_reset is now met at every corner (10.24 mV at fast before), and the gain error at fast fell from 0.078 to 0.048 %. The phase margin fell from 59.27 to 56.97 degrees at tt and from 59.64 to 54.80 at fast, the held common mode rose from 4.56 to 8.28 mV at slow, and the noise rose from 333 to 396 uV at fast. The circuit and its layout changed in the same step, and no run separates the two (doc/layout.md, Checks). The least margins are now the phase margin of mismatch sample 8 at fast (2.2 degrees) and the held common mode at slow (1.7 mV), which reaches 9.66 mV at the ss_bcs crossing (doc/layout.md, Open points).

The crossings of doc/crossings.md are not in this run. drive_reset misses at ss_bcs (10.76 mV on this extracted core), which signoff/pending lists as drive_reset_crossing.

## Trim bench

| Corner | Code chosen | End-of-hold error against its own long hold, codes 0 to 7 (mV) | Mid-hold error, worse direction, codes 0 to 7 (LSB) |
|---|---|---|---|
| tt | 4 | 0.0011, 0.0018, 0.0025, 0.0028, 0.0030, 0.0029, 0.0026, 0.0023 | 0, 1, 0, 0, 0, 0, 0, 0 |
| slow | 4 | 0.0033, 0.0049, 0.0058, 0.0058, 0.0052, 0.0043, 0.0032, 0.0021 | 0, 1, 0, 1, 0, 0, 0, 1 |
| fast | 4 | 0.0004, 0.0006, 0.0009, 0.0012, 0.0013, 0.0014, 0.0014, 0.0014 | 0, 0, 0, 0, 0, 0, 0, 0 |

Every hold is a 1.2 us long hold, read at the SAR capture and at its own end. Their last 0.5 us moved by at most 0.0001 mV at every corner. The differential margin at +-0.8 V was 57.24, 58.58 and 55.02 degrees at tt, slow and fast (the worse sign), against 56.97, 57.79 and 54.80 at 0 V, so the rest state sets the row. The loop crosses unity gain at 18.9, 16.6 and 22.1 MHz.

## Other figures

| Figure | tt | slow | fast |
|---|---|---|---|
| output change in the 2 ns after p2 falls, function bench (mV) | 5.29 | 4.15 | 6.79 |
| the same over the trim sweep (mV) | 6.08 | 4.90 | 7.63 |
| wake-up at release phases 0, 125, 250, 375 ns, code 4 (us) | 0.993, 0.868, 1.243, 1.118 | 0.993, 1.368, 1.243, 1.118 | 0.993, 0.868, 1.243, 1.118 |
| release phase of the worst wake-up (ns) | 234.4, every code | 469.2 at codes 0, 1, 6 and 7, 7.8 at codes 2 to 5 | 242.2, every code |
| bias line settled after release, one-period average (us) | 1.03 | 1.31 | 1.02 |
| wake-up transients run | 32 | 88 | 32 |
| common-mode loop crossover, hold, worst code (MHz) | 7.12 | 6.25 | 8.05 |
| sampled track noise and hold noise (uV) | 74.8 and 325.7 | 68.1 and 294.5 | 85.9 and 386.7 |
| largest single leakage path asleep (nA) | | | 3.77 |

The output-stage quiescent current is printed by the amplifier_op device bench on the schematic (26.7, 19.6 and 37.6 uA at tt, slow and fast, commit 0faf8d4), which signoff/pending lists as iq_tracking.

At tt and fast every code wakes at the same time. At slow, codes 0, 1, 6 and 7 take 1.5238 us from a release 469 ns into the period and codes 2 to 5 take 1.4852 us from a release at 7.8 ns, so the search of those four codes went beyond the bracket of code 4 and the bench ran 88 transients. The wake-up starts from both CMFB capacitor sets leaked, set A toward ground, so the first hold after a late release is lost at every corner.
