# lagless_sample_hold

lagless_sample_hold is a fully differential flip-around sample-and-hold hard macro on IHP SG13G2. It samples a 1.6 Vpp differential input onto two 1.5 pF cap_cmim capacitors, flips them around a two-stage Miller amplifier and drives the 2 pF DAC of a 12-bit SAR converter on each output. The clock is 2 MHz with 250 ns track and hold phases, and the macro sleeps below 100 nA between bursts. Supply is 1.08 to 1.32 V at 0 to 85 C.

The amplifier has a p-input folded-cascode first stage and a rail-to-rail class-AB output stage with floating class-AB bias. Its Miller capacitor carries a 3-bit damping trim, set by pins and chosen by the production trim procedure in trim/. The common-mode loop stays closed in both phases through two CMFB capacitor sets, one written in track and one in hold, so the amplifier sits in track at exactly the quiescent state of hold and draws nothing from vcmo. Every state is rewritten once a period, so a held value carries no memory of an earlier sample (doc/track-state.md). After a sleep, the holds that end within the wakeup figure after pd falls are not valid.

```
            p1 (late)            p2                                     pd, trim[2:0]
  vinp --o/ o--+--||Cs--+--------o/ o--------+---------------------+        |
               |        |                    |                     |        v
            bottom     inn   +-----------------------------------+ |   +---------+
            plate            | folded_cascode -> class_ab_output |-+---|  bias   |
                  p1e        |   (p-input)        (rail-to-rail) | outp|const-gm |
  vcmi ----o/ o--inp/inn     |        ^     miller_trim (3 bit)  | outn|start-up |
                             |        |cmc                       |-+   +---------+
  vinn --o/ o--+--||Cs--+    +--------|--------------------------+ |      | cmref
               (mirror of the upper path, top plate on inp)  cmfb <-+------+
                                                                    |  vcmo
                                          each output: 2 pF cap_cmim (SAR DAC)
```

## Interface

| Pin | Direction | Meaning |
|---|---|---|
| vinp, vinn | in | differential input, common mode vdd/2 |
| outp, outn | out | held output, to the SAR DAC |
| vcmi | in | amplifier input common mode, 0.3 V |
| vcmo | in | output common mode, vdd/2 |
| p1, p1e, p2 | in | non-overlapping phases: p1 high 245 ns from the start of each 500 ns period, p1e falling 2 ns before p1, p2 high from 250 ns to 495 ns |
| pd | in | power-down, high in sleep with the clocks stopped low; holds that end within the wakeup figure after pd falls are not valid |
| trim0..2 | in | damping trim code, static, 4 by default |
| vdd, vss | supply | 1.08 to 1.32 V |

The SAR must sample 2 ns before p2 falls. Once p2 has fallen the loop is open and the outputs move by a few mV within 2 ns.

## Results

