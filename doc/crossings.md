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

with BENCH the name in the table heading. The tt column is the same command at tt, for comparison. The trim bench took 790 to 850 s a crossing and the function bench about 130 s. Every other bench took under 45 s.

No block stops working at any crossing. Every row is met except drive_reset, which the class-AB output stage misses at ss_bcs (10.75 mV) and ff_wcs (10.89 mV) against 10 mV (see Misses).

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
| gm1_us, gm2_us | 158, 922 | 155, 914 | 167, 948 | 177, 932 | 143, 874 |
| a01 | -131 | -181 | -30 | -124 | -40 |
| a02, a2_at_edge | -43.5, -36.2 | -46.3, -40.2 | -38.7, -24.1 | -42.6, -33.1 | -45.4, -38.9 |
| vfold, vlow, vhigh (V) | 0.171, 0.351, 0.780 | 0.201, 0.404, 0.839 | 0.142, 0.297, 0.739 | 0.152, 0.410, 0.592 | 0.182, 0.282, 0.992 |
| high_offset_mv, low_offset_mv | -3.09, 1.51 | -2.27, 0.37 | -4.12, 4.00 | 3.19, -9.70 | -8.91, 10.82 |
| ifp_ua, ifn_ua (floating pair) | 7.43, 8.21 | 6.62, 7.26 | 9.45, 10.28 | 8.77, 9.62 | 6.81, 8.03 |

At both ff crossings the first-stage gain falls to 30 to 40, against 131 at tt. The folding node sits at 0.14 V at ff_hot_low and 0.18 V at ff_wcs, and the nmos cascode above it has only 0.16 V and 0.10 V from drain to source. This low first-stage gain sets the gain error at ff_hot_low below.

## Whole circuit (quiescent, gain, trim)

| Figure | Row | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| quiescent.output_cm_mv | held_common_mode, at most 10 mV | 2.14 | 2.10 | 3.11 | 6.16 | 0.83 |
| quiescent.vcmo_track_ua | vcmo_track_current, at most 1 uA | 0.0016 | 0.0014 | 0.0014 | 0.0009 | 0.0021 |
| quiescent.vcmi_track_ua | vcmi_track_current, at most 1 uA | 0.0051 | 0.0059 | 0.0046 | 0.0041 | 0.0068 |
| quiescent.vhref_change_mv | vhref_track_hold, at most 10 mV | 0.110 | 0.075 | 0.225 | 0.166 | 0.092 |
| quiescent.vlref_change_mv | vlref_track_hold, at most 10 mV | 0.003 | 0.004 | 0.005 | 0.005 | 0.006 |
| gain.error_pct, worst of 8 codes | gain_error, at most 0.15 % | 0.0210 | 0.0150 | 0.1015 | 0.0220 | 0.0620 |
| trim.code | | | 4 | 4 | 4 | 4 |
| trim.settling_mv | settling, at most 0.4 mV | | 0.0020 | 0.0029 | 0.0006 | 0.0013 |
| trim.settling_untrimmed_mv | settling_untrimmed (stretch), at most 0.4 mV | | 0.0020 | 0.0029 | 0.0006 | 0.0013 |
| trim.phase_margin_deg | phase_margin, at least 50 deg | | 61.16 | 58.18 | 55.85 | 61.68 |
| trim.unity_gain_mhz | | | 17.9 | 20.2 | 23.8 | 16.2 |
| trim.after_p2_mv | | | 5.48 | 7.24 | 5.42 | 7.57 |

Every row here is met. The gain error at ff_hot_low uses two thirds of its limit, and most of it is the finite loop gain of the amplifier_op table (a01 a02 of about 1170, so 1/(a01 a02) is 0.086 %). The held common mode at ss_bcs uses 62 % of its limit. The trim procedure chose code 4 at every crossing, and the least phase margin, 55.85 deg, is at ss_bcs, where the ss devices meet the smaller bcs Miller capacitors. The trim bench was not run at tt for this note.

## Output-stage quiescent current

The quiescent current of one output device, from the hold operating point of amplifier_op (iq_ua, the output nmos) and from the end of the last track of the quiescent bench (iq_ua, the output pmos). The quiescent bench gives 27.2 uA at tt.

| Crossing | amplifier_op iq_ua | quiescent iq_ua | Against 27.2 uA |
|---|---|---|---|
| ss_cold_high | 23.92 | 23.92 | -12 % |
| ff_hot_low | 34.51 | 34.52 | +27 % |
| ss_bcs | 24.88 | 24.88 | -9 % |
| ff_wcs | 30.57 | 30.56 | +12 % |

The two benches agree to 0.01 uA, as they must when the track state is the quiescent state of hold.

## Misses

- When these runs were made, the function deck and its post script still read the replica voltages under their names before the track-state change and stopped at every corner. They were run from a copy with only those two probes moved to xdut.xamp.xoutput, on a copy of bench/devices/crossings.toml in the run folder with the same corners (`signoff sim`, `--samples 0`). The committed deck now carries the same two probes, so the copy's figures below are those of the committed bench.
- drive_reset misses at ss_bcs and ff_wcs. At ff_wcs the low drive nodes sit 10.9 mV above vlref and the high drive nodes 8.8 mV below vhref at the end of every track, so the miss is a static offset of the floating class-AB pair against its replica and not a node left floating. amplifier_op, which is committed, shows the same offsets in the hold operating point (low_offset_mv of -9.70 at ss_bcs and 10.82 at ff_wcs).

| Figure (corrected copy of function) | Row | tt | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| error_mv | function, at most 1.5 mV | 0.152 | 0.108 | 0.728 | 0.159 | 0.457 |
| before_capture_mv | capture_steady, at most 0.1 mV | 0.0001 | 0 | 0 | 0 | 0 |
| drive_reset_mv | drive_reset, at most 10 mV | 3.56 | 2.76 | 4.85 | 10.75, missed | 10.89, missed |
| after_p2_mv | | 5.42 | 4.76 | 6.36 | 4.55 | 6.68 |

The circuit was not changed for this note, so both misses stand. They are the same offset that misses the row at fast, and they are listed with it on signoff/pending.
