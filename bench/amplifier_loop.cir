lagless_sample_hold amplifier loop: differential loop gain of the amplifier in the hold network at code 4
.include circuit/amplifier.spice
.include circuit/bias.spice
.include circuit/cmfb.spice
.include circuit/flip_around.spice
.include circuit/phase_drivers.spice
.include bench/hold_network.inc
.param nphase=180

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* DIFFERENTIAL OUTPUT AT 0 AND +-0.8 V
foreach level 0 0.8 -0.8
alterparam vdiff = $level
alterparam vinject = 1
alterparam iinject = 0
reset
op
let output_diff = v(outp)-v(outn)
wrdata op_{$level}.txt output_diff
ac dec 20 10 2g
let tv = -(v(aoutp)-v(aoutn))/(v(outp)-v(outn))
wrdata tv_{$level}.txt tv
alterparam vinject = 0
alterparam iinject = 1
reset
ac dec 20 10 2g
let ti = (i(vx_p)-i(vx_n))/(i(vy_p)-i(vy_n))
wrdata ti_{$level}.txt ti
end
.endc
.end
