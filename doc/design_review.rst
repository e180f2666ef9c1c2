Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete failing cases through it. The table keeps each fault that held, its fix, and the run that now covers it. A second reading of the plan added four cases (R1 to R4 below). A review of the landed circuit added L0 to L12, and a separate reading of the track-state change (doc/track-state.md), by a reviewer who had only the specification, the plan and that note, added L13 to L18. A review of the landing with the drawn amplifier, which ran the clean-clone CI, read the netlists, the layout script and the GDS, ran its own decks at the corners and crossings and applied deliberate slips to the figure code, added E1 to E10. E1 to E10 name the run behind each result. Results are from the schematic, from ``signoff run signoff/sample_hold.toml`` unless a row names another bench, and the figures are those of the CI run of 2026-12-25 recorded in doc/results.md unless a row names another run. Rows 1 to 11 and R1 to R4 keep the results of the first whole circuit, from the run of 2026-12-24, where L0 to L18 do not supersede them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 16 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - After a sleep of 100 us or more the outputs have leaked toward the rails while cmc is parked, and a CMFB that keeps its working charge in capacitors needs several holds to recover it.
     - high
     - The CMFB capacitors are rewritten across vcmo and cmref in every track and cmc is held at cmref, while rst switches the outputs to vcmo. No charge has to survive a sleep.
     - wakeup bench, released from outputs and CMFB plates set near opposite rails, against the sign of the first sample, and top plates at ground, and compared with a run of the same code that never slept
     - Worst wake-up 0.76 us at tt, 0.77 us at slow and 0.76 us at fast against 2 us, equal at every code at the worst phase.
   * - 2
     - At fast, 1.32 V and 85 C, the floating class-AB pairs, the replica and every static driver each hold the full supply across one off device, well past 100 nA in total.
     - high
     - A pd series switch in each floating pair and in each replica branch, stacked or sleep-switched drivers, and short sleep switches where each type leaks least. The first whole-circuit run still gave 137 nA, most of it drain leakage of the output pmos into their wells, so a 40 um by 0.35 um sleep header now stacks a second off device above both output pmos, their wells and the pmos replica, and a sleep switch stacks one on the tail.
     - powerdown row at fast, bench/devices/leakage.cir
     - 76.9 nA at fast against 100 nA.
   * - 3
     - At slow the output pair of the class-AB loop needs long devices to fit 1.08 V, and their gate capacitance then lowers the second pole, while at fast the low drive node starves the folding cascode and sink.
     - high
     - Lengths from the device benches: output nmos 12/1 um, output pmos 36/0.2 um. The loop leaves 0.28 V to the floating pair at slow, the drive nodes carry below 0.2 pF, and no capacitor level shift is needed.
     - bench/devices/vth.cir, bench/devices/leakage.cir, bench/devices/amplifier_op.cir; phase_margin and gain_error rows at every corner
     - Phase margin 64.9 degrees at tt, 65.8 at slow and 69.6 at fast. Gain error 0.040 % at tt, 0.015 % at slow and 0.092 % at fast against 0.15 %. At fast the first stage has a gain of only 30, so that row has the least margin.
   * - 4
     - With rst the complement of p2, the output short starts within one inverter delay of the edge at which the SAR samples.
     - high
     - rst is a buffered copy of p1 and rises 5 ns after p2 falls.
     - function and trim benches print the output change from the falling p2 edge to 2 ns after it; bench/blocks/drivers_tb.cir
     - rst rises 5.0 ns after p2 falls at every corner. The outputs still move by 4.4 to 5.5 mV within 2 ns of p2 falling, which is case R3 below.
   * - 5
     - Wake-up was shown at one release phase. A release 0.25 us after a p1 edge ends its first complete hold late.
     - medium
     - The circuit is ready 1 us after release, and the bench releases pd at four phases and then searches the slip (case R4).
     - wakeup row
     - See finding 1 and case R4.
   * - 6
     - A 12-bit capture has an LSB as large as the settling limit, so a clipped or aliased capture reads as settled and the worst code can look best.
     - high
     - The procedure ranks on the mid-hold capture, over a SAR range 5 % wider than full scale, in both directions, and fails on clipped, out-of-window, missing and unreadable captures and on directions more than one code apart. The first run showed that errors of one LSB are quantisation alone, so they rank as none.
     - tests/test_trim.py with the cases of tests/cases/, the trim bench at every corner
     - Every test passes, including the transistor captures of the slow corner. At tt and fast every code settles to within one LSB by mid-hold and the procedure keeps code 4. At slow the mid-hold errors differ without order and the procedure picks code 6, which settles to 0.011 mV. With mismatch at slow it fails on 2 of 8 samples, an open item (doc/notes-amplifier.md, signoff/pending).
   * - 7
     - With every node at 0 V the pmos mirror gates are fully on, so the bias starts even with a dead start-up, and the row never exercises it.
     - medium
     - bias_startup releases from every node at 0 V, from the parked state after 1 us of pd and after a 20 ns pd pulse, and keeps the worst.
     - bias_startup row, fault bias_startup_open
     - 0.305 us at tt, 0.308 us at slow and 0.313 us at fast against 1.5 us. With the start-up device disconnected, the parked copy never starts and the row reads 1.6 us (bench/startup.cir before the bias devices were split into fingers), and the fault is caught in the CI run.
   * - 8
     - Each Cc gets at most half the tail current, so slewing at slow and code 7 took twice the budget.
     - medium
     - Slewing budgeted at (I_tail/2)/Cc, with the 24 uA tail sized at slow and code 7 (doc/sizing.md), and linear settling to 1.9e-4 a side.
     - trim bench, error at each code printed at every corner
     - At tt the end-of-hold error is 0.39 mV at code 0, 0.21 mV at code 1 and below 0.1 mV from code 2 up. At slow every code is below 0.17 mV.
   * - 9
     - Each corner needed about 31 transients, and CI would take 25 to 60 minutes.
     - medium
     - One whole-circuit transient was timed first, every hold starts from reset, and the trim and gain benches sweep their codes in one transient.
     - CI time recorded in doc/simulation.md
     - See doc/simulation.md.
   * - 10
     - At 85 C the folding sinks raise the excess noise factor, and the integrated noise passes 150 uV.
     - low
     - The folding sinks and the tail were degenerated with rppd resistors. The sinks lost theirs for headroom at fast (E1), and the noise row is computed at every corner.
     - noise row (stretch)
     - Not met: 296 uV at tt, 260 uV at slow and 355 uV at fast. The sampled part is 75 uV, and the hold-phase part is the thermal noise of the 6 um input pair over the closed-loop bandwidth (doc/notes-amplifier.md).
   * - 11
     - A 15 ns tracking time constant that falls to a few ns at the signal extremes gives a third harmonic near -36 dBc on a 1 MHz sine.
     - low
     - The bottom-plate gates are sized so that the tracking time constant moves by at most 0.3 ns over the swing.
     - bench/devices/tgate.cir; thd row of the model
     - Spread 0.267 ns at slow and 0.022 ns at fast (doc/switches.md). The thd row waits for the model.
   * - R1
     - If cmc drives the folding sinks, a rise of the output common mode raises cmc, pulls the drive nodes down and raises the outputs further: the CMFB is positive feedback.
     - high
     - The folding sinks have a fixed bias, and cmc drives an nmos whose current a pmos mirror adds at the top of both output branches.
     - cm_phase_margin row, whose margin routine fails on a loop phase near 180 degrees at low frequency
     - 88.1 degrees at tt, 83.7 at slow and 90.0 at fast. The case held: in a hand-run operating point of the amplifier at tt (not kept), 1 % more sink current raised the output common mode by 1.8 mV, the sign that closes a positive loop through cmc.
   * - R2
     - In track the drive nodes are shorted side to side but nothing sets their common mode, so they drift to a rail and the hold starts from there.
     - high
     - First fixed by tying the drive nodes to the replica voltages in track. That fix loaded the replicas and dragged vcmo (case L0), and it is replaced: the common-mode loop now stays closed in track through CMFB set A, so the side-to-side shorts are enough (doc/track-state.md).
     - own row drive_reset (drive nodes against the replica voltages at the end of track), quiescent bench rows
     - The case held: with only the side-to-side shorts and no loop in track, a hand-run copy of the function bench at tt (not kept) left the high nodes at 0.14 V in track, against 0.73 V for vhref. With the loop closed in track see L0.
   * - R3
     - Once p2 falls the loop is open and the outputs move, so a SAR that samples on the falling edge of p2 takes a moved value.
     - high
     - The SAR samples 2 ns before p2 falls (README, interface), and every end-of-hold figure is taken there.
     - own row capture_steady, function and trim benches
     - The output moves by 4.4 to 5.5 mV within 2 ns after p2 falls, and by at most 0.2 uV over the 2 ns before the capture.
   * - R4
     - Four release phases can miss the phase at which the first good hold slips by one period, which is where the wake-up is longest.
     - medium
     - The wakeup bench brackets every phase at which the first good hold moves later, from four release phases at code 4, and bisects each to 8 ns. The other codes start from those brackets and bisect again only where their own step lies elsewhere.
     - wakeup row
     - The slip lies near 234 ns after a p1 edge at tt and fast and near 227 ns at slow. The wake-up just past it is 0.76 to 0.77 us, against 0.74 us at the worst of the four fixed phases.
   * - L0
     - The output stage is not quiet in track. The drive nodes were tied to the replica voltages, and the branch imbalance went into the 2 uA replica chains: vlref sat at 0.19 V in track against 0.35 V in hold at tt, the output pmos pushed 29 uA a side into vcmo, and the held output common mode sat 90 mV above vcmo.
     - high
     - The common-mode loop stays closed in track through a second CMFB capacitor set, the outputs are shorted to each other and the drive nodes side to side, and nothing is tied to vcmo or to a replica (doc/track-state.md, reviewed separately, cases L13 to L18). An attempt at an exact open-loop track state came first and left 13 to 40 uA in vcmo (doc/notes-amplifier.md).
     - own rows held_common_mode, vcmo_track_current, vcmi_track_current, vhref_track_hold and vlref_track_hold (quiescent bench) at every corner
     - The case held: a hand-run transient of the landed circuit at tt (not kept) read vlref 0.190 V in track and 0.349 V in hold, 58 uA from vcmo in track and the held common mode 90 mV above vcmo. Now, from the quiescent bench: held common mode within 2.1, 4.3 and 0.9 mV of vcmo at tt, slow and fast, vcmo and vcmi currents in track below 0.01 uA, vhref and vlref within 0.13 mV from track to hold.
   * - L1
     - The wake-up search compared each held value with the last one of the same run, so outputs stuck at a rail read as settled at once.
     - high
     - Every held value is compared with the value that the same input and code hold in a run that never slept. The leaked start state has the sign opposite to the first sample, and a known-answer test with stuck outputs fails.
     - wakeup row, tests/test_wakeup.py
     - The case held: the old comparison gave 0 us for outputs stuck at 0 V or 1.1 V (test inputs in tests/test_wakeup.py). With both CMFB sets leaked as well (case L17) the wake-up is 1.26, 1.49 and 1.25 us at tt, slow and fast.
   * - L2
     - The release phase of the slip was searched at code 4 only, so a code that slips elsewhere was never seen at its own worst phase.
     - medium
     - Every code is bracketed and bisected at its own slip, and the worst over the codes is printed.
     - wakeup row
     - Every code slips at 234.4 ns after a p1 edge at tt and reads 1.26 us there.
   * - L3
     - Settling was taken from two transients with different histories, and the 2 us reference hold could not see a tail near 1 us.
     - high
     - Each of the 16 holds of the trim bench is a long hold, read at the SAR capture and at its own end, and the bench fails where the last 0.5 us of a long hold moves by 0.02 mV or more.
     - settling, settling_mismatch and settling_untrimmed rows, tests/test_command_benches.py
     - The case held: most of the 0.028 mV landed figure at tt was the difference between the two transients (0.0026 mV with the same circuit in one transient). The 1 us tail was the floating trim plates of L9. The long holds now drift by less than 0.0001 mV in their last 0.5 us at tt.
   * - L4
     - The arithmetic of the printed figures had no tests, and six deliberate slips in it left every test passing.
     - medium
     - The arithmetic moved into measure/ with known-answer tests (unequal values in both orders, a factor of 2, a sign slip, capture instants against the p2 edges, missing and garbled inputs). 21 deliberate slips, applied one at a time to a copy, each made a test fail.
     - tests/test_settling.py, test_wakeup.py, test_post.py, test_command_benches.py
     - The case held as stated. Every test passes on the product.
   * - L5
     - The AC benches sat where their 1 G DC dividers put them, not at the hold quiescent point (outputs at 0.854 V at fast, inputs at 0.43 V), the differential margin was taken at 0 V only and the common-mode margin at code 4 only.
     - medium
     - The DC paths give the top plates vcmi and cmc the output common mode less vcmo - cmref, with a 20 Mohm cmc path because the CMFB switches leak a few nA at fast. The trim bench takes the worst margin of 0 and +-0.8 V differential, and cmloop the worst of the 8 codes.
     - phase_margin and cm_phase_margin rows
     - At tt the differential margin is 58.98 degrees at 0 V and 59.21 at +-0.8 V. The common-mode margin is worst at code 0: 65.7, 60.8 and 69.4 degrees in hold and 67.9, 62.9 and 68.6 degrees in track at tt, slow and fast.
   * - L6
     - The start-up bench judged the bias current against its own final value, with about 0.1 pF on the bias lines against 0.5 pF in the amplifier, so a bias settling fast to zero current would pass.
     - high
     - Each released copy is judged against a copy that starts from its operating point and never sleeps, and every copy drives an amplifier and a CMFB as its load. A copy that never reaches the band reads the whole window.
     - bias_startup row, fault bias_startup_open
     - 0.310, 0.297 and 0.326 us at tt, slow and fast. With the start-up device's drain net mistyped, the parked and pulsed copies never start and the row reads 1.70 us.
   * - L7
     - The output-stage quiescent current did not track: 10, 20 and 34 uA a side at slow, tt and fast, because the floating-pair branch current is the sink less half the tail, and the tail ran short by its uncopied switch drop while the sinks and the pmos replica sink sat at other drain voltages than their references.
     - high
     - Copied switch drop, low-voltage cascode sink reference, mirrors with their reference's finger width, floating-pair pmos in own wells at 0.25 uA/um, longer floating-pair nmos (doc/track-state.md).
     - quiescent bench (iq_ua, printed), bench/devices/amplifier_op.cir
     - The branch now matches four times the replica within 3 % at every corner, and with mismatch at slow every sample trims (settling_mismatch at slow, worst 0.0092 mV). The quiescent current is 19.9, 27.2 and 38.6 uA at slow, tt and fast, -27 % and +42 % from tt, which misses the aim of 25 %. The bias current itself moves -13 % and +28 % (it follows T/R, which keeps gm2/gm1 and so the damping constant), and the rest is drain-induced barrier lowering of the output nmos at vdd/2. Three attempts are recorded in doc/notes-amplifier.md. The phase margin stays 58.8 to 59.0 degrees over the corners, so the spread does not cost the rows.
   * - L8
     - The folding sinks carried 20 uA against a 24 uA tail, so a fully steered pair cut one cascode off and the Miller currents were 8 and 12 uA.
     - medium
     - Each sink carries 28 uA, the whole tail and 4 uA more, with a 16 uA branch.
     - trim bench, settling at every code
     - Every code settles within 0.004 mV of its own long hold at slow and within 0.002 mV at tt.
   * - L9
     - A slow settling component that no two-pole model predicts: 0.39 mV at code 0 and 0.21 mV at code 1 at tt, and mid-hold errors of 3 to 13 LSB at slow.
     - high
     - Traced to the plates of unselected trim units, which floated, leaked through their off switches as the output swung and gave the charge back over microseconds. They are now parked at their own output (doc/notes-amplifier.md).
     - trim bench, error at every code
     - Repeated holds of one sample at code 0 crept by 0.37 mV over seven periods before the fix and agree within 0.1 uV after it (hand-run transient, not kept). Code 0 now settles to 0.0003 mV at tt and 0.0009 mV at slow, and the mid-hold errors are 0 or 1 LSB at every code.
   * - L10
     - At the fast process, 85 C and 1.08 V the low drive node sat at 0.276 V, leaving the folding sink 0.104 V and the cascode 0.137 V, and the gain error there read 0.181 %.
     - high
     - The output nmos keeps 1 um, since 0.5 um lowered the low node there to 0.274 V. The sink reference follows the sink drain, and the crossing is an own row.
     - own row gain_error_low_supply (fast, vdd 1.08 V)
     - The low node sits at 0.297 V there and the gain error is 0.1015 % against 0.15 % (`signoff sim signoff/sample_hold.toml gain --corner fast --at vdd=1.08`). With mismatch there, 2 of 8 samples read 0.155 % and 0.156 %, which no row holds (the mismatch rows run at tt).
   * - L11
     - The hold-phase noise is twice the stretch limit, with about 33 nV per root hertz input-referred against the 21 nV that the notes gave.
     - low (stretch row)
     - Analysis and decision in doc/notes-amplifier.md: 35 nV per root hertz, noise bandwidth 62 MHz, and 150 uV would need about four times gm1 and Cc. That analysis was wrong (E9): the fourfold route lands near 220 uV. The first stage keeps its size.
     - noise row (stretch)
     - 285.5 uV at tt, not met, printed.
   * - L12
     - Asleep at fast, the cascode-bias sink xbcn_snk held the full supply across one off device and leaked 24.4 nA of 76.9 nA.
     - medium
     - Each cascode-bias branch stacks a sleep switch on its copy device. The powerdown bench prints the largest single path.
     - power_down row
     - 58.6 nA at fast, largest single path 5.7 nA.
   * - L13
     - With the replica pmos in its own well on vhref, a sleep at fast could forward-bias its drain into that well, because vfp was parked at vdd while vhref followed vdd_out down behind the off header.
     - high
     - vfp is parked at vdd_out instead of vdd.
     - power_down row
     - Not simulated before the fix. 58.6 nA at fast with it.
   * - L14
     - Doubling the branch current at unchanged densities halves the output resistance of the top side, so the gain error at fast was estimated at 0.12 to 0.20 %.
     - high
     - None needed: the case turned out wrong.
     - gain_error and gain_error_low_supply rows
     - 0.078 % at fast and 0.102 % at fast and 1.08 V. The top current now comes wholly from the cascoded common-mode mirror.
   * - L15
     - A 0.5 um output nmos at equal width doubles W/L, so it does not lift the low node at fast.
     - medium
     - The output nmos went back to 1 um.
     - gain_error_low_supply row, doc/crossings.md
     - The case held: the low node at the fast, low-supply crossing was 0.274 V at 0.5 um and is 0.297 V at 1 um (hand-run quiescent transients, not kept).
   * - L16
     - More common-mode transconductance and more gate on the common-mode mirror leave the stability of the loop unshown, in hold and now also in track.
     - medium
     - A 1.8 pF capacitor on cmc divides the sensed common mode by about seven, the mirror devices are 0.5 um long, and cmloop measures the loop in track as well as in hold at every code.
     - cm_phase_margin and cm_track_phase_margin rows
     - The case held: with the whole top current on a 4 to 1 mirror the margin was 31.6 degrees at code 4 and tt. Now 60.8 degrees or more in hold and 62.9 or more in track, worst at code 0 and slow.
   * - L17
     - After a long sleep set A, which closes the loop in the first track, has leaked toward ground, and the wake-up bench leaked only the old single set, toward opposite rails.
     - low
     - The wake-up bench leaks set A toward ground and set B and the outputs toward opposite rails.
     - wakeup row
     - The case held: the wake-up at release phase 0 rose from 0.49 to 0.99 us at every corner. The worst is 1.49 us at slow, against 2 us.
   * - L18
     - The cases of the change were missing from this table, case R2 described a fix that the change removes, and vfp at slow kept only about 12 mV above the 0.15 V compliance of its sink.
     - low
     - This table and R2 were rewritten. vfp at slow was measured rather than estimated.
     - this table; a hand-run quiescent transient at slow (not kept)
     - vfp sits at 0.167 V at slow, 17 mV above the compliance.
   * - E1
     - At ff and 85 C the folding sink sat 50 mV inside its vdss, the top source 2 mV and the pmos cascode 21 to 30 mV (-69 mV at ff_wcs), because the low node is the output nmos gate at 0.28 to 0.30 V, and the first-stage gain fell to 34 (30 at 1.08 V). Over 8 mismatch samples at fast and 1.08 V the gain error reached 0.166 %.
     - high
     - The sinks and top sources lost their 30 mV degeneration and run at half their density, and the cascode gates are lifted by 2 uA in rppd, whose drop follows vdss with temperature. The 50 mV aim is out of reach at the fast conditions (vdss stays above about 4.5 kT/q), so the nmos stack is centred there, with three attempts in doc/notes-amplifier.md. Own row gain_mismatch_low_supply.
     - bench/devices/amplifier_op.cir prints every signal-path device's margin at 0 and +-0.7 V (doc/sizing.md, Headroom of the signal path); gain_mismatch at tt and fast, gain_mismatch_low_supply, phase_margin_mismatch, drive_reset; pending row headroom
     - Schematic, commit 06348c1: worst margin -6, -10 and -14 mV at fast, ff_hot_low and ff_wcs (nmos cascode), at least 14 mV at tt, slow and the slow crossings. First-stage gain 57 at fast and 53 at 1.08 V. Gain error over 8 samples at fast and 1.08 V 0.052 to 0.072 %; phase margin over 8 samples 56.2 to 62.1 degrees at fast and 54.5 to 60.4 at fast and 1.08 V; common-mode margin at ss_bcs over 8 samples 52.8 degrees in hold and 52.5 in track. drive_reset at fast fell from 10.15 to 7.59 mV and at ff_wcs from 10.89 to 8.29 mV, and rose at slow to 9.43 mV and at ss_bcs to 12.23 mV. Extracted core, commit a7e389a (`signoff run signoff/sample_hold.toml` on a clone): gain_mismatch 0.027 to 0.045 % at tt and 0.046 to 0.060 % at fast, gain_mismatch_low_supply 0.055 to 0.076 %, phase_margin_mismatch 54.4 to 61.6 degrees at tt, 56.0 to 62.1 at slow and 52.2 to 58.8 at fast (sample 8), all met; drive_reset 2.44, 8.21 and 7.65 mV at tt, slow and fast, and 10.76 mV at ss_bcs (a copy of the configuration with that corner), which stays on signoff/pending. Schematic at the crossings, commit 8017545: every device margin as in doc/sizing.md (worst -15 mV, nmos cascode at ff_wcs), common-mode margin at ss_bcs 53.9 degrees in hold and 55.1 in track at code 0.
   * - E2
     - The input pair was one four-finger cell A B B A with its dummies on separate Activ 0.40 um away, so both inp fingers sat at the diffusion ends and both inn fingers inside. Common centroid cancels a gradient but not that difference in diffusion length and neighbours, and the kit models cannot show it.
     - medium
     - The pair is drawn D A B B A D on one Activ at one 0.68 um gate pitch. The dummies have gate, source and drain on fold_p, in the tail's well.
     - tests/test_placement.py (input pair order, and a pair wired A B A B, which must fail)
     - Order D A B B A D on one Activ at one pitch, centroid offset 0.0 nm (`python3 -m pytest -q tests/test_placement.py` on commit a7e389a, GDS extracted by KLayout).
   * - E3
     - The folding sinks sat side by side with centroids 28.6 um apart and no dummies, the common-mode stack sat beside one cascode, and xcmd and its park sat at different distances from the two top sources, while the layout note claimed mirrored halves with row-end dummies. The sinks and top sources carry the whole folding current.
     - medium
     - The folding stack is drawn from a size table: sinks and top sources interleaved by island in mirrored halves, one call a side, with dummies on the same Activ, cascodes mirrored with end dummies, xcmd on the centre line with the high-node reset and the cmd park at equal distances, and the common-mode stack centred on xcm. At the sizes of E1 the 56 um sinks fold into two such rows, the lower with the sides swapped. The layout note was corrected.
     - tests/test_placement.py (finger order, common centroid and end dummies of each sink row and of the top sources, the swap of the lower sink row; stacks resized from the table); `signoff run signoff/amplifier.toml`
     - Centroid offsets 0.0 nm for both sink rows and the top sources (`python3 -m pytest -q tests/test_placement.py` on commit a7e389a, GDS extracted by KLayout). DRC and LVS clean, phase margin on the extracted core 56.97, 57.79 and 54.80 deg at tt, slow and fast (SIGNOFF PASS, same commit).
   * - E4
     - Nothing checked the placement: one trim row changed from p2 n2 p2 n2 to n2 p2 p2 n2 still passed DRC and LVS, and a pair wired A B A B would have too.
     - medium
     - tests/test_placement.py extracts each block with KLayout and checks the finger order, centroids and end dummies of the input pair, sinks and top sources, and each trim unit's bit, side, mirror image and centroid against circuit/miller_trim.spice. The planted slip tests/faults/trim_unit_swapped.patch swaps two trim units of bit 2 in a copy, and tests/faults/sink_rows_unswapped.patch draws the lower sink row as a copy of the upper one.
     - tests/test_placement.py (the planted slip must fail), signoff/amplifier.toml fault for the crossed unit
     - The swapped copy passes DRC and LVS (`signoff run --only drc,lvs` on the copy) and fails the placement check with the bit-2 centroids 0.25 columns off centre. The unswapped sink rows fail the check that the lower row swaps the sides (13 passed on commit a7e389a).
   * - E5
     - The read instants and windows of the quiescent figures were not pinned: the tests used waveforms flat through the hold and a current constant through the track, so a common mode read at mid-hold, a track current averaged over half the track, or a replica change read at mid-hold all passed.
     - low
     - Three known-answer tests whose waveforms move where a wrong instant or window reads another value. They found that the replica's end-of-track value was read 4 ns late, after p1e falls, and it is now read at the end of track.
     - tests/test_quiescent.py; 14 wrong copies of the figure code, each of which fails (run once, not kept)
     - At tt the replica rows move from 0.1137 to 0.1151 mV (vhref) and from 0.0070 to 0.0040 mV (vlref), from the same waveform of `signoff sim signoff/sample_hold.toml quiescent --corner tt`.
   * - E6
     - The long-hold drift check could have passed a long hold that rings, because its test used a monotonic tail, where the end-to-end change equals the excursion.
     - low
     - None needed in the figure code: the drift is already the excursion (largest less smallest) over the window. A ringing case was added.
     - tests/test_settling.py, a tail ringing 0.1 mV at 4 MHz that ends where it began, which must fail
     - The ringing case reads 0.2 mV and is refused. A copy that takes the end-to-end change fails both new tests.
   * - E7
     - The wake-up bench compared each held value with a reference run that never slept, but never checked the reference against the applied sample, so a reference dead in the same way as the released run read as woken at the first hold.
     - medium
     - The reference must hold the applied 0.7 V sample at a gain of 1 within 5 mV, or the bench stops with an error.
     - tests/test_wakeup.py, references stuck at 0, 1.1 and -1.1 V differential and the edges at 4.8 and 5.2 mV, and the whole bench on a dead reference
     - The wake-up row is unchanged at tt (1.2586 us, `signoff sim signoff/sample_hold.toml wakeup --corner tt`). The held values of a reference run are 0.1 to 0.6 mV from 0.7 V at tt, slow and fast.
   * - E8
     - The benches that start awake began their first track with the outputs near the upper rail (1.022 V at tt, 0.958 V at slow, 0.855 V at fast), because the CMFB capacitors are open in DC, and the first track ended 9 to 39 mV off vcmo.
     - low
     - The first period is left out of every figure: the function and gain decks apply their first sample in period 1 and the trim sweep begins with one plain period. An .ic of vdd/2 on the outputs was tried and fails, because cmc starts at cmref rather than its running level, which moves with corner and sample.
     - the post and trim-bench tests put junk in period 0; the function and gain decks are parsed for the first sample's period
     - The first track that is read ends 1.59, 3.84 and -0.38 mV off vcmo at tt, slow and fast, within 0.02 mV of the running value (a 2 us deck run with signoff sim, not kept). drive_reset at tt and slow moved from 3.64 and 7.90 to 3.14 and 7.18 mV on the circuit before E1.
   * - E9
     - The reason given for the missed noise row said that Cc near 4 to 5 pF and gm1 near 600 to 700 uS would meet 150 uV, but only the 10 to 100 MHz band follows Cc, and the folding sinks and top sources give most of the first stage's noise.
     - low (stretch row)
     - The device bench noise_breakdown breaks the hold-phase noise down by device group and band at codes 0, 4 and 7, and doc/notes-amplifier.md carries the table and the corrected analysis. The circuit is not changed for this row.
     - noise_breakdown device bench with its test; noise row (stretch)
     - Schematic at tt, code 4: 323.0 uV in hold, 331.5 uV in all. Top sources 40.7 % of the power, sinks 22.0 %, input pair 15.0 %, the output side 150 uV on its own. The fourfold route lands near 220 uV. Not met, printed.
   * - E10
     - Three documents disagreed with the circuit: the comment on the output nmos gave 0.5 um beside l=1u, the amplifier notes put the crossover of the loop bench's 1 Gohm paths near 1 Hz where 1 Gohm against 1.5 pF gives 106 Hz, and the layout note claimed row-end dummies that the drawing did not have.
     - low
     - The comment and the note were corrected, and the layout note describes the redrawn rows (E3).
     - reading of circuit/class_ab_output.spice, doc/notes-amplifier.md and doc/layout.md against the netlist and the GDS
     - Corrected.
   * - D1
     - Three documents called every hold after a sleep valid; the first hold after a release is lost at every corner.
     - medium
     - They now say holds ending within the wakeup figure after pd falls are invalid.
     - reading against doc/results.md
     - Corrected.
