lagless_sample_hold cmloop: common-mode loop gain in hold and in track, every trim code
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

* In hold the loop closes through set B, in track through set A with the outputs shorted to each
* other and the top plates on vcmi.
foreach phase 0 1
if $phase = 0
  set tag = hold
else
  set tag = track
end
alterparam track = $phase
reset

* OPERATING POINT OF THE AC RUNS
op
let output_cm = (v(outp)+v(outn))/2
let input_cm = (v(inp)+v(inn))/2
echo "{$tag}_output_cm_v = $&output_cm"
echo "{$tag}_vcmo_v = $&v(vcmo)"
echo "{$tag}_input_cm_v = $&input_cm"
echo "{$tag}_vcmi_v = $&v(vcmi)"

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
  wrdata tv_{$tag}_{$code} tv
  alterparam vinject = 0
  alterparam iinject = 1
  reset
  ac dec 20 10 2g
  let ti = (i(vx_p)+i(vx_n))/(i(vy_p)+i(vy_n))
  wrdata ti_{$tag}_{$code} ti
end
end
.endc
.end
