# Simulation tolerance and CPU time

## Tolerance

Every deck runs with `.options method=gear reltol=5e-4`, set in the decks, in bench/spice.py for the command benches and in the [spice] options of the configuration. We chose it by timing one whole-circuit transient first, the function bench (16 samples, 8 us), and then halving reltol once.

The first timing was a hand-run deck of the whole circuit at tt, before the header and tail sleep switches were added, with the machine otherwise idle:

| reltol | Run time | function error |
|---|---|---|
| 1e-4 | 138 s | 0.1807 mV |
| 5e-4 | 98 s | 0.1777 mV |
| 1e-3 | 92 s | 0.1740 mV |

The halving was then run on the finished circuit with `signoff sim signoff/sample_hold.toml BENCH --corner tt`, in two copies of the project that differ only in reltol. A whole signoff run shared the machine, so the times are upper bounds.

| Figure | reltol 5e-4 | reltol 2.5e-4 | Change |
|---|---|---|---|
| function run time | 129 s | 147 s | |
| function.error_mv | 0.1992 | 0.1999 | 0.0007 mV |
| function.after_p2_mv | 4.9246 | 4.9283 | 0.0037 mV |
| function.drive_reset_mv | 1.0475 | 1.0476 | 0.0001 mV |
| trim.settling_mv | 0.0271 | 0.0271 | below 0.0001 mV |
| trim.phase_margin_deg | 64.83 | 64.83 | 0 |
| trim.settling_mv over the 8 mismatch samples | 0.0223 to 0.0353 | 0.0223 to 0.0353 | below 0.0001 mV |

No figure moves by more than 0.05 mV, so 5e-4 resolves the rows.

## Time step of the wake-up and trim benches

The wake-up bench compares held values with a tolerance of 0.4 mV, so its transients run with a largest step of 0.5 ns where the decks kept 0.2 ns. Both were compared at tt and code 4 on a reference run of ten holds and on a release 240 ns into the period:

| Run | 0.2 ns | 0.5 ns | 1 ns |
|---|---|---|---|
| reference run, 5.1 us, wall time | 66 s | 35 s | 25 s |
| reference run, held values of holds 1 to 9 | 699.608 to 699.828 mV | within 0.004 mV of 0.2 ns | within 0.003 mV of 0.2 ns |
| release at 240 ns, 2.7 us, wall time | 38 s | 24 s | |
| release at 240 ns, held values of holds 1 to 4 | 699.421 to 699.767 mV | within 0.001 mV of 0.2 ns | |
| release at 240 ns, bias line settled | 0.56 us | 0.56 us | |

The machine was shared during these runs, so the times are upper bounds.

Once the amplifier was extracted, the trim bench's 24 us transient took about 9.5 minutes a run with eight runs sharing the machine, so it moved to 0.5 ns as well. Both steps were run on the extracted core at tt and code 4, the 0.2 ns one in a whole `signoff run signoff/sample_hold.toml` and the 0.5 ns one in `signoff sim signoff/sample_hold.toml trim --corner tt --samples 0` from a copy of the project that differed only in the step, both on 2026-12-25.

| Figure | 0.2 ns | 0.5 ns |
|---|---|---|
| trim.settling_mv, and error_mv at every code | 0.0005 to 0.0020 | the same to 0.0001 mV |
| trim.after_p2_mv | 6.0044 | 5.9812 |
| trim.phase_margin_deg | 59.27 | 59.27 |
| wall time of the whole bench | about 10 min, eight runs sharing | 335 s, nine runs sharing |

No settling figure moves, and after_p2 moves by 0.023 mV, within the 0.05 mV that the tolerance was chosen to resolve.

The gain and function decks moved to 0.5 ns for the same reason. At tt on the extracted core, the clean-clone CI run of 2026-12-25 at 0.2 ns against `signoff sim` at 0.5 ns from a copy of the project that differed only in the step:

| Figure | 0.2 ns | 0.5 ns |
|---|---|---|
| gain.error_pct, worst of 8 codes | 0.0209 | 0.02082 |
| function.error_mv | 0.1513 | 0.1507 |
| function.drive_reset_mv | 3.6336 | 3.6353 |
| function.after_p2_mv | 5.211 | 5.1813 |

The largest change is 0.03 mV, in after_p2.

