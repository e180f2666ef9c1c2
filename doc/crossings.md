# Corner crossings

The three corners of the sign-off configuration move process, passives, supply and temperature together. Slow is ss MOS with wcs resistors and capacitors at 1.08 V and 0 C, and fast is ff MOS with bcs passives at 1.32 V and 85 C. The crossings below pull these apart within the ranges of the specification, and we ran the shortest bench of each block once at each of them, outside CI.

| Crossing | MOS | Resistors, capacitors | vdd | Temperature |
|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.32 V | 0 C |
| ff_hot_low | ff | bcs | 1.08 V | 85 C |
| ss_bcs | ss | bcs | 1.08 V | 0 C |
| ff_wcs | ff | wcs | 1.32 V | 85 C |

The configuration is bench/devices/crossings.toml. It includes the locked limits and carries the own rows of signoff/sample_hold.toml, so signoff judges every row that a bench prints. Every figure in this note is from the schematic (transistors, cap_cmim and kit resistors, with estimated wire loads), and each comes from

    signoff sim bench/devices/crossings.toml BENCH --corner NAME --samples 0

with BENCH the name in the table heading. The tt column is the same command at tt, for comparison.

The tables of the amplifier operating point, the whole circuit and the output-stage current were rerun on the circuit of commit 8017545 (the folding stack of 06348c1 with the cascode-bias resistors of 0faf8d4), from run folders that hold the probe names of Misses. The trim bench took 69 to 87 s a crossing, cmloop 67 to 91 s, and every other bench 29 to 52 s. The tables of bias start-up, flip-around network, phase drivers and CMFB are from commit 2dfdd5a and were not rerun. The bias, switch, CMFB and driver netlists have not changed since, but the load of the start-up deck changed at commit 59bb4d0.

No block stops working at any crossing. Every row is met except drive_reset, which the class-AB output stage misses at ss_bcs (10.82 mV against 10 mV, see Misses). The held common mode at ss_bcs uses 96 % of its own 10 mV row.

## Bias start-up (startup)

| Figure | Row | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| bias_us | bias_startup, at most 1.5 us | 0.310 | 0.293 | 0.329 | 0.272 | 0.369 |
| bias_ua (line current) | | 2.00 | 1.77 | 2.52 | 2.27 | 1.95 |
| bias_supply_ua | | 13.8 | 12.3 | 17.4 | 15.7 | 13.4 |
| bias_pd_na (bias parked) | | 0.29 | 0.08 | 7.19 | 0.03 | 8.39 |

The bias current follows the rppd corner and temperature only, as designed. ss_bcs runs 13 % above tt on a ss process, and ff_wcs 3 % below tt on a ff process.

## Flip-around network (flip_around_tb)

The amplifier in this testbench is the bench-only model of Switch network, CMFB and phase drivers (Flip-around with a behavioural amplifier), so the figures show the switches alone. There is no row on them.

| Figure (mV) | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| held_error_pos_mv (+0.7 V) | -0.087 | -0.088 | -0.098 | -0.082 | -0.113 |
| held_error_neg_mv (-0.7 V) | 0.087 | 0.088 | 0.099 | 0.082 | 0.113 |
| hold_at_p2_mv | 2.59 | 2.24 | 2.68 | 1.19 | 3.75 |
| hold_after_p2_mv | -11.8 | -12.3 | -11.6 | -9.2 | -14.7 |

About 0.073 mV of the held error is 1/(beta A) of the model amplifier. The rest is top-plate switch leakage, largest at 85 C.

## Phase drivers (drivers_tb)

Edges are 10 to 90 %, skew is the worse of the turn-on and turn-off crossings at vdd/2, and the drivers carry flip_around and cmfb as loads.

| Figure | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| p1_t rise / fall (ns) | 0.98 / 0.33 | 0.81 / 0.31 | 1.15 / 0.38 | 1.13 / 0.46 | 0.92 / 0.28 |
| p1_c rise / fall (ns) | 0.46 / 0.66 | 0.44 / 0.59 | 0.46 / 0.82 | 0.65 / 1.01 | 0.35 / 0.56 |
| p1e_t rise / fall (ns) | 0.96 / 0.18 | 0.80 / 0.17 | 1.14 / 0.19 | 1.13 / 0.27 | 0.91 / 0.14 |
| p2_t rise / fall (ns) | 0.26 / 0.31 | 0.28 / 0.32 | 0.27 / 0.34 | 0.40 / 0.47 | 0.20 / 0.26 |
| p2_c rise / fall (ns) | 0.39 / 0.34 | 0.38 / 0.31 | 0.38 / 0.39 | 0.56 / 0.51 | 0.29 / 0.28 |
| rst_t rise / fall (ns) | 0.94 / 0.29 | 0.78 / 0.29 | 1.12 / 0.32 | 1.09 / 0.44 | 0.89 / 0.24 |
| rst_c rise / fall (ns) | 0.32 / 0.60 | 0.32 / 0.53 | 0.30 / 0.72 | 0.47 / 0.95 | 0.23 / 0.47 |
| p1, p1e, p2, rst skew (ns) | 0.067, 0.027, 0.072, 0.074 | 0.063, 0.026, 0.069, 0.061 | 0.088, 0.019, 0.080, 0.094 | 0.123, 0.061, 0.113, 0.160 | 0.055, 0.014, 0.057, 0.056 |
| rst_after_p2_ns | 5.00 | 4.96 | 4.99 | 5.00 | 4.97 |
| pd_t_rise_ns, pd_c_fall_ns | 1.36, 1.30 | 1.36, 1.27 | 1.31, 1.39 | 1.96, 1.86 | 1.01, 1.05 |
| dynamic_ua | 2.43 | 2.62 | 2.36 | 2.15 | 2.93 |
| sleep_leak_na (drivers, switches) | 0.78 (0.78, 0.00) | 0.32 (0.34, -0.02) | 11.35 (9.36, 1.98) | 0.18 (0.18, -0.01) | 14.16 (12.08, 2.08) |

