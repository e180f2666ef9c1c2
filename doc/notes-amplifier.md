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

- What is seen: the noise bench gives 74.8 uV sampled in track, close to the 2kT/Cs of 1.5 pF, and 323.0 uV from the hold phase at tt, 331.5 uV in all, against the 150 uV stretch limit (`signoff sim signoff/sample_hold.toml noise --corner tt --schematic --samples 0`, .noise estimate on the schematic of the amplifier, with the folding sinks and top sources undegenerated). The same bench gives 299.4 uV at slow and 392.8 uV at fast. The last CI run on the extracted core, made before the sinks and top sources lost their degeneration, gave 283.8, 255.7 and 332.8 uV.
- Density: the hold-phase output density is 105 nV per root hertz at 100 kHz, where flicker noise leads, and 42 to 45 nV from 3 to 30 MHz. With beta near 1 the latter is the input-referred density of the amplifier.

### Breakdown by device and band

The device bench noise_breakdown repeats the hold run of the noise bench with every noise source of every device written out, sums the sources by device group and integrates each band. Its total at code 4 is the 323.0 uV of the noise bench. The table below is a .noise estimate on the schematic of the amplifier, whose layout is being redrawn, at tt and code 4, made at commit 8f03dd6 by

```
signoff sim bench/devices/devices.toml noise_breakdown --corner tt --schematic
```

which writes the same table for codes 0 and 7 next to its raw files. Figures are uV rms at the differential output. The flicker part counts the flicker sources alone over the whole sweep, and the share is of the total power. The tail and the bias read zero because their noise reaches both sides alike and leaves the differential output.

| Group | 100 kHz to 1 MHz | 1 to 10 MHz | 10 to 100 MHz | 100 MHz to 10 GHz | All | Flicker part | Share of power |
|---|---|---|---|---|---|---|---|
| top sources | 32.1 | 82.3 | 181.8 | 40.3 | 206.1 | 34.8 | 40.7 % |
| folding sinks | 27.6 | 73.3 | 128.8 | 15.8 | 151.6 | 25.7 | 22.0 % |
| input pair | 42.1 | 64.9 | 97.6 | 11.6 | 125.0 | 62.3 | 15.0 % |
| floating pairs | 0.4 | 11.8 | 101.1 | 37.5 | 108.5 | 8.1 | 11.3 % |
| output stage | 0.5 | 8.6 | 72.1 | 37.9 | 82.0 | 15.2 | 6.4 % |
| nulling resistors | 0.2 | 5.5 | 47.4 | 20.1 | 51.8 | 0.0 | 2.6 % |
| switches | 3.7 | 11.8 | 23.5 | 19.1 | 32.7 | 0.0 | 1.0 % |
| pmos cascodes | 0.9 | 2.4 | 16.5 | 15.5 | 22.8 | 2.3 | 0.5 % |
| CMFB | 0.0 | 0.1 | 5.6 | 17.0 | 17.9 | 0.0 | 0.3 % |
| nmos cascodes | 1.9 | 4.5 | 8.9 | 3.6 | 10.7 | 2.2 | 0.1 % |
| bench sources and loads | 0.0 | 0.0 | 0.3 | 3.9 | 3.9 | 0.0 | 0.0 % |
| MIM series resistance | 0.0 | 0.1 | 0.3 | 0.1 | 0.4 | 0.0 | 0.0 % |
| bias | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 % |
| tail | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 % |
| total | 59.8 | 129.5 | 278.9 | 78.6 | 323.0 | 77.9 | 100 % |

The same run at codes 0 and 7 shows which band follows the Miller capacitance. Cc is the fixed capacitor and the selected units at 1.5 fF per square micron, perimeter left out.

| Code | Cc (pF) | 100 kHz to 1 MHz | 1 to 10 MHz | 10 to 100 MHz | 100 MHz to 10 GHz | All |
|---|---|---|---|---|---|---|
| 0 | 0.65 | 59.8 | 130.4 | 357.7 | 77.9 | 393.2 |
| 4 | 1.06 | 59.8 | 129.5 | 278.9 | 78.6 | 323.0 |
| 7 | 1.36 | 59.8 | 128.1 | 248.5 | 79.1 | 296.6 |

