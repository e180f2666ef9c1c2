# Switch network, CMFB and phase drivers

The flip-around network samples each input on the bottom plate of a 1.5 pF cap_cmim while the top plate sits at vcmi, then connects the same bottom plate to the output for hold. The capacitor sampling vinp has its top plate on inn and drives outp in hold, so the loop around the amplifier is negative. The top-plate switch opens on p1e, 2 ns before p1, so the charge on the amplifier input is fixed before the input switch injects anything that depends on the signal.

The CMFB has two sets of 150 fF capacitors, so that the common-mode loop stays closed in both phases (doc/track-state.md). Set B is written across vcmo and cmref in track and joins the outputs to cmc in hold. Set A does the opposite: written in hold, it closes the loop in track, while the outputs are shorted to each other. A 1.8 pF capacitor on cmc divides the sensed common mode by about seven. Each set is rewritten once a period, so no charge has to survive a sleep, but the holds within the wake-up time after a release are not valid.

phase_drivers buffers p1, p1e, p2 and pd into true and complement lines, and makes rst as a second buffered copy of p1. rst therefore rises with p1, 5 ns after p2 falls, never on the SAR sampling edge.

All figures below are from the schematic, with the behavioural amplifier only in the flip_around testbench.

## Ports

| Cell | Port | Meaning |
|---|---|---|
| flip_around | vinp, vinn | signal inputs, each through the 500 ohm source |
| | inp, inn | amplifier + and - inputs (top plates) |
| | outp, outn | amplifier outputs, 2 pF SAR load each |
| | vcmi | amplifier input common mode, 0.3 V |
| | p1_t, p1_c | input switches, on in track |
| | p1e_t, p1e_c | top-plate switches (p1e_c is not used inside) |
| | p2_t, p2_c | hold switches to the outputs |
| | rst_t, rst_c | output short, outp to outn, on in track |
| | vdd, vss | supply, pmos and nmos bulks |
| cmfb | outp, outn | amplifier outputs |
| | vcmo | output common mode, vdd/2 |
| | cmref | diode-connected reference from the bias block, 0.45 to 0.6 V |
| | cmc | gate of the CMFB device in the amplifier, with the 1.8 pF attenuation capacitor |
| | p1_t, p1_c, p2_t, p2_c | phase lines |
| | pd_t | pulls cmc to vss in sleep |
| | pd_c | not used inside |
| | vdd, vss | supply, bulks |
| phase_drivers | p1, p1e, p2, pd | bench clocks and power-down, pd = 1 in sleep |
| | p1_t ... rst_c | buffered true and complement lines |
| | pd_t, pd_c | power-down lines, also to about 40 gates elsewhere (0.3 pF each, estimate) |
| | vdd, vss | supply |

## Device sizes

| Switch | nmos W/L (um) | pmos W/L (um) | Reason |
|---|---|---|---|
| Input (p1) | 50/0.3, 5 fingers | 115/0.13, 12 fingers | tau spread under 0.3 ns at slow |
| Top plate (p1e) | 1/0.13 | none | sits at 0.3 V, narrow for leakage during the top-plate dip |
| Output short (rst) | 4/0.3 | 8/0.13 | about 2 kohm at mid-rail at slow |
| Hold (p2) | 8/0.3 | 20/0.13, 2 fingers | carries no current once settled |
| CMFB plate to vcmo (set B in p1, set A in p2) | 1/0.3 | 2/0.13 | 150 fF reset in about 1.5 ns |
| CMFB plate to output (set B in p2, set A in p1) | 2/0.3 | 4/0.13 | pole in the common-mode loop far above its crossover |
| CMFB top plate to cmref or to cmc | 1/0.13 | 1/0.13 | equal overlap, least channel charge on cmc |
| CMFB set A DC path to cmref | none | 0.3/4, gate at vss | 2 to 150 Mohm, a DC level for the operating point |
| CMFB sleep pull-down | 0.5/0.13 | none | leakage droops cmc by under 1 mV in a hold |

We chose 0.3 um for the nmos because its threshold is lower there, so it still conducts near mid-rail at slow. The pmos stays at 0.13 um, where it conducts best per gate area. The kit model loses conduction in a single pmos finger wider than about 12 um, so every device above 10 um is split into fingers.

Loads seen by the drivers, from a gate-charge run at tt, are 210 fF on p1_t and 245 fF on p1_c (the input switches dominate), 39 and 48 fF on p2, 12 fF on p1e_t and about 17 fF on rst. Each line also carries a 20 or 30 fF estimated wire load inside phase_drivers. The testbenches add 50 fF per rst line for the amplifier reset switches and 0.3 pF per pd line, both estimates.

## Input switch on-resistance

bench/devices/tgate.cir sweeps the input transmission gate (sizes as in flip_around, gates at the rails) from 0.1 V to vdd - 0.1 V in 20 mV steps. The spread is taken over vdd/2 +- 0.4 V and multiplied by Cs at the corner (1.65 pF at slow, 1.50 pF at tt, 1.35 pF at fast). All values are from the schematic.

| Signal (V) | slow (ohm) | tt (ohm) | fast (ohm) |
|---|---|---|---|
| 0.1 | 25.3 | 22.8 | 25.1 |
| 0.2 | 31.2 | 26.0 | 27.4 |
| 0.3 | 41.3 | 30.7 | 30.5 |
| 0.4 | 61.7 | 38.3 | 33.9 |
| 0.5 | 113.0 | 49.1 | 35.0 |
| 0.6 | 188.7 | 54.5 | 32.8 |
| 0.7 | 105.4 | 50.0 | 29.4 |
| 0.8 | 54.9 | 40.5 | 26.0 |
| 0.9 | 36.3 | 30.7 | 23.1 |
| 1.0 | | 24.2 | 20.3 |
| 1.1 | | 20.3 | 17.6 |
| 1.2 | | | 15.4 |

