# Track state and first-stage balance

This note records two changes to the architecture: how the amplifier is reset in track, and how the currents of the folded-cascode branch are set. Both follow from review cases L0, L7, L8, L10 and L12 (doc/design_review.rst).

## What failed

In track the drive nodes were tied to the replica voltages vhref and vlref and both outputs were switched to vcmo, while cmc sat at cmref. Nothing closed a loop around that state. Any difference between the current that the top sources put into a branch and the current that its cascode takes out went into the replica diodes, and the replica diodes set the output devices. The output pmos and nmos then disagreed by 29 uA a side, which flowed through the reset switches into vcmo and lifted it by 59 mV behind its 1 kohm source. The CMFB capacitors were written against that lifted vcmo, so the held output common mode sat 90 mV above the vcmo pin at tt.

We first tried to make the open-loop state exact. Matched drain voltages in the references, copied switch drops and 8 uA replica branches brought the vcmo current from 58 uA to 13 to 40 uA over the corners (hand-run operating points, schematic), but no further. The output devices see vdd/2 on their drains in track and their replicas see their own gate voltage, and at these current densities drain-induced barrier lowering moves an nmos current by 17 % for 0.25 V of drain voltage even at L = 1 um. The current drawn from vcmo is then about six times the branch imbalance plus the replica error, so a limit of 1 uA needs a balance near 1 %, which no open-loop copy holds over the corners.

## Track state

The common-mode loop now stays closed in both phases, and the reset is differential only.
- The CMFB has two capacitor sets. Set B is written across vcmo and cmref in track and closes the loop in hold, as before. Set A is written across vcmo and cmref in hold and closes the loop in track. Each set is rewritten once a period, so no state lives longer than half a period.
- In track the outputs are shorted to each other by a transmission gate, and the drive nodes are shorted side to side (high_p to high_n, low_p to low_n). Nothing ties an output or a drive node to a reference.
- The common-mode loop therefore sets the same cmc, the same drive-node voltages and the same output common mode in track as in a settled hold. The only difference is that the differential state is zero.
- vcmo and vcmi only feed capacitor plates and the top-plate switches, so the current drawn from them is the switched charge alone.

After a sleep, set A is stale in the first track, so the first track can start from a wrong common mode. The first hold after a release is therefore wrong, and so can be the next, so the SAR discards every hold that ends within the wakeup figure after pd falls. The wake-up bench starts from leaked outputs and plates, and covers this.

## Common-mode loop

The whole 16 uA top current of each branch comes from the common-mode mirror, so the loop can correct any branch imbalance and the held common mode stays within a few mV of vcmo. A cascode on vfn holds the drain of the common-mode device near the drain voltage of the cmref diode that it copies. A 1.8 pF capacitor on cmc divides the sensed common mode by about seven, which keeps the crossover near 7 MHz and the margin above 60 degrees in both phases at every code.

In track cmc reaches only set A, whose charge has no DC path. A pmos held just below threshold joins set A's top plate to cmref through 2 to 150 Mohm, which gives the operating point a level and drains the set far slower than the half period in which it acts.

## Runs that start awake

Benches that start awake hold set A's plates at vcmo in the operating point, so set A starts with the charge that a hold writes. That is not the hold state, because the common-mode loop is open in DC.
- The outputs sit near the upper rail, held back only by the current that the .ic draws through set A's 5 kohm switches (about 84 uA a side at tt, 0.42 V across a switch of about 5 kohm).
- cmc starts at cmref, or 1 mV below it at fast, where the sleep pull-down leaks. In a running circuit it sits 1.9 mV above cmref at tt and 4.0 mV above at slow.
- The cmc node keeps that error, multiplied by eight to nine (the 1.8 pF on cmc and the gates that it drives, against the 0.3 pF of set A), so the first track ends 9 to 39 mV off vcmo.

No numeric .ic can start the run in the hold state, because the running level of cmc differs by corner and by mismatch sample, and eight to nine times its error lands in the first track. An .ic of vdd/2 on both outputs as well was tried and not kept: the outputs rose 0.47 V above vdd/2 within 5 ns at tt, and the first track still ended 14.6 mV off. Set B is written in the first track, so the first hold starts within 0.2 mV of its running common mode, and the second track ends within 0.03 mV of its running value. No figure reads period 0, so the function and gain benches apply their first sample in period 1, the trim sweep starts with one normal period, and the quiescent and active figures skip it as before.

The table gives the first periods of a 2 us run with code 4 and alternating samples of +-0.7 V (function bench circuit, extracted amplifier core, the other blocks from their schematics, run with `signoff sim` and not kept). Common modes are against vcmo at the end of track (240 ns into the period) and at the SAR capture.

| Corner | Outputs at 0 | Highest output, first track | Track end, period 0 | Track end, period 1 | Track end, period 2 | Hold, period 0 | Hold, period 1 |
|---|---|---|---|---|---|---|---|
| tt | 1.022 V | 1.194 V | 17.70 mV | 1.59 mV | 1.58 mV | 2.23 mV | 2.40 mV |
| slow | 0.958 V | 1.083 V | 39.39 mV | 3.84 mV | 3.82 mV | 4.58 mV | 4.59 mV |
| fast | 0.855 V | 1.011 V | 9.08 mV | -0.38 mV | -0.39 mV | 1.06 mV | 1.19 mV |

The first track had set the drive_reset figure at tt and slow. Read from period 1, it falls from 3.64 to 3.14 mV at tt and from 7.90 to 7.18 mV at slow, and stays at 10.24 mV at fast (function bench, extracted amplifier core). The function error moves by at most 0.004 mV, the worst gain error of each corner by at most 0.00015 % (single codes by up to 0.0008 %), and the trim figures at tt do not move.

## First-stage currents

The quiescent current of the class-AB stage follows the current of the floating pair, which is the folding-sink current less half the tail. That current must equal four times the replica current at every corner.
- Each sink is 28 uA, the whole 24 uA tail and 4 uA more, so a fully steered pair keeps its cascode on and each Miller capacitor gets half the tail (case L8). The branch then carries 16 uA, split 8 uA a device in the floating pair.
- The sink reference is a low-voltage cascode whose cascode sits on vbnc, so the reference device works at the folding-node voltage like the sinks.
- The pmos reference carries a copy of the tail's sleep switch at the same density, because the uncopied 11 mV drop ran the tail 15 % short.
- Mirrors use the finger width of their reference device. A 28 um sink made of 4 um fingers ran 10 % above a 2 um reference at the same gate voltage.
- The floating-pair pmos and its replica sit in their own wells, tied to their sources, at 0.25 uA/um, so the pmos replica sink keeps its drain above 0.15 V at slow.
- The floating-pair nmos is 2 um long, because its drain-source voltage swings from 0.2 V at slow to 0.7 V at fast while its replica sits at its own gate voltage. Longer devices hold the low node closer to vlref but cost phase margin at slow (doc/notes-amplifier.md).
- The output nmos stays 1 um long. At 0.5 um the lower current density took back the threshold gained, and the low node at the fast, low-supply crossing fell from 0.297 V to 0.274 V (case L10).
- The cascode-bias branches stack a sleep switch on the device whose gate is parked, so every sleep path has two off devices (case L12).
