lagless_sample_hold noise: sampled track noise and hold output noise, code 4, a .noise estimate
.include circuit/amplifier.spice
.include bench/hold_network.inc
.param nphase=180

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* differential voltage across the two sampling capacitors, the charge frozen at the sampling edge
bsampled sampled 0 v=v(xnetwork.bottom_p)-v(inn)-v(xnetwork.bottom_n)+v(inp)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alterparam track = 1
reset
noise v(sampled) vnoise dec 20 100k 10g
setplot noise1
wrdata track_noise.txt onoise_spectrum
alterparam track = 0
reset
noise v(outp,outn) vnoise dec 20 100k 10g
setplot noise3
wrdata hold_noise.txt onoise_spectrum
.endc
.end