ss_bcs is the slowest crossing for the drivers, with a 1.01 ns p1_c fall and 0.16 ns of rst skew. The slowest edge is still well inside the 2 ns by which p1e leads p1 and the 5 ns between p2 falling and p1 rising. The sleep current at ff_wcs is 14.2 nA against the 15 nA budgeted for the CMFB, switches and drivers together in Design notes: switches, CMFB and drivers (Sleep leakage). That budget is not a row, and the power_down row of 100 nA is stated at fast alone.

## CMFB (cmfb_tb)

Ideal sources drive the outputs at vcmo in track and with a 0.7 V differential signal in hold, with a common-mode offset of 0, +50 and -50 mV in three holds. The run starts in track with both capacitor sets written. cmc_gain is the share of the output common-mode offset that one hold moves onto cmc, corrected for the offset that cmc already carries. cm_shift_mv is the shift of the held output common mode that the zero-offset step of cmc leaves once the loop has settled.

| Figure | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| write_error_mv (sets against vcmo and cmref) | 0.010 | 0.008 | 0.011 | 0.008 | 0.004 |
| sense_error_mv (sets against outputs and cmc) | 0.009 | 0.008 | 0.011 | 0.010 | 0.003 |
| cmc_track_error_mv (cmc - cmref, first track) | -0.008 | 0.010 | -1.591 | -0.006 | -1.144 |
| cmc_step_zero_mv | 0.029 | 0.070 | 0.262 | 0.032 | 0.209 |
| cmc_change_pos_mv (+50 mV) | 7.08 | 7.12 | 7.23 | 7.07 | 7.22 |
| cmc_change_neg_mv (-50 mV) | -7.89 | -7.88 | -7.74 | -7.88 | -7.79 |
| cmc_gain | 0.1413 | 0.1415 | 0.1411 | 0.1411 | 0.1414 |
| cm_shift_mv | -0.19 | -0.50 | -0.27 | -0.22 | -0.33 |
| cmfb_dynamic_ua | 0.62 | 0.66 | 0.57 | 0.55 | 0.69 |

The share is 1/7 at every crossing, as the 1.8 pF attenuation capacitor sets it. At 85 C the operating point puts cmc 1.1 to 1.6 mV below cmref, because the sleep pull-down on cmc leaks against the high-ohmic DC path of set A.

## Amplifier operating point (amplifier_op)

The amplifier in the hold network at code 4, output differential zero. a01 is the first-stage gain (low drive nodes against the input pair), a02 the second-stage gain at zero output, and a2_at_edge the second-stage gain at the worse end of +-0.7 V. The offsets are the drive nodes against their replica voltages, which the drive_reset row bounds at the end of track.

| Figure | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| gm1_us, gm2_us | 159, 912 | 156, 904 | 167, 930 | 177, 922 | 143, 856 |
| a01 | -86 | -106 | -53 | -94 | -54 |
| a02, a2_at_edge | -43.7, -36.4 | -46.5, -40.4 | -39.0, -24.5 | -42.8, -33.2 | -45.8, -39.2 |
| vfold, vlow, vhigh (V) | 0.137, 0.350, 0.781 | 0.133, 0.403, 0.839 | 0.155, 0.294, 0.741 | 0.136, 0.409, 0.593 | 0.149, 0.280, 0.993 |
| high_offset_mv, low_offset_mv | -2.38, 0.30 | -1.66, -0.71 | -2.57, 1.44 | 3.82, -10.81 | -7.33, 8.22 |
| ifp_ua, ifn_ua (floating pair) | 7.55, 8.41 | 6.72, 7.44 | 9.73, 10.72 | 8.90, 9.85 | 7.03, 8.41 |

The first-stage gain at the ff crossings is 53 and 54, against 86 at tt, and it no longer collapses there (30 and 40 with the degenerated stack before). The folding node sits at 0.13 to 0.16 V at every crossing, because the cascode gate now follows vdss in rppd. doc/sizing.md gives each device's margin over vdss at these crossings.

## Whole circuit (quiescent, gain, trim)

