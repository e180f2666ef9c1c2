# Results

These figures come from one run: `.ci/run` on a clean clone of the project (commit 259cd72) with an empty HOME, on 2026-12-25, which runs the pytest tests (341 passed), the own layout checks and then `signoff run` on signoff/amplifier.toml (SIGNOFF PASS) and signoff/sample_hold.toml (SIGNOFF OPEN). It took 1440 s on 8 cores with no other simulation running. The transients of the trim, wake-up, gain and function benches run with a largest step of 2 ns (doc/simulation.md). The amplifier core is the extracted layout (Magic, capacitance only, doc/layout.md). bias, cmfb, flip_around and phase_drivers are simulated from their schematics, with the estimated wire loads of sample_hold.spice and flip_around.spice. signoff labels such rows "schematic" because not every block is drawn. The circuit is the one described in doc/track-state.md.

## Rows

The margin is the distance from the worst figure to the limit.

| Row | Limit | tt | slow | fast | Worst, at | Margin |
|---|---|---|---|---|---|---|
| settling | at most 0.4 mV | 0.0020 | 0.0036 | 0.0014 | 0.0036, slow | 0.396 mV |
| settling_mismatch | at most 0.4 mV | 0.0003 to 0.0072 | 0.0001 to 0.0120 | | 0.0120, slow sample 1 | 0.388 mV |
| settling_untrimmed (stretch) | at most 0.4 mV | 0.0020 | 0.0036 | 0.0014 | 0.0036, slow | 0.396 mV |
| gain_error | at most 0.15 % | 0.0209 | 0.0154 | 0.0776 | 0.0776, fast | 0.072 % |
| gain_error_low_supply (own) | at most 0.15 % | | | 0.1011 (1.08 V) | 0.1011, fast at 1.08 V | 0.049 % |
| gain_mismatch | at most 0.15 % | 0.0184 to 0.0385 | | | 0.0385, tt sample 1 | 0.111 % |
| phase_margin | at least 50 deg | 59.27 | 59.89 | 59.64 | 59.27, tt | 9.3 deg |
| phase_margin of the amplifier alone (amplifier.toml) | at least 50 deg | 59.27 | 59.89 | 59.64 | 59.27, tt | 9.3 deg |
| cm_phase_margin | at least 50 deg | 66.57 | 61.71 | 69.96 | 61.71, slow (code 0) | 11.7 deg |
| cm_track_phase_margin (own) | at least 50 deg | 68.56 | 63.47 | 69.36 | 63.47, slow (code 0) | 13.5 deg |
| wakeup | at most 2 us | 1.2586 | 1.4852 | 1.2508 | 1.4852, slow | 0.51 us |
| bias_startup | at most 1.5 us | 0.3099 | 0.2955 | 0.3258 | 0.3258, fast | 1.17 us |
| power_down | at most 100 nA | | | 57.91 | 57.91, fast | 42.1 nA |
| supply_current | at most 250 uA | 134.56 | | | 134.56, tt | 115.4 uA |
| function_typical | at most 1.5 mV | 0.151 | | | 0.151, tt | 1.35 mV |
| function | at most 1.5 mV | 0.151 | 0.110 | 0.562 | 0.562, fast | 0.94 mV |
| noise (stretch) | at most 150 uV | 283.8 | 255.7 | 332.8 | 332.8, fast | missed by 183 uV |
| capture_steady (own) | at most 0.1 mV | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.1 mV |
| drive_reset (own) | at most 10 mV | 3.64 | 7.90 | 10.24 | 10.24, fast | missed by 0.24 mV |
| held_common_mode (own) | at most 10 mV | 2.38 | 4.56 | 1.18 | 4.56, slow | 5.4 mV |
| vcmo_track_current (own) | at most 1 uA | 0.0019 | 0.0012 | 0.0025 | 0.0025, fast | 1.0 uA |
| vcmi_track_current (own) | at most 1 uA | 0.0051 | 0.0043 | 0.0064 | 0.0064, fast | 0.99 uA |
| vhref_track_hold (own) | at most 10 mV | 0.114 | 0.134 | 0.118 | 0.134, slow | 9.9 mV |
| vlref_track_hold (own) | at most 10 mV | 0.007 | 0.005 | 0.001 | 0.007, tt | 10.0 mV |

model_agreement and thd wait for the model. The planted faults are caught: bias_startup_open turns bias_startup into a failure, and trim_unit_crossed turns the amplifier's LVS into a failure. drive_reset stands on signoff/pending with its attempts (doc/notes-amplifier.md). Against the clean-clone run of the schematic the same day (estimated wire loads in the core, 0.2 ns steps, doc/simulation.md), the worst phase_margin rises from 58.80 degrees (slow) to 59.27 (tt), the worst settling_mismatch goes from 0.0093 to 0.0119 mV, and drive_reset at fast from 10.15 to 10.24 mV.

## Trim bench

| Corner | Code chosen | End-of-hold error against its own long hold, codes 0 to 7 (mV) | Mid-hold error, worse direction, codes 0 to 7 (LSB) |
|---|---|---|---|
| tt | 4 | 0.0005, 0.0010, 0.0015, 0.0019, 0.0020, 0.0020, 0.0019, 0.0017 | 1, 0, 1, 1, 1, 1, 1, 1 |
| slow | 4 | 0.0018, 0.0029, 0.0036, 0.0038, 0.0036, 0.0031, 0.0024, 0.0017 | 0, 1, 1, 0, 0, 1, 1, 0 |
| fast | 4 | 0.0007, 0.0010, 0.0013, 0.0014, 0.0014, 0.0013, 0.0010, 0.0008 | 0, 0, 0, 0, 0, 0, 0, 0 |

Every hold is a 1.2 us long hold, read at the SAR capture and at its own end. Their last 0.5 us moved by at most 0.0001 mV at every corner. The differential margin at +-0.8 V was 59.49, 60.63 and 59.83 degrees at tt, slow and fast, against 59.27, 59.89 and 59.64 at 0 V, so the rest state sets the row. The loop crosses unity gain at 19.3, 17.0 and 20.9 MHz.

## Other figures

| Figure | tt | slow | fast |
|---|---|---|---|
| output change in the 2 ns after p2 falls, function bench (mV) | 5.17 | 4.14 | 6.56 |
| the same over the trim sweep (mV) | 5.97 | 4.89 | 7.40 |
| wake-up at release phases 0, 125, 250, 375 ns, code 4 (us) | 0.993, 0.868, 1.243, 1.118 | 0.993, 1.368, 1.243, 1.118 | 0.993, 0.868, 1.243, 1.118 |
| release phase of the worst wake-up, every code (ns) | 234.4 | 7.8 | 242.2 |
| bias line settled after release, one-period average (us) | 1.03 | 1.29 | 1.02 |
| wake-up transients run | 32 | 44 | 32 |
| common-mode loop crossover, hold, worst code (MHz) | 7.21 | 6.52 | 7.76 |
| sampled track noise and hold noise (uV) | 74.8 and 273.7 | 68.1 and 246.5 | 85.9 and 321.5 |
| largest single leakage path asleep (nA) | | | 3.77 |

The output-stage quiescent current is printed by the amplifier_op device bench on the schematic (27.2, 19.9 and 38.6 uA at tt, slow and fast), which signoff/pending lists as iq_tracking.

Every code wakes at the same time at each corner, since no trim unit carries charge from one hold to the next any more. The wake-up starts from both CMFB capacitor sets leaked, set A toward ground, so the first hold after a late release is lost at every corner.
