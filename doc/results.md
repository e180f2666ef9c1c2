# Results of the first whole circuit

These figures come from one run: `.ci/run` on a clean clone of the project with an empty HOME, on 2026-12-24, which runs the pytest tests (149 passed) and then `signoff run signoff/sample_hold.toml`. The run ended SIGNOFF OPEN and took 940 s on 8 cores. A second clean-clone run after a change that left every generated deck byte for byte the same gave the same figures in 1040 s. Every figure is from the schematic, with estimated wire loads and no layout.

## Rows

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| settling | at most 0.4 mV | 0.0282 | 0.0108 | 0.0912 |
| settling_untrimmed (stretch) | at most 0.4 mV | 0.0282 | 0.0252 | 0.0912 |
| gain_error | at most 0.15 % | 0.0396 | 0.0151 | 0.0924 |
| phase_margin | at least 50 deg | 64.94 | 65.82 | 69.63 |
| cm_phase_margin | at least 50 deg | 88.10 | 83.72 | 89.99 |
| wakeup | at most 2 us | 0.7586 | 0.7664 | 0.7586 |
| bias_startup | at most 1.5 us | 0.305 | 0.308 | 0.313 |
| power_down | at most 100 nA | | | 76.89 |
| supply_current | at most 250 uA | 116.92 | | |
| function_typical, function | at most 1.5 mV | 0.1993 | 0.0867 | 0.5723 |
| noise (stretch) | at most 150 uV | 295.97 | 260.09 | 355.34 |
| capture_steady (own) | at most 0.1 mV | 0.0002 | 0.0002 | 0.0001 |
| drive_reset (own) | at most 10 mV | 1.034 | 3.393 | 0.581 |

Mismatch, 8 fixed seeds at tt, each trimmed on its own:

| Row | Limit | Samples 1 to 8 |
|---|---|---|
| settling_mismatch | at most 0.4 mV | 0.0376, 0.0341, 0.0304, 0.0273, 0.0277, 0.0285, 0.0308, 0.0225 |
| gain_mismatch | at most 0.15 % | 0.0631, 0.0355, 0.0501, 0.0407, 0.0329, 0.0399, 0.0481, 0.0329 |

model_agreement and thd wait for the model. The planted fault bias_startup_open turns bias_startup into a failure, as it must.

## Trim bench

| Corner | Code chosen | End-of-hold error at codes 0 to 7 (mV) | Mid-hold error, worse direction, codes 0 to 7 (LSB) |
|---|---|---|---|
| tt | 4 | 0.392, 0.206, 0.093, 0.071, 0.028, 0.030, 0.030, 0.031 | 1, 0, 0, 0, 0, 0, 0, 0 |
| slow | 6 | 0.161, 0.105, 0.060, 0.050, 0.009, 0.009, 0.011, 0.013 | 5, 9, 3, 4, 8, 5, 3, 13 |
| fast | 4 | 0.397, 0.214, 0.130, 0.067, 0.091, 0.030, 0.008, 0.035 | 1, 0, 0, 0, 0, 0, 0, 0 |

In this run the error at each code was taken against a long hold at the chosen code in a second transient. The unity-gain frequency of the loop at the chosen code is 18.5, 13.9 and 19.8 MHz.

## Other figures

| Figure | tt | slow | fast |
|---|---|---|---|
| output change in the 2 ns after p2 falls, function bench (mV) | 4.97 | 4.37 | 5.53 |
| the same over the trim sweep (mV) | 5.72 | 5.10 | 6.36 |
| wake-up at release phases 0, 125, 250, 375 ns (us) | 0.493, 0.368, 0.743, 0.618 | the same | the same |
| release phase of the slip, found by bisection (ns) | 234.4 | 226.6 | 234.4 |
| bias line settled after release, one-period average (us) | 0.53 | 0.57 | 0.54 |
| sampled track noise and hold noise (uV) | 74.8 and 286.4 | 68.1 and 251.0 | 85.9 and 344.8 |
| bias current (uA), bench/startup.cir | 2.00 | 1.75 | 2.56 |

## Settling and wake-up against their own references, typical corner

The settling and wake-up measurements have changed since the run above. The trim bench now reads the end of hold and the settled value in the same hold of one transient, every hold being 3 us long, and fails where a long hold still moves by 0.02 mV over its last 0.5 us. The wake-up bench compares every held value with the last holds of a ten-hold run of the same code that never slept, starts from outputs leaked against the first sample, and searches the release phase at every code. These figures come from `signoff sim signoff/sample_hold.toml BENCH --corner tt` (with `--samples 0` for trim and gain), on the schematic. Slow, fast and the mismatch samples have not been run with the new benches.

| Row | Limit | tt | Before |
|---|---|---|---|
| settling (code 4) | at most 0.4 mV | 0.0026 | 0.0282 |
| settling_untrimmed | at most 0.4 mV | 0.0026 | 0.0282 |
| phase_margin | at least 50 deg | 64.94 | 64.94 |
| wakeup | at most 2 us | 1.2508 | 0.7586 |
| gain_error | at most 0.15 % | 0.0396 | 0.0396 |
| function_typical, function | at most 1.5 mV | 0.1993 | 0.1993 |
| noise (stretch) | at most 150 uV | 295.97 | 295.97 |
| capture_steady (own) | at most 0.1 mV | 0.0002 | 0.0002 |
| drive_reset (own) | at most 10 mV | 1.034 | 1.034 |

| Figure at tt | Codes 0 to 7 |
|---|---|
| end-of-hold error against its own long hold (mV) | 0.3728, 0.0218, 0.0071, 0.0049, 0.0026, 0.0025, 0.0025, 0.0025 |
| mid-hold error, worse direction (LSB) | 1, 1, 0, 0, 0, 0, 0, 0 |
| largest move over the last 0.5 us of a long hold (mV) | 0.010, at code 0 |
| wake-up at its own worst release phase (us) | 1.2508 at codes 0 to 4 (242.2 ns), 0.7742 at codes 5 and 6 (218.8 ns), 0.7664 at code 7 (226.6 ns) |
| wake-up at release phases 0, 125, 250, 375 ns, code 4 (us) | 0.493, 0.368, 1.243, 1.118 |
| gain error (%) | 0.0396, 0.0337, 0.0280, 0.0272, 0.0190, 0.0189, 0.0189, 0.0189 |

The settling figure fell by 0.025 mV because it no longer carries the difference between two transients. The code 0 error and the longer wake-up at codes 0 to 4 both come from the floating plates of unselected trim units (doc/notes-amplifier.md). The trim bench chose code 4 and the output moved by 5.72 mV in the 2 ns after p2 fell.

