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

* HEADROOM OF THE SIGNAL PATH
* |VDS| less the model's vdss of every device of the folding stack, the floating pairs and the
* output devices, worst of 0 and +-0.7 V differential output. The margins are kept in the const
* plot, because every op opens a plot of its own.
set first_pmos = ( xtail xinp xinn xcmo_p xcmo_n xcasp_p xcasp_n )
set first_nmos = ( xsink_p xsink_n xcasn_p xcasn_n )
set output_pmos = ( xop_p xop_n xfp_p xfp_n )
set output_nmos = ( xon_p xon_n xfn_p xfn_n )
setplot const
foreach dev $first_pmos $first_nmos $output_pmos $output_nmos
  let margin_$dev = 1
end
foreach level 0 0.7 -0.7
  alter vshift dc=$level
  op
  setplot const
  foreach dev $first_pmos
    let new = abs(@n.xamp.xfirst.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xamp.xfirst.{$dev}.nsg13_lv_pmos[vdss])
    let margin_$dev = (margin_$dev + new - abs(margin_$dev - new))/2
  end
  foreach dev $first_nmos
    let new = abs(@n.xamp.xfirst.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xamp.xfirst.{$dev}.nsg13_lv_nmos[vdss])
    let margin_$dev = (margin_$dev + new - abs(margin_$dev - new))/2
  end
  foreach dev $output_pmos
    let new = abs(@n.xamp.xoutput.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xamp.xoutput.{$dev}.nsg13_lv_pmos[vdss])
    let margin_$dev = (margin_$dev + new - abs(margin_$dev - new))/2
  end
  foreach dev $output_nmos
    let new = abs(@n.xamp.xoutput.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xamp.xoutput.{$dev}.nsg13_lv_nmos[vdss])
    let margin_$dev = (margin_$dev + new - abs(margin_$dev - new))/2
  end
end
setplot const
let worst = 1
foreach dev $first_pmos $first_nmos $output_pmos $output_nmos
  let margin_mv = 1e3*margin_$dev
  let worst = (worst + margin_$dev - abs(worst - margin_$dev))/2
  echo "margin_{$dev}_mv = $&margin_mv"
end
let worst_mv = 1e3*worst
echo "margin_worst_mv = $&worst_mv"
alter vshift dc=0

dc vshift -0.8 0.8 0.01
let vout = v(aoutp)-v(aoutn)
let vlow = v(xamp.low_p)-v(xamp.low_n)
let vin = v(inp)-v(inn)
wrdata stage_gain.txt vout vlow vin
.endc
.end