### What limits the noise

- The 10 to 100 MHz band, around the loop crossover near 20 MHz, holds 75 % of the power, and it is the only band that follows 1/Cc. Its power at codes 0, 4 and 7 stands in the ratio 2.07 to 1.26 to 1, against 2.08 to 1.29 to 1 for 1/Cc, while the other bands move by less than 2 % over the codes. Within that band the first stage's part falls as 1/Cc or faster, and the part of the floating pairs, output stage and nulling resistors stays nearly constant.
- The earlier version of this note took the whole hold-phase power to go as kT (1 + eta) / Cc at a fixed gm1/Cc. That holds only for the first stage's part of the 10 to 100 MHz band.
- The folding sinks and top sources give 63 % of the power, four times the 15 % of the input pair. The same run reads 594 uS for a sink and 340 uS for a top source against 159 uS for an input device, and each adds its drain noise current to the branch current that the input pair steers.
- The first-stage change raised their part. Without degeneration and at half the density the sinks went from 488 to 594 uS and the top sources from 278 to 340 uS. The hold part at code 4 rose from 275.4 to 323.0 uV, and their share from 48 % to 63 % (the breakdown deck hand-run on the previous first stage, not kept). The density at 100 kHz rose from 95 to 105 nV.
- Flicker sources give 78 uV, 6 % of the power, and the input pair's 62 uV is most of it. The band from 100 kHz to 1 MHz holds 3 %, so flicker noise does not limit the row.
- The output side (floating pairs, output stage, nulling resistors, switches and CMFB) gives 150 uV, 22 % of the power, nearly all of it above 10 MHz.

### What a redesign needs

- 150 uV in all, less the 74.8 uV sampled in track, leaves 130 uV for the hold phase, a sixth (1/6.2) of today's power. No group holds more than 41 % of it, so no change to one group can meet the row. With no noise at all from the sinks and top sources the hold part would still be 197 uV and the total 211 uV. Without the whole 10 to 100 MHz band it would be 163 uV and 179 uV.
- The route of the earlier version of this note, Cc near 4 to 5 pF and gm1 near 600 to 700 uS at the same unity-gain frequency, makes the first stage about four times larger. With every first-stage device four times wider at four times the current, the first stage is four copies in parallel and its power falls fourfold in every band, flicker included. With the output side as it is, that gives 207 uV in hold and 220 uV in all (202 and 215 uV at four and a half times). Even if the output side fell by the same factor, as for a whole amplifier four times larger, the hold part would be 161 uV and the total 178 uV.
- The breakdown deck was hand-run, and not kept, on a copy of the netlist with that fourfold first stage. The input pair, tail, sinks, top sources and cascodes had four times their widths and currents, the Miller capacitors and trim switches were four times larger, the nulling resistors a quarter, and the output stage was left as it is. It read gm1 634 uS and 212 uV in hold. Below 1 MHz the density fell 3.7 to 3.8 times in power, as the scaling predicts, but the loop peaked between 10 and 20 MHz, a sign of less damping with the output stage left as it is. Its phase margin was not run. The route would need a larger output stage as well to keep the damping.
- Meeting the row therefore needs the hold-phase power cut about sixfold in the first stage and in the output side together, at the same damping. Each part's power falls at best as the size of its own devices, so that means both stages and the Miller capacitor about six times larger. The first stage alone draws 56 uA at tt by design (24 uA of tail and 16 uA in each top source), and six times that is 280 uA more, beyond the 115 uA of margin that the 250 uA supply row had in the last recorded CI run (134.6 uA).

### Decision

- The circuit is not changed for this row. The noise row gates nothing, and every route that the breakdown supports would take supply current that the gating supply row does not have. The row stays a printed stretch row on the pending list.

## The loop sweep started above the dominant pole at slow

