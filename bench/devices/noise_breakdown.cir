lagless_sample_hold hold-phase output noise by device at codes 4, 0 and 7, a .noise estimate
.include circuit/amplifier.spice
.include bench/hold_network.inc
.param nphase=180
.param code0=0 code1=0 code2=1

vtrim0 trim0 0 {code0*vdd}
vtrim1 trim1 0 {code1*vdd}
vtrim2 trim2 0 {code2*vdd}

* The last argument of noise asks for every noise source of every device at each point. The
* spectra go out as ASCII raw files, because some source names hold spaces that a wrdata header
* cannot carry. Each noise run opens two plots, the densities first.
.control
set num_threads=1
set filetype=ascii

op
let gm1 = 1e6*@n.xamp.xfirst.xinp.nsg13_lv_pmos[gm]
let gm_sink = 1e6*@n.xamp.xfirst.xsink_p.nsg13_lv_nmos[gm]
let gm_top = 1e6*@n.xamp.xfirst.xcmo_p.nsg13_lv_pmos[gm]
echo "gm1_us = $&gm1"
echo "gm_sink_us = $&gm_sink"
echo "gm_top_us = $&gm_top"

noise v(outp,outn) vnoise dec 20 100k 10g 1
setplot noise1
write hold_code4.raw

alterparam code2=0
reset
noise v(outp,outn) vnoise dec 20 100k 10g 1
setplot noise3
write hold_code0.raw

alterparam code0=1
alterparam code1=1
alterparam code2=1
reset
noise v(outp,outn) vnoise dec 20 100k 10g 1
setplot noise5
write hold_code7.raw
.endc
.end
