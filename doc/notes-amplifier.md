# Amplifier design notes

These notes keep the failures met while sizing the folded-cascode first stage, the class-AB output stage, the Miller trim and the benches around them. Every figure is from the schematic. The early ones come from operating-point and AC decks run by hand on the amplifier alone, with ideal 2 uA bias currents and a bench-only common-mode loop, before the bench of the project existed. Those decks are not kept, and the figures are marked as such.

## Wide single-finger devices read a higher VSG

- What failed: a pmos diode at 30 uA needed 0.59 V of VSG at W = 20 um and 0.71 V at W = 40 um at slow, with one finger. A wider device should need less.
- Cause: the kit's model of a single finger wider than about 10 um does not follow the narrow one. With the same total width split into fingers of 5 um (ng), VSG falls as expected, to 0.53 V at 20 um and 0.50 V at 40 um (hand-run DC sweep, not kept).
- Fix: every wide device of the amplifier has fingers of 5 um or less (ng). The output pmos is 12 fingers of 3 um and the output nmos 12 fingers of 1 um, so that one finger of each is the replica device.

## Miller capacitance on both drive nodes left 42 degrees

- What failed: with half of Cc from each output to its high node and half to its low node, the open-loop phase margin into 2.3 pF was 42 degrees at code 4 and 33 degrees at code 0 (hand-run AC deck, tt, not kept).
- Cause: the signal current of the first stage enters the branch at the low node only. The high node follows through the floating pair, about 3 kohm, so the Miller capacitance on it made a pole near 90 MHz, inside the loop bandwidth.
- Fix: the whole Miller capacitance of a side goes to its low node, through one 1.2 kohm rppd nulling resistor, and the trim switches sit between the units and that resistor. The margin rose to 55 degrees at code 4.

## First stage too fast for the output pole

- What failed: with 20 um input devices near weak inversion, gm1 was 233 uS and the unity-gain frequency 30 MHz, close to the output pole near 56 MHz. Margin at code 4 stayed at 55 degrees.
- Fix: the input pair is 6 um by 0.3 um, in moderate inversion. The hand-run AC deck gave 66 degrees at code 4 and 50 to 72 degrees over the codes at tt and slow. The 21 MHz that remains is still well above the 13 MHz that linear settling needs. The price is input-referred thermal noise, see the noise row.

## Replica sleep switches of the wrong type

- What failed: the pmos replica branch sat with its sink node at -3.9 V in the first operating point.
- Cause: its sleep switch was a pmos with its gate at 0 V passing vfp, which sits near 0.3 V, so it never turned on. The nmos replica switch had the opposite fault near 0.8 V.
- Fix: the switch below vfp is an nmos on pd_c, and the switch above vfn a pmos on pd_t.

## The common-mode loop looked like positive feedback

- What failed: the common-mode loop gain broken at cmc read -58 at 1 kHz, a phase of -169 degrees, and the phase-margin routine refused it as positive feedback.
- Cause: the measurement, not the loop. In hold the output common mode returns to the input pair through Cs, and the tail's output resistance turns that into a second common-mode loop of gain near 200 with the opposite sign. Broken at cmc, the inner loop stays closed and inverts the return ratio. Forcing cmc 10 mV up in a DC operating point moved both outputs from vdd to ground, which is the sign that the CMFB needs.
- Fix: both loop benches break the loop at the amplifier outputs, where every loop passes, with Middlebrook's double injection (a series voltage and a shunt current, two AC runs). The differential margin from that probe agrees with an L-C break at the amplifier input within 0.1 degree (65.9 against 65.8 degrees at code 4, tt, hand-run with stand-in switch blocks).

## The mid-hold capture cannot rank the codes

- What failed: in the first whole-circuit signoff run the trim bench failed at slow with "directions disagree: rise picks code 2 and fall picks code 4". At tt every code had a mid-hold error of 0 LSB.
- Cause: the loop settles to within a few LSB (0.41 mV each) by 120 ns into the hold at every code. The mid-hold errors at slow were 0 to 3 LSB, and one LSB of them is quantisation alone, since two captures of the same value can straddle a code edge. The rise direction had a single code at 0 LSB, and the fall direction a tie that went to the default code.
- Fix: the procedure ranks an error of one LSB or less as none (the resolution_lsb parameter). Both directions at slow then pick code 4. The check on directions more than one code apart stays as it was. The captures of that run are kept as a test case, which fails with the old ranking and passes with the new one.