### Largest step of 2 ns

A 0.5 ns step still bounds the runs: in the trim bench's sweep at tt, 94 % of the 48996 time points were taken at exactly 0.5 ns, because `.tran 0.5n` caps the step at 0.5 ns and the long, quiet holds never need less. The truncation-error control of ngspice already shortens the step at every clock edge and source corner, so the cap was raised and the .tran step kept: the decks now read `.tran 0.5n STOP 0 2n` (trim, wake-up, gain and function). bench/spice.py writes the cap from the `largest` argument of transient_control.

The trim sweep deck of the clean-clone CI run at commit 1c1ad58 (tt, extracted core) was run by hand four times, four runs sharing the machine, differing only in the cap:

| Largest step | 0.5 ns | 1 ns | 2 ns | 5 ns |
|---|---|---|---|---|
| wall time of the 23.3 us sweep | 467 s | 277 s | 172 s | 131 s |
| time points | 48996 | 25951 | 14526 | 7799 |
| error_mv at codes 0 to 7 | 0.0005 0.0010 0.0015 0.0018 0.0020 0.0020 0.0018 0.0016 | the same | codes 3, 6 and 7 up by 0.0001 | every code up by 0.0001 or 0.0002 |
| mid-hold error, LSB, codes 0 to 7 | 1 0 1 1 1 1 1 1 | the same | the same | 0 1 1 1 0 0 0 1 |
| code chosen | 4 | 4 | 4 | 4 |
| after_p2_mv | 5.9812 | 5.9678 | 5.9678 | 5.9678 |

At 5 ns the mid-hold captures move across LSB boundaries, so the procedure's input changes; 2 ns keeps every capture and moves no settling figure by more than 0.0001 mV. Then each bench was run with `signoff sim signoff/sample_hold.toml BENCH --corner C` from a copy of the project that differed from commit d542353 only in this change, on 2026-12-25, against the figures of the CI run at commit 1c1ad58 (0.5 ns), all on the extracted core:

| Figure | 0.5 ns (CI 1c1ad58) | 2 ns (`signoff sim`) |
|---|---|---|
| settling, slow | 0.0036 mV | 0.0036 mV |
| settling_mismatch, slow, 8 samples | 0.0001 to 0.0119 mV, code 4 in each | 0.0001 to 0.0120 mV, code 4 in each; no sample moves by more than 0.0001 mV |
| phase_margin, slow | 59.89 deg | 59.89 deg |
| after_p2_mv, slow and its 8 samples | | within 0.026 mV |
| wakeup, tt and slow, every code | 1.2586 us and 1.4852 us | the same; 32 and 44 transients |
| gain_error, tt / fast | 0.02082 / 0.07796 % | 0.02085 / 0.07761 % |
| gain_mismatch, tt, worst of 8 | 0.03858 % | 0.03854 % |
| gain_error_low_supply, fast vdd=1.08 | 0.10117 % | 0.10113 % |
| function, tt / fast | 0.1507 / 0.5644 mV | 0.1508 / 0.5620 mV |
| drive_reset, tt / fast | 3.6353 / 10.2369 mV | 3.6382 / 10.2370 mV |

The largest change is 0.00035 % of gain error at fast and 0.0024 mV of function error, against limits of 0.15 % and 1.5 mV; no row changes its verdict. With up to 30 runs sharing the eight cores, the slow wake-up bench took 504 s and the slow trim bench with its eight samples 365 s.

## Operating point of the runs that begin awake

The command benches (trim and wake-up) start their runs awake, with the common-mode loop open in DC, since its capacitors carry no DC current (bench/awake.inc). On the extracted amplifier of commit a7e389a, ngspice finds that operating point by none of its Newton methods: the first iteration, gmin stepping and source stepping fail at every code, and the operating point comes from its fourth method, a transient from rest (the "transient op"). With the default 100 ns step of that transient the reference run of code 2 at slow failed with "Transient op failed, timestep too small", so the wake-up bench stopped and the wakeup row was not measured in `signoff run signoff/sample_hold.toml` on that commit. The same deck cut to 5 ns of transient fails as it is and passes at all eight codes with the transient taking 10 ns steps over the same 10 us, with or without the Newton methods before it; raising the iteration limit alone (itl1 = 1000) still fails at code 2, and gmin stepping in 20 steps fails at code 0. bench/spice.py now writes `optran 1 1 1 10n 10u 0` into the .spiceinit of every command-bench run, which keeps the order of the methods and only shortens the step of the last. It changes no circuit. The first period of every run is read by nothing (FIRST_PERIOD in measure/clock.py), so the start state that the transient finds does not reach a figure.

