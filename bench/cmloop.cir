lagless_sample_hold cmloop: common-mode loop gain in hold, every trim code
.include circuit/amplifier.spice
.include bench/hold_network.inc
.param nphase=0 trimbit0=0 trimbit1=0 trimbit2=1

vtrim0 trim0 0 {trimbit0*vdd}
vtrim1 trim1 0 {trimbit1*vdd}
vtrim2 trim2 0 {trimbit2*vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* OPERATING POINT OF THE AC RUNS
op
let output_cm = (v(outp)+v(outn))/2
let input_cm = (v(inp)+v(inn))/2
echo "output_cm_v = $&output_cm"
echo "vcmo_v = $&v(vcmo)"
echo "input_cm_v = $&input_cm"
echo "vcmi_v = $&v(vcmi)"

* LOOP GAIN AT EACH CODE
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alterparam trimbit0 = $&bit0
  alterparam trimbit1 = $&bit1
  alterparam trimbit2 = $&bit2
  alterparam vinject = 1
  alterparam iinject = 0
  reset
  ac dec 20 10 2g
  let tv = -(v(aoutp)+v(aoutn))/(v(outp)+v(outn))
  wrdata tv_$code tv
  alterparam vinject = 0
  alterparam iinject = 1
  reset
  ac dec 20 10 2g
  let ti = (i(vx_p)+i(vx_n))/(i(vy_p)+i(vy_n))
  wrdata ti_$code ti
end
.endc
.end
