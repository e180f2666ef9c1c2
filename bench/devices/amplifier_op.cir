lagless_sample_hold amplifier operating point and stage gains against output voltage, code 4
.include circuit/amplifier.spice
.include bench/hold_network.inc
.param nphase=180

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let gm1 = 1e6*@n.xamp.xfirst.xinp.nsg13_lv_pmos[gm]
let gm2 = 1e6*(@n.xamp.xoutput.xop_p.nsg13_lv_pmos[gm] + @n.xamp.xoutput.xon_p.nsg13_lv_nmos[gm])
let iq = 1e6*@n.xamp.xoutput.xon_p.nsg13_lv_nmos[ids]
let cgg_out = 1e15*(@n.xamp.xoutput.xop_p.nsg13_lv_pmos[cgg] + @n.xamp.xoutput.xon_p.nsg13_lv_nmos[cgg])
let cin = 1e15*@n.xamp.xfirst.xinp.nsg13_lv_pmos[cgg]
echo "gm1_us = $&gm1"
echo "gm2_us = $&gm2"
echo "iq_ua = $&iq"
echo "cgg_out_ff = $&cgg_out"
echo "cin_ff = $&cin"
echo "vhigh = $&v(xamp.high_p)"
echo "vlow = $&v(xamp.low_p)"
echo "vfold = $&v(xamp.xfirst.fold_p)"
echo "vtail = $&v(xamp.xfirst.tail)"
echo "vcmref = $&v(cmref)"
let ifp = 1e6*@n.xamp.xoutput.xfp_p.nsg13_lv_pmos[ids]
let ifn = 1e6*@n.xamp.xoutput.xfn_p.nsg13_lv_nmos[ids]
let iop = 1e6*@n.xamp.xoutput.xop_p.nsg13_lv_pmos[ids]
echo "ifp_ua = $&ifp"
echo "ifn_ua = $&ifn"
echo "iop_ua = $&iop"
echo "vhref = $&v(xamp.xoutput.vhref)"
echo "vlref = $&v(xamp.xoutput.vlref)"
let high_offset = 1e3*(v(xamp.high_p) - v(xamp.xoutput.vhref))
let low_offset = 1e3*(v(xamp.low_p) - v(xamp.xoutput.vlref))
echo "high_offset_mv = $&high_offset"
echo "low_offset_mv = $&low_offset"
dc vshift -0.8 0.8 0.01
let vout = v(aoutp)-v(aoutn)
let vlow = v(xamp.low_p)-v(xamp.low_n)
let vin = v(inp)-v(inn)
wrdata stage_gain.txt vout vlow vin
.endc
.end