## CPU time

signoff runs the benches of a configuration in parallel, up to eight ngspice runs at a time, each on one thread. Every transient saves only the nodes that its bench reads.

- The trim bench runs one transient of 16 holds of 1.2 us each (24 us) and three AC runs (0 and +-0.8 V), at each corner and for each of the 8 mismatch samples at tt and at slow. The holds were 3 us long until the floating trim plates were parked, and no hold has moved by 0.0001 mV over its last 0.5 us since.
- The wake-up bench runs, for each of the 8 codes, a reference run of five holds (2.6 us) and releases of 2.4 or 3.1 us each. Code 4 is searched from four release phases, and the other codes start from its final bracket. Every bracket is split in four per round rather than halved, which ends on the same 8 ns grid. The eight reference runs go four at a time, then the four seed phases of code 4, then its rounds of three, then the seven other codes at once, each with its rounds of three. At slow on the extracted core the version that ran four at a time and halved took 602 s with the machine half loaded, against about 24 minutes one run at a time in a whole signoff run, with the same figures. It takes 32 transients at tt and fast and 44 at slow.
- signoff starts the runs in the order of the rows, so the trim runs of settling and settling_mismatch go first, then the gain runs, and the wake-up runs start after them. With the 2 ns cap (commit 259cd72) the 19 trim runs ended 10.5 minutes into the spec check, the slow wake-up 21 minutes in, and the spec check took 1289 s of the run's 1440 s.

| Run | Wall time |
|---|---|
| `signoff run` on an idle machine, first whole-circuit run | 973 s |
| `signoff run` while two other simulations shared the machine | 1594 s |
| `.ci/run` on a clean clone with an empty HOME, first whole circuit | 940 s |
| the same after the command benches shared their deck helpers (identical decks) | 1040 s |
| `signoff sim signoff/sample_hold.toml trim --corner tt --samples 0`, long holds of 3 us, shared machine | 586 s to 790 s |
| the same with long holds of 1.2 us, fast corner | 369 s |
| `signoff sim signoff/sample_hold.toml wakeup --corner tt`, 30 transients, shared machine | 885 s |
| `.ci/run` on a clean clone with an empty HOME, 2026-12-25, wake-up listed after the other benches, two crossing runs sharing the machine | 2616 s |
| the same with the wake-up and trim benches listed first, idle machine | 1948 s |
| `signoff run signoff/sample_hold.toml` with the extracted core, every step 0.2 ns but the wake-up's, wake-up one run at a time, shared with other simulations | 3202 s |
| `.ci/run` on a clean clone, extracted core, trim at 0.5 ns, wake-up four at a time (commit 8b184da) | 1892 s |
| the same with code 4's brackets split in four (commit a4c3635) | 2181 s |
| the same with every code split in four and the gain and function decks at 0.5 ns (commit e51bce0) | 2056 s |
| the same after the review commits, which changed no bench (commit 1c1ad58), same figures | 2451 s |
| the same with the trim, wake-up, gain and function transients capped at 2 ns (commit 259cd72) | 1440 s |

The three clean-clone runs at 0.5 ns differ by more than their changes, because the time at which the wake-up runs start moves with the finishing order of the trim runs. Those runs stayed over the 30 minute aim, by 4 to 11 minutes in the last two: the extracted core made every transient slower, and 94 % of the time points of a trim sweep were taken at the 0.5 ns cap. With the cap at 2 ns (Largest step of 2 ns, above) the clean-clone run took 1440 s, within the aim. Its figures moved from those of commit 1c1ad58 by no more than the changes listed there, except one mid-hold capture of the slow trim bench: code 6 now reads 1 LSB where it read 0, and the procedure still picks code 4 (doc/results.md, Trim bench). The trim bench's long hold of 1.2 us stays as it is, since its known-answer tests settle a synthetic tail with a 100 ns time constant that a 0.8 us hold would rightly reject.
