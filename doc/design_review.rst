Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete failing cases through it. The table keeps each fault that held, its fix, and the run that now covers it. A second reading of the plan added four cases (R1 to R4 below). Results are from the schematic, from ``signoff run signoff/sample_hold.toml`` unless a row names another bench, and the figures are those of the run recorded in doc/results.md. That run measured settling against a long hold in a second transient and wake-up against the last hold of the same run. Rows 1, 8 and R4 name the benches as they now stand, and doc/results.md gives their figures at tt.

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
     - The CMFB capacitors are rewritten across vcmo and cmref in every track and cmc is held at cmref, while rst switches the outputs to vcmo. Nothing has to survive a sleep.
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
     - The folding sinks and the tail are degenerated with rppd resistors. The noise row is computed at every corner.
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
     - rst switches tie the high nodes to the pmos-gate voltage of the replica (vhref) and the low nodes to its nmos-gate voltage (vlref).
     - own row drive_reset
     - Drive nodes within 1.0 mV at tt, 3.4 mV at slow and 0.6 mV at fast of their replica voltages at the end of track. The case held: with only the side-to-side shorts, a hand-run copy of the function bench at tt (not kept) left the high nodes at 0.14 V in track, against 0.73 V for vhref.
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