| Figure | Row | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| quiescent.output_cm_mv | held_common_mode, at most 10 mV | 4.86 | 5.21 | 5.71 | 9.57 | 2.49 |
| quiescent.vcmo_track_ua | vcmo_track_current, at most 1 uA | 0.0020 | 0.0019 | 0.0018 | 0.0015 | 0.0027 |
| quiescent.vcmi_track_ua | vcmi_track_current, at most 1 uA | 0.0051 | 0.0059 | 0.0046 | 0.0041 | 0.0068 |
| quiescent.vhref_change_mv | vhref_track_hold, at most 10 mV | 0.113 | 0.077 | 0.222 | 0.167 | 0.095 |
| quiescent.vlref_change_mv | vlref_track_hold, at most 10 mV | 0.001 | 0.001 | 0.001 | 0.000 | 0.004 |
| gain.error_pct, worst of 8 codes | gain_error, at most 0.15 % | 0.0306 | 0.0239 | 0.0595 | 0.0289 | 0.0460 |
| cmloop.phase_margin_deg, worst code (0) | cm_phase_margin, at least 50 deg | 64.17 | 66.30 | 61.81 | 53.88 | 68.55 |
| cmloop.track_phase_margin_deg, worst code (0) | cm_track_phase_margin, at least 50 deg | 65.87 | 68.14 | 63.70 | 55.12 | 70.45 |
| trim.code | | 4 | 4 | 4 | 4 | 4 |
| trim.settling_mv | settling, at most 0.4 mV | 0.0022 | 0.0025 | 0.0003 | 0.0006 | 0.0017 |
| trim.settling_untrimmed_mv | settling_untrimmed (stretch), at most 0.4 mV | 0.0022 | 0.0025 | 0.0003 | 0.0006 | 0.0017 |
| trim.phase_margin_deg | phase_margin, at least 50 deg | 59.50 | 61.70 | 55.89 | 56.11 | 62.23 |
| trim.unity_gain_mhz | | 19.3 | 17.5 | 21.7 | 23.6 | 15.9 |
| trim.after_p2_mv | | 6.25 | 5.50 | 7.30 | 5.46 | 7.56 |

Every row here is met. The gain error at ff_hot_low fell from 0.1015 to 0.0595 %, because the first-stage gain there rose from 30 to 53. The held common mode rose at every condition (2.14 to 4.86 mV at tt, 6.16 to 9.57 mV at ss_bcs), and at ss_bcs it uses 96 % of its row. No run here finds its cause: the sizes of the folding stack and its bias changed in the same step. The common-mode loop margin is least at ss_bcs and code 0 (53.9 deg in hold, 55.1 in track). The trim procedure chose code 4 at every condition, and the least phase margin, 55.9 deg, is at ff_hot_low.

## Output-stage quiescent current

The quiescent current of one output device, from the hold operating point of amplifier_op (iq_ua, the output nmos) and from the end of the last track of the quiescent bench (iq_ua, the output pmos). The quiescent bench gives 26.7 uA at tt.

| Crossing | amplifier_op iq_ua | Against 26.7 uA |
|---|---|---|
| ss_cold_high | 23.56 | -12 % |
| ff_hot_low | 33.60 | +26 % |
| ss_bcs | 24.50 | -8 % |
| ff_wcs | 29.71 | +11 % |

The quiescent bench no longer prints iq_ua (its device name is renumbered in the extracted netlist), so the current is taken from amplifier_op alone, which gives 26.74 uA at tt.

## Misses

- The function and quiescent decks read the replica voltages under the names that the extracted amplifier gives them (xoutput_vhref, xoutput_vlref). On the schematic these nets are xoutput.vhref and xoutput.vlref, so these runs used copies of the two decks and their post scripts with only those probes renamed, in the run folders. The committed decks are unchanged.
- The first runs of the trim bench at the four crossings for this note (commit c912574) stopped at once with "unknown subckt": the bench's cell list named the amplifier's blocks but not the amplifier itself, and bench/trim.py, unlike the deck benches, does not include circuit/amplifier.spice. The configuration now gives the trim bench the amplifier as one cell, from its schematics, as signoff/sample_hold.toml does (commit 8017545), and the runs above come from it.
- drive_reset misses at ss_bcs, with the low drive nodes 10.8 mV below vlref at the end of every track. It is a static offset of the floating class-AB pair against its replica, not a node left floating: amplifier_op shows the same offset in the hold operating point (low_offset_mv of -10.81). ff_wcs, which missed with 10.89 mV before, now gives 8.28 mV.

| Figure (function, probes renamed) | Row | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| error_mv | function, at most 1.5 mV | 0.220 | 0.172 | 0.431 | 0.208 | 0.340 |
| before_capture_mv | capture_steady, at most 0.1 mV | 0.0001 | 0 | 0 | 0.0001 | 0 |
| drive_reset_mv | drive_reset, at most 10 mV | 2.40 | 1.67 | 2.56 | 10.82, missed | 8.28 |
| after_p2_mv | | 5.42 | 4.76 | 6.42 | 4.57 | 6.72 |

The miss at ss_bcs stands, and it is listed on signoff/pending with the drive_reset row.