Every figure below is from `.ci/run` on a clean clone (commit 8890fa3) with an empty HOME on 2026-12-25, which ended SIGNOFF PASS on the drawn amplifier (signoff/amplifier.toml) and SIGNOFF OPEN on the whole circuit (signoff/sample_hold.toml) in 1666 s. The amplifier core is its extracted layout (doc/layout.md). The other blocks are schematics with estimated wire loads. doc/results.md keeps the figures of that run by corner, with the worst corner and margin of each row.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| settling, at the trimmed code (4 everywhere) | at most 0.4 mV | 0.0030 | 0.0052 | 0.0013 |
| settling_mismatch, 8 samples at tt and at slow | at most 0.4 mV | 0.0010 to 0.0080 | 0.0016 to 0.0101 | |
| settling_untrimmed, code 4 (stretch) | at most 0.4 mV | 0.0030 | 0.0052 | 0.0013 |
| gain_error, worst of 8 codes | at most 0.15 % | 0.030 | 0.026 | 0.048 |
| gain_error_low_supply, fast at 1.08 V (own row) | at most 0.15 % | | | 0.059 |
| gain_mismatch, 8 samples at tt and at fast | at most 0.15 % | 0.027 to 0.045 | | 0.046 to 0.060 |
| gain_mismatch_low_supply, 8 samples at fast and 1.08 V (own row) | at most 0.15 % | | | 0.055 to 0.076 |
| phase_margin, worst of 0 and +-0.8 V (also the amplifier alone) | at least 50 deg | 56.97 | 57.79 | 54.80 |
| phase_margin_mismatch, 8 samples a corner | at least 50 deg | 54.44 to 61.55 | 55.98 to 62.10 | 52.19 to 58.77 |
| cm_phase_margin, hold, worst of 8 codes | at least 50 deg | 64.49 | 60.62 | 63.75 |
| cm_track_phase_margin, track, worst of 8 codes (own row) | at least 50 deg | 65.54 | 61.21 | 65.46 |
| wakeup, worst code at its worst phase | at most 2 us | 1.26 | 1.52 | 1.25 |
| bias_startup | at most 1.5 us | 0.30 | 0.28 | 0.32 |
| power_down | at most 100 nA | | | 63.7 |
| supply_current | at most 250 uA | 135.1 | | |
| function_typical, function | at most 1.5 mV | 0.220 | 0.187 | 0.353 |
| noise (stretch, .noise estimate) | at most 150 uV | 334, not met | 302, not met | 396, not met |
| model_agreement | at most 0.15 mV | pending, the model is not built | | |
| thd (stretch, model) | at most -66 dBc | not measured, the model is not built | | |
| capture_steady (own row) | at most 0.1 mV | 0.0001 | 0.0000 | 0.0000 |
| drive_reset (own row) | at most 10 mV | 2.44 | 8.21 | 7.65 |
| held_common_mode (own row) | at most 10 mV | 5.00 | 8.28 | 3.28 |
| vcmo_track_current, vcmi_track_current (own rows) | at most 1 uA | 0.002, 0.005 | 0.002, 0.004 | 0.003, 0.006 |
| vhref_track_hold, vlref_track_hold (own rows) | at most 10 mV | 0.12, 0.003 | 0.14, 0.007 | 0.12, 0.002 |

The drawn core passes the kit's DRC deck, LVS, the own LU.b and wide-metal spacing checks, and keeps each high drive node at 39.8 fF of extracted wiring or less, against 60 fF. The planted faults are caught: a mistyped drain net on the bias start-up pull-down fails the bias_startup row, and a trim unit wired to the other side's switch fails LVS. Every row run in CI is met but model_agreement, which waits for the model, and the stretch row noise. The four corner crossings were run once outside CI, on the schematic (doc/crossings.md). There drive_reset misses at ss_bcs (10.82 mV, and 10.76 mV on the extracted core), and signoff/pending lists that miss with its attempts, together with the headroom aim of the folding stack and what is not built yet.

## Use

| Command | What it does |
|---|---|
| `make` | runs every bench once at the typical corner and prints its rows |
| `make test` | runs what CI runs: the pytest tests, the own layout checks, then `signoff run` on every configuration in signoff/, installing pytest into build/venv first |
| `make layout` | draws the amplifier core into build/layout/amplifier.gds (doc/layout.md) |
| `make rules` | the own checks of the drawn core: LU.b and wide-metal spacing (layout/rules.py), and the extracted wiring of the high drive nodes (layout/wiring.py) |
| `make picture` | makes doc/amplifier_layout.png from the GDS |
| `make devices` | the device benches of doc/sizing.md, at the corners they are written for; the block benches of bench/blocks/ run the same way, with `signoff sim bench/devices/devices.toml NAME --corner CORNER` |
| `make netlists` | types out circuit/miller_trim.spice again from its generator |

The project needs these tools of the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT, KLayout with its Python module ($PYTHON_EXE), Magic and Netgen, Python 3.11 with NumPy, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which lists what is not met or not built yet, each with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a file: bias, folded_cascode, class_ab_output, miller_trim, cmfb, flip_around, phase_drivers, the amplifier core and the sample_hold top |
| bench/ | ngspice decks of the rows, the command benches (trim.py, wakeup.py) and the post scripts that read the decks' output |
| bench/devices/, bench/blocks/ | device and block benches run outside CI |
| measure/ | the arithmetic of every figure that the benches print |
| trim/ | the production trim procedure (procedure.py) and its SAR model (sar.py) |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | the layout script of the amplifier core (amplifier.py), its own rule and wiring checks and the picture script |
| signoff/ | the configurations of the whole circuit (sample_hold.toml) and of the drawn amplifier (amplifier.toml), the committed copies of the locked limits and the pending list |
| doc/ | sizing, design review, results and design notes |