## Hold-phase noise above the stretch limit

- What was seen: the noise bench gives about 74 uV sampled in track, close to the 2kT/Cs of 1.5 pF, and near 300 uV from the hold phase, against the 150 uV stretch limit (tt, with stand-in bias currents).
- Cause: the 6 um input pair (chosen for phase margin) has about 21 nV per root hertz of input noise, and the closed-loop bandwidth of about 30 MHz integrates it. Most of the power lies between 10 and 100 MHz.
- Status: the noise row is a stretch row and stays unmet. A larger input pair with more Miller capacitance, or a lower loop bandwidth at the cost of settling margin, would be the next attempt.

## The loop sweep started above the dominant pole at slow

- What failed: in the second whole-circuit run the trim bench stopped at slow with "loop phase is -31.6 deg at 1000 Hz, not near 0".
- Cause: the loop gain at slow is near 80 dB, so the dominant pole lies near 1.6 kHz and the phase had already turned at the first point of the sweep. The routine rightly refuses a loop whose low-frequency phase it cannot see.
- Fix: both loop benches sweep from 10 Hz. The 1 G DC paths of the hold network take over from the capacitors only below about 1 Hz, so 10 Hz still shows the capacitive loop.

## Mid-hold errors at slow have no order

- What was seen: at slow the trim bench read mid-hold errors of 3, 9, 4, 3, 7, 6, 0 and 10 LSB for codes 0 to 7 (second whole-circuit run) and chose code 6.
- Cause: at slow the damping is near 0.4 and every code still rings at mid-hold. A single capture then lands at a different phase of each code's ringing, so a code whose ringing crosses the settled value at mid-hold reads as settled.
- Status: the chosen code is still judged by the settling row at the end of hold, against the long hold. The procedure itself cannot tell aliasing from damping with one mid-hold capture. Raising the damping at slow (more output-stage current there) would remove the ringing that it sees.

## Quiescent current halves at slow

- What was seen: the output stage carries 20 uA a side at tt, 10 uA at slow and 35 uA at fast (bench/devices/amplifier_op.cir). At slow the floating pair carries 10.3 uA, against 8 uA by design, and splits it 3.2 uA (pmos) to 7.1 uA (nmos), so the low drive node sits 46 mV below vlref and the output nmos runs at half its current.
- Cause: the folding sinks and the tail sit at much lower drain voltages (0.19 V and 0.26 V at slow) than the diodes they copy, so the branch current, the difference of the two, grows at slow.
- Effect: the damping at slow falls to about 0.4. Every row is still met there, but with mismatch at slow the trim procedure fails on 2 of 8 samples (`signoff sim signoff/sample_hold.toml trim --corner slow`, the directions picked codes 4 and 1), because every code rings at mid-hold. This stays on signoff/pending.
- Next step: copy the drain voltages of the sinks and the tail into their reference diodes, or set the branch current with its own cascoded mirror, so that the replica ratio holds at every corner.

## Plates of unselected trim units float

- What was seen: in the trim sweep at tt, code 0, the first code after the operating point, is 0.37 mV off its own 3 us hold at the end of hold, with a tail of about 1 us, and code 1 is 0.022 mV off, against 0.003 mV for codes 4 to 7. With code 7 first and code 0 after it (a four-hold run with 4 us holds at tt, not kept), code 0 is 0.003 mV off. A wake-up reference run at code 4, started from its operating point with the clocks running, holds 699.41, 699.61 and 699.71 mV in its first three holds and 699.83 mV in its tenth.
- Cause: the plate of a trim unit whose bit is off (plate0_p in miller_trim, for example) floats between its capacitor and the off switch. The operating point leaves it at 0.15 V. A hold that takes its output 0.4 V down takes the plate to -0.27 V, 0.27 V below the gate of its switch, which then conducts weakly and charges the plate by about 75 mV in the first such hold. The output sees that charge as a tail near 1 us. Every later hold pumps less, so the held value creeps for several periods (a four-hold run of code 0 with 2 us holds at tt, not kept).
- Effect: the first codes of the trim sweep and the first holds after a release carry this charging. The wake-up bench takes its reference from the last three holds of a ten-hold run for that reason. At codes 0 to 4, a release too late for the first hold after it also leaves the next hold about 0.4 mV low, so the wake-up at tt is 1.25 us there against 0.77 us at codes 5 to 7.
- Next step: tie the plate of an unselected unit to the switch side through a second switch on the inverted bit, in circuit/make_miller_trim.py.