- What failed: in the second whole-circuit run the trim bench stopped at slow with "loop phase is -31.6 deg at 1000 Hz, not near 0".
- Cause: the loop gain at slow is near 80 dB, so the dominant pole lies near 1.6 kHz and the phase had already turned at the first point of the sweep. The routine rightly refuses a loop whose low-frequency phase it cannot see.
- Fix: both loop benches sweep from 10 Hz. The 1 G DC paths of the hold network take over from the 1.5 pF capacitors below about 106 Hz (1 Gohm against 1.5 pF), so the first decade of the sweep sees the loop closed through those paths. The loop keeps its full low-frequency gain and a phase near zero there, which is what the routine checks, and the crossover near 20 MHz lies five decades above.

## Mid-hold errors at slow have no order

- What was seen: at slow the trim bench read mid-hold errors of 3, 9, 4, 3, 7, 6, 0 and 10 LSB for codes 0 to 7 (second whole-circuit run) and chose code 6.
- Cause: at slow the damping is near 0.4 and every code still rings at mid-hold. A single capture then lands at a different phase of each code's ringing, so a code whose ringing crosses the settled value at mid-hold reads as settled.
- Status: the chosen code is still judged by the settling row at the end of hold, against the long hold. The procedure itself cannot tell aliasing from damping with one mid-hold capture. Raising the damping at slow (more output-stage current there) would remove the ringing that it sees.

## Quiescent current halves at slow

- What was seen: the output stage carries 20 uA a side at tt, 10 uA at slow and 35 uA at fast (bench/devices/amplifier_op.cir). At slow the floating pair carries 10.3 uA, against 8 uA by design, and splits it 3.2 uA (pmos) to 7.1 uA (nmos), so the low drive node sits 46 mV below vlref and the output nmos runs at half its current.
- Cause: the folding sinks and the tail sit at much lower drain voltages (0.19 V and 0.26 V at slow) than the diodes they copy, so the branch current, the difference of the two, grows at slow.
- Effect: the damping at slow falls to about 0.4. Every row is still met there, but with mismatch at slow the trim procedure fails on 2 of 8 samples (`signoff sim signoff/sample_hold.toml trim --corner slow`, the directions picked codes 4 and 1), because every code rings at mid-hold. This stays on signoff/pending.
- Fix: the sink reference is a low-voltage cascode whose reference device sits at the folding-node voltage, the pmos reference carries a copy of the tail's sleep switch, and every mirror uses the finger width of its reference (doc/track-state.md). The branch now matches four times the replica current within 3 % at tt, slow and fast, the quiescent current is 19.9 uA at slow against 27.2 uA at tt, and with mismatch at slow every sample trims and settles (`signoff sim signoff/sample_hold.toml trim --corner slow`, worst sample 0.0092 mV).

## Plates of unselected trim units float

- What was seen: in the trim sweep at tt, code 0, the first code after the operating point, is 0.37 mV off its own 3 us hold at the end of hold, with a tail of about 1 us, and code 1 is 0.022 mV off, against 0.003 mV for codes 4 to 7. With code 7 first and code 0 after it (a four-hold run with 4 us holds at tt, not kept), code 0 is 0.003 mV off. A wake-up reference run at code 4, started from its operating point with the clocks running, holds 699.41, 699.61 and 699.71 mV in its first three holds and 699.83 mV in its tenth.
- Cause: the plate of a trim unit whose bit is off (plate0_p in miller_trim, for example) floats between its capacitor and the off switch. The operating point leaves it at 0.15 V. A hold that takes its output 0.4 V down takes the plate to -0.27 V, 0.27 V below the gate of its switch, which then conducts weakly and charges the plate by about 75 mV in the first such hold. The output sees that charge as a tail near 1 us. Every later hold pumps less, so the held value creeps for several periods (a four-hold run of code 0 with 2 us holds at tt, not kept).
- Effect: the first codes of the trim sweep and the first holds after a release carry this charging. The wake-up bench takes its reference from the last three holds of a ten-hold run for that reason. At codes 0 to 4, a release too late for the first hold after it also leaves the next hold about 0.4 mV low, so the wake-up at tt is 1.25 us there against 0.77 us at codes 5 to 7.
- Fix: an unselected unit now has its plate parked at its own output by a transmission gate on the bit and its complement, so no charge sits across it (circuit/make_miller_trim.py). Repeated holds of the same +0.7 V sample at code 0 and tt then agree within 0.1 uV from the first hold on, where they crept by 0.37 mV over seven periods before (hand-run transient of eight holds, not kept). At slow every code settles within 0.004 mV of its own long hold (`signoff sim signoff/sample_hold.toml trim --corner slow`).

