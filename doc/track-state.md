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

After a sleep, set A is stale in the first track, so the first track can start from a wrong common mode. Set B is written in that track, so the first hold is correct. The wake-up bench starts from leaked outputs and plates, and covers this.

## Common-mode loop

The whole 16 uA top current of each branch comes from the common-mode mirror, so the loop can correct any branch imbalance and the held common mode stays within a few mV of vcmo. A cascode on vfn holds the drain of the common-mode device near the drain voltage of the cmref diode that it copies. A 1.8 pF capacitor on cmc divides the sensed common mode by about seven, which keeps the crossover near 7 MHz and the margin above 60 degrees in both phases at every code.

In track cmc reaches only set A, whose charge has no DC path. A pmos held just below threshold joins set A's top plate to cmref through 2 to 150 Mohm, which gives the operating point a level and drains the set far slower than the half period in which it acts. Benches that start awake hold set A's plates at vcmo in the operating point, as a hold would have written them.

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