| Figure (tgate, schematic) | slow | tt | fast |
|---|---|---|---|
| tg_ron_min_ohm | 27.3 | 24.2 | 18.6 |
| tg_ron_max_ohm | 188.7 | 54.5 | 35.1 |
| tg_ron_mid_ohm | 150.8 | 54.5 | 30.8 |
| tau_spread_ns | 0.267 | 0.046 | 0.022 |

The slow corner binds. The peak sits near 0.6 V, where neither device has much gate drive, and the 0.267 ns spread leaves about 10 % margin on the 0.3 ns limit.

## Phase drivers

Each line has a three-stage true path and a two-stage complement path behind an always-on pass gate, which stands in for the missing inverter delay. Stages whose output is low in sleep pull up through a shared pmos header (16/0.5 um, gate pd_t) onto vdd_sleep. Stages whose output is high pull down through a shared nmos footer (4/0.13 um, gate pd_c) onto vss_sleep. Each sleep rail has a cap_cmim decoupling capacitor (1 pF and 2 pF) that supplies the edge charge, so the header and footer can stay narrow. Every edge that turns a switch off comes from the real rails. Only turn-on edges, whose timing does not matter for the sample, pass through the sleep switches. The pd chain has to stay valid in sleep, so it uses two-device stacks instead.

Figures from bench/blocks/drivers_tb.cir on the schematic, with flip_around, cmfb and the estimated loads attached. Edges are 10 to 90 %, and skew is the worst of the turn-on and turn-off crossings at vdd/2.

| Figure | slow | tt | fast |
|---|---|---|---|
| p1_t rise / fall (ns) | 1.12 / 0.44 | 0.97 / 0.31 | 0.92 / 0.27 |
| p1_c rise / fall (ns) | 0.63 / 0.88 | 0.44 / 0.64 | 0.33 / 0.58 |
| p1e_t rise / fall (ns) | 1.10 / 0.26 | 0.95 / 0.17 | 0.91 / 0.14 |
| p2_t rise / fall (ns) | 0.30 / 0.39 | 0.22 / 0.27 | 0.19 / 0.23 |
| p2_c rise / fall (ns) | 0.52 / 0.47 | 0.36 / 0.31 | 0.26 / 0.26 |
| rst_t rise / fall (ns) | 1.07 / 0.46 | 0.94 / 0.31 | 0.90 / 0.25 |
| rst_c rise / fall (ns) | 0.50 / 0.95 | 0.34 / 0.64 | 0.25 / 0.55 |
| p1_skew_ns | 0.086 | 0.060 | 0.051 |
| p1e_skew_ns | 0.044 | 0.028 | 0.011 |
| p2_skew_ns | 0.089 | 0.059 | 0.049 |
| rst_skew_ns | 0.145 | 0.091 | 0.072 |
| rst_after_p2_ns | 5.05 | 5.02 | 5.00 |
| pd_t_rise_ns, pd_c_fall_ns | 1.95, 1.80 | 1.36, 1.25 | 1.00, 1.03 |
| dynamic_ua (drivers at 2 MHz) | 2.11 | 2.43 | 2.93 |
| sleep_leak_na (drivers plus switches) | 0.18 | 0.85 | 14.03 |

At fast the sleep current splits into 12.06 nA in the drivers and 1.97 nA in the flip_around and cmfb switches. The budget for CMFB, switches and drivers together is 15 nA, so the margin is small. Most of the driver share is gate leakage of the devices that are on in sleep, plus the footer. The turn-off skew alone is below 45 ps at every corner.

Note that the sleep rails settle slowly after pd rises. The bench therefore averages the supply current from 50 to 60 us and checks it against the 40 to 50 us window, and the two agree to within 0.01 nA.

## Flip-around with a behavioural amplifier

bench/blocks/flip_around_tb.cir drives flip_around through phase_drivers. The amplifier is a bench-only model with a gain of 1e4, unity gain at 30 MHz, 50 fF per input, 50 ohm output resistance and its common mode forced to vcmo. Its integrator is cleared while rst is high. The input steps by the full 1.4 V between samples (-0.7, +0.7, -0.7 V differential). The held error is read where the SAR samples, 2 ns before p2 falls.

| Figure (flip_around, schematic) | slow | tt | fast |
|---|---|---|---|
| held_error_pos_mv (+0.7 V) | -0.079 | -0.088 | -0.119 |
| held_error_neg_mv (-0.7 V) | +0.079 | +0.088 | +0.119 |
| hold_at_p2_mv | 1.21 | 2.56 | 4.10 |
| hold_after_p2_mv | -9.42 | -12.15 | -15.19 |

The held error is mostly 1/(beta A) of the model amplifier (about 0.073 mV at 0.7 V). The remainder grows with temperature. It comes from the top-plate switch, which leaks while its top plate dips below ground at the start of hold (with a 4 um switch the error at fast was -0.265 mV). The last two rows are the output change from the SAR sample to the p2_t crossing at vdd/2, and to 2 ns after it. Once p2 starts to open, its charge injection kicks the open-loop amplifier, so the output is no longer held.

## CMFB

bench/blocks/cmfb_tb.cir drives outp and outn from ideal sources and was rewritten for the two capacitor sets. Its figures at tt and at the four crossings are in doc/crossings.md. The share of an output common-mode offset that one hold moves onto cmc is 0.141 at every crossing, the 1/7 of the attenuation capacitor.

## Not covered here

- The amplifier is a model, so slewing, which keeps a top plate below ground for longer, is not in the held error. The gain bench on transistors must show the real figure at fast.
- Mismatch was not run.
- The figures above the CMFB section predate the two capacitor sets, except where doc/crossings.md gives them again.