## Open-loop track state drew 13 to 40 uA from vcmo

- What failed: with the drive nodes tied to the replica voltages in track and the outputs to vcmo, the first balancing of the branch (matched references, copied switch drops, 8 uA replica branches) still left 13 uA at tt and up to 40 uA at fast flowing from the output stage into vcmo (hand-run operating points of the whole circuit in track, not kept).
- Cause: the output devices sit at vdd/2 on their drains in track and their replicas at their own gate voltage. At these densities drain-induced barrier lowering moves an nmos current by 17 % for 0.25 V of drain voltage even at 1 um, and the current into vcmo is about six times any branch imbalance on top of that.
- Fix: the common-mode loop stays closed in track through a second CMFB capacitor set, and the reset is differential only (doc/track-state.md). The vcmo current in track is now below 0.003 uA and the held common mode within 4.3 mV of vcmo at every corner (quiescent bench).

## A 28 um sink of 4 um fingers ran 10 % above its 2 um reference

- What failed: the first balanced branch gave 30.4 uA in each folding sink at tt against 27.6 uA expected, although its drain sat at the same voltage as the reference drain.
- Cause: the kit's narrow-width effect. At equal gate voltage a 4 um finger carries more current per micron than a single 2 um finger.
- Fix: every mirror now has the finger width of its reference. The sink is 14 fingers of 2 um and carries 27.4 uA.

## The common-mode device ran 25 % high

- What failed: xcm carried 5.0 uA at cmc = cmref against 4 uA by design at tt, 13 % high at slow and 32 % at fast.
- Cause: its drain sat near 0.7 V against 0.3 V in the cmref diode, and drain-induced barrier lowering at that density is large.
- Fix: a cascode on vfn holds the drain of xcm near 0.35 V. The imbalance left for the loop to correct is then small enough that the held common mode is within 4.3 mV of vcmo.

## The common-mode loop fell to 32 degrees with the whole top current on cmc

- What failed: once the whole 16 uA top current of each branch followed cmc through a 4 to 1 mirror, the common-mode margin at code 4 and tt fell from 88 to 31.6 degrees (`signoff sim signoff/sample_hold.toml cmloop --corner tt`).
- Cause: the loop transconductance rose fourfold, and the mirror pole, with 72 um2 of gate on cmd, fell to about 30 MHz.
- Fix: a 1.8 pF capacitor from cmc to ground divides the sensed common mode by about seven, and the mirror devices are 0.5 um long. The worst code (code 0) now has 66.1 degrees at tt, 61.2 at slow and 70.1 at fast.

## The operating point failed with cmc floating

- What failed: in the first trim run at slow with the two capacitor sets, 2 of 8 mismatch samples stopped with "Transient op failed, timestep too small".
- Cause: in track cmc reaches only set A, whose charge has no DC path, so the operating point had no level for cmc and found the outputs near a rail.
- Fix: a pmos held just below threshold joins set A's top plate to cmref (2 to 150 Mohm over the corners), and every bench that starts awake holds set A's plates at vcmo in the operating point (bench/awake.inc). This lets the operating point converge, but it does not give the first track the hold state: in DC the CMFB capacitors are open, so the outputs still start near the upper rail (1.02 V at tt) and the first track ends 9 to 39 mV off vcmo. Every figure now starts reading one period later (doc/track-state.md).

## The loop bench sat 110 mV above vcmo at fast

- What was seen: with the hold network's 1 G paths, cmloop at fast put the outputs at 0.77 V against 0.66 V for vcmo.
- Cause: the off switches of the CMFB leak a few nA into cmc at 85 C, which outweighs a 1 G path.
- Fix: the cmc path of the hold network is 20 Mohm a side. It still crosses over near 10 kHz, three decades below the loop crossover.

