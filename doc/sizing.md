# Sizing of the first cut

The figures below belong to the first cut. The first stage and the output stage have since been rebalanced and the track reset changed (doc/track-state.md), and doc/results.md gives the current figures.

We sized the amplifier with the settling model of "Accurate Settling-Time Modeling and Design Procedures for Two-Stage Miller-Compensated Amplifiers for Switched-Capacitor Circuits" (Ruiz-Amaya, Delgado-Restituto and Rodríguez-Vázquez), Sections II and III, against the budgets of the architecture. The device figures come from the benches in bench/devices/, and the small-signal figures of the finished amplifier from bench/devices/amplifier_op.cir. Every figure here is from the schematic. The device and operating-point benches run outside CI with `make devices` (configuration bench/devices/devices.toml, run with `signoff sim ... --schematic` for the operating point).

## Network in hold

The macro is the paper's flip-around S/H (its Fig. 2), so the sampling capacitor is the feedback capacitor and the paper's Ci is zero.

| Quantity | Value | Source |
|---|---|---|
| Cf = Cs | 1.5 pF a side | cap_cmim, 1000 um2 |
| Cp | about 25 fF | input gate 9.7 fF (amplifier_op, tt) plus the top-plate switch and wire estimates |
| beta = Cf/(Cp + Cf) | 0.98 | equation (3) |
| Ct = Co2 + Cl | about 2.3 pF | 2 pF SAR load, 150 fF CMFB, hold switch and output junctions |
| Cc | 0.65 pF + 0.1 pF x code (1.05 pF at code 4) | miller_trim |
| Co1 | about 0.15 pF | low drive node: output nmos gate (87 fF with the pmos, amplifier_op, tt), cascode drain and floating pair |
| beta_c = Cc/(Cc + Co1) | 0.875 at code 4 | equation (3) |
| Ceq | 2.9 pF at code 4 | equation (2) |

## Jumps at the hold edge

In track the outputs are reset to vcmo and the top plates sit at vcmi. When p2 closes, each bottom plate moves from its input to vcmo, and charge conservation on the top plate (equation (16) with Ci = 0 and a reset output) moves each amplifier input by beta times half the differential input. For the full-scale 0.8 V step that is 0.39 V a side, 0.78 V differential. The input pair stays linear only within about i_o1/gm1 = 24 uA / 147 uS = 0.16 V, so every full-scale hold starts with the first stage slewing. The output jump of equation (17) is small here, because Ct is twice Cc.

## Slewing

Fully steered, the pair puts half of the 24 uA tail into each Miller capacitor, so each output slews at (I_tail/2)/Cc. The bias current moves by -12 % at slow and +28 % at fast (bench/startup.cir, bias_ua).

| Case | Slew rate a side | Time to leave slewing |
|---|---|---|
| tt, code 4 | 11.4 V/us | 28 ns |
| slow, code 4 | 10.1 V/us | 32 ns |
| slow, code 7 | 7.8 V/us | 41 ns |

The slewing time is (0.4 V - 0.08 V)/SR, since the last 80 mV a side settle linearly. Every code and corner stays inside the 50 ns slewing budget. The class-AB output has no slew limit at this load.

## Linear settling

With the gm1 and gm2 of amplifier_op, equations (6) and (8) give the poles of the closed loop.

| Corner | gm1 | gm2 (n + p) | Iq a side | omega_n | alpha | damping | 8.6/alpha |
|---|---|---|---|---|---|---|---|
| tt | 147 uS | 745 uS | 20 uA | 1.9e8 rad/s | 1.07e8 /s | 0.56 | 80 ns |
| slow | 140 uS | 480 uS | 10 uA | 1.5e8 rad/s | 0.61e8 /s | 0.41 | 140 ns |
| fast | 158 uS | 948 uS | 35 uA | 2.1e8 rad/s | 1.36e8 /s | 0.64 | 63 ns |

Settling to 1.9e-4 of the 0.4 V step a side takes about ln(1/1.9e-4)/alpha = 8.6/alpha. At slow and code 7 the sum is 10 ns of switching, 41 ns of slewing and 140 ns of linear settling, 191 ns against the 245 ns hold. The damping at slow is below the 0.6 of the plan because the quiescent current of the output stage falls to 10 uA there (the replica loops track the output devices less well at slow). The trim bench gives the phase margin that goes with it at every corner.

## Second-stage gain against output voltage

Equation (19) writes the second-stage gain as A02 (1 + a1 v + a2 v^2 + a3 v^3 + a4 v^4). bench/devices/amplifier_op.cir sweeps the differential output from -0.8 V to +0.8 V in the hold network and fits the polynomial over +-0.7 V (post script bench/post/stage_gain.py).

| Corner | A01 | A02 | a1 (%/V) | a2 (%/V2) | a3 (%/V3) | a4 (%/V4) | A2 at +-0.7 V |
|---|---|---|---|---|---|---|---|
| tt | 121 | 55 | -1.4 | -26.0 | 1.4 | -28.2 | 44 |
| slow | 158 | 71 | -2.8 | -15.4 | 1.7 | -72.3 | 51 |
| fast | 30 | 53 | -1.5 | -21.5 | 12.0 | -228 | 20 |

The gain falls by a fifth at +-0.7 V at tt and slow, as the output devices leave moderate inversion. At fast the first stage itself has little gain, because the low drive node sits at 0.29 V and leaves the folding cascode and sink about 0.14 V each. The static estimate 1/(beta A) at +-0.7 V is then 0.17 %, above the 0.15 % row, but the gain bench measures 0.09 % at fast on the whole circuit, where the error of the two signs partly cancels in the slope. This is the first margin to improve at the corners.