## Drive nodes 10 mV off their replicas at fast

- What failed: after the track-state change the own row drive_reset reads 10.15 mV at fast against 10 mV (`signoff sim signoff/sample_hold.toml function --corner fast`). The low drive node sits 10.1 mV above vlref at fast and 7.4 mV below it at slow.
- Cause: the drive nodes now sit at their hold quiescent voltages and are no longer tied to the replicas. The floating-pair nmos works with 0.2 V across it at slow and 0.7 V at fast, while its replica sits at its own gate voltage, so its drain-induced barrier lowering moves the low node with the corner.
- Attempt 1: a 2 um output nmos with its replica gave 11.2 mV at fast and lowered the low node at the fast, low-supply crossing to 0.279 V (hand-run quiescent transients, not kept).
- Attempt 2: a 4 um floating-pair nmos, 32 um wide, with its replica, gave 8.98 mV at fast, but the phase margin at slow fell from 58.8 to 50.1 degrees (`signoff sim signoff/sample_hold.toml trim --corner slow --samples 0`), because each high drive node is driven through the floating pair.
- Attempt 3: 16 um by 4 um gave 8.0 mV and 51.1 degrees, and 16 um by 3 um gave 8.8 mV and 54.9 degrees (same benches).
- Status: the floating-pair nmos stays 16 um by 2 um, with 58.8 degrees at slow. Every attempt that meets the row takes 4 to 9 degrees of phase margin at slow, which the drawn core needs for its parasitics and mismatch. The row stays unmet at fast with 10.15 mV, on signoff/pending. The quiescent rows, which show that the track state is the hold state, are met at every corner.

## Folding stack out of saturation at fast

- What failed: at ff and 85 C the folding sink sat 50 mV inside its vdss, the top source 2 mV and the pmos cascode 29 mV, at 1.32 V (ff_wcs: the pmos cascode 69 mV inside, the nmos cascode 52 mV). The first-stage gain fell to 34 at fast and 30 at 1.08 V, against 131 at tt, and over 8 mismatch samples at fast and 1.08 V the gain error reached 0.166 % against the specification's 0.15 % (`signoff sim bench/devices/devices.toml amplifier_op --corner fast --schematic` at commit 9e7e891, and the crossings configuration for the crossings).
- Cause: the low node is the gate of the output nmos, 0.28 to 0.30 V at the fast conditions, while the sink, its 30 mV degeneration and the cascode needed about 0.45 V. The folding node was set by 2 uA in a 75 k rhigh resistor, which does not follow vdss with temperature and moves with the rhigh corner against the rppd of the bias core, so ss_bcs squeezed the sink and ff_wcs the cascodes.
- Attempt 1: no degeneration on the sinks, the top sources and their references, and the cascode-bias resistors in rppd, like the resistor of the bias core. The drop is then proportional to absolute temperature and the sink margin became nearly the same at every condition. Worst margin -29 mV at fast (nmos cascode), first-stage gain 46 at fast.
- Attempt 2: sinks, top sources and both cascodes at half their current density (twice the width, the references with them). vdss fell by 10 to 20 mV. Worst -23 mV at fast, first-stage gain 53.
- Attempt 3: the two cascode-bias resistors swept (nmos side 120, 135, 150 and 175 um of 0.5 um rppd, pmos side 80 to 125 um) to centre each stack at the fast conditions. 135 um and 90 um leave the worst device at -6, -10 and -14 mV at fast, ff_hot_low and ff_wcs, and every device at least 14 mV above vdss at tt, slow and the two slow crossings (doc/sizing.md, Headroom of the signal path).
- Status: the 50 mV aim is out of reach at the fast conditions with this output stage, for the reason in doc/sizing.md. The gain that it costs is met: over 8 mismatch samples at fast and 1.08 V the gain error is now 0.052 to 0.072 % (`signoff sim signoff/sample_hold.toml gain --corner fast --schematic --samples 8 --at vdd=1.08`), and the phase margin over 8 samples at fast is 56.2 to 62.1 degrees. The shortfall stays on signoff/pending with its figures.