## Device choices

The threshold and off current against length come from bench/devices/vth.cir at slow and bench/devices/leakage.cir at fast (doc/devices.md).

- Output nmos, 12 um by 1 um. At 1 um the nmos threshold is 0.28 V at slow against 0.49 V at 0.13 um, so the class-AB loop fits. Its VGS at fast is 0.29 V, which still leaves the folding stack its 0.14 V a device. Longer devices gain little threshold and add gate capacitance.
- Output pmos, 36 um by 0.2 um. The pmos threshold gains only 60 mV from 0.2 um to 10 um, so a short device with a small gate wins. At 0.2 um the pmos leaks 203 pA a square at fast.
- Class-AB loop at slow: VSG of the output pmos 0.45 V plus VGS of the output nmos 0.36 V is 0.80 V (amplifier_op, slow: high node 0.633 V, low node 0.357 V). The floating pair keeps 0.28 V, well above the 50 mV spare.
- Drive-node capacitance is below 0.2 pF with the output gates at 72 to 98 fF, far inside the 1.5 pF budget, so no capacitor level shift is needed.
- Sleep switches are short nmos (0.13 um) or 0.35 um pmos, where each type leaks least a square. The sleep header above the output pmos is 40 um by 0.35 um for the same reason.
- The bottom-plate transmission gates (nmos 50 um by 0.3 um, pmos 115 um by 0.13 um) give a tracking time-constant spread of 0.267 ns at slow and 0.022 ns at fast over vdd/2 +- 0.4 V (bench/devices/tgate.cir, doc/switches.md), inside the 0.3 ns limit.

## Headroom of the signal path

bench/devices/amplifier_op.cir prints, for every device of the folding stack, the floating pairs and the output devices, |VDS| less the model's vdss (the PSP saturation voltage), worst of the differential output at 0, +0.7 and -0.7 V. The table gives the p side. The n side agrees within 0.1 mV, because the worst of +-0.7 V is symmetric. Figures are from the schematic at commit 0faf8d4 (the cascode-bias resistors as rppd bars; the circuit is the same at a7e389a), run with

    signoff sim bench/devices/devices.toml amplifier_op --corner CORNER --schematic
    signoff sim bench/devices/crossings.toml amplifier_op --corner CROSSING --schematic

| Margin (mV) | tt | slow | fast | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| tail xtail | 237 | 85 | 378 | 323 | 140 | 54 | 416 |
| input pair xinp | 488 | 560 | 376 | 556 | 379 | 561 | 374 |
| top source xcmo_p | 21 | 14 | 21 | 39 | -1 | 12 | 22 |
| pmos cascode xcasp_p | 141 | 227 | 14 | 208 | 32 | 231 | 8 |
| folding sink xsink_p | 14 | 17 | 13 | 22 | 8 | 22 | 6 |
| nmos cascode xcasn_p | 89 | 155 | -7 | 159 | -10 | 159 | -15 |
| floating pmos xfp_p | 309 | 96 | 532 | 326 | 301 | 67 | 574 |
| floating nmos xfn_p | 297 | 83 | 517 | 315 | 284 | 50 | 561 |
| output pmos xop_p, +-0.7 V | 107 | 61 | 137 | 182 | 14 | 55 | 144 |
| output nmos xon_p, +-0.7 V | 103 | 66 | 125 | 180 | 12 | 61 | 135 |
| low node (V) | 0.350 | 0.395 | 0.301 | 0.403 | 0.294 | 0.409 | 0.280 |
| high node (V) | 0.781 | 0.605 | 0.977 | 0.839 | 0.741 | 0.593 | 0.993 |
| folding node (V) | 0.137 | 0.128 | 0.160 | 0.133 | 0.155 | 0.136 | 0.149 |
| first-stage gain A01 | 86 | 99 | 57 | 106 | 53 | 94 | 54 |
| second-stage gain A02 | 44 | 43 | 43 | 47 | 39 | 43 | 46 |

The aim was 50 mV on every device at every corner and crossing. It is met at tt, slow and the slow crossings by every device but the sink and top source, which sit 12 to 22 mV above vdss there, and it is missed at the three fast conditions, where the nmos cascode sits up to 15 mV inside vdss, the top source sits 1 mV inside it at ff_hot_low, and the output devices keep only 12 to 14 mV at +-0.7 V and 1.08 V.

The limit is physical. In weak inversion the model's vdss does not fall below about 4.5 kT/q, 138 mV at 85 C (a 112 um by 1 um nmos at 36 uA, fast corner). The sink and cascode then need at least 2 x (138 + 50) = 376 mV between the low node and vss, while the low node is the gate of the output nmos and sits at 0.28 to 0.30 V at the fast conditions. Lifting it by 80 mV at fast lifts it at slow as well, because the output nmos moves by only about 0.1 V between ss at 0 C and ff at 85 C, and the floating pair, which takes the rest of the supply at ss_bcs, has only 50 mV to give. The high side has the same shape with about 30 mV less shortfall. We therefore keep the nmos stack centred at the fast conditions, with the drop of the cascode bias in rppd, which follows vdss with temperature and leaves the sink 6 to 22 mV above vdss at every condition. doc/notes-amplifier.md keeps the three attempts.
