lagless_sample_hold quiescent: track state against hold, common mode and reference currents, code 4
.include circuit/amplifier.spice
.include circuit/sample_hold.spice
.include bench/fixture.inc
.include bench/clocks.inc
.include bench/awake.inc
.options method=gear reltol=5e-4

vpd pd_src 0 0
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 {vdd}

* INPUT
* Full-scale samples of both signs, so that every hold starts from a full step.
bsig_p sig_p 0 v={vdd/2}+0.5*v(sample)
bsig_n sig_n 0 v={vdd/2}-0.5*v(sample)
vsample sample 0 pwl(0 0.7 260n 0.7 262n -0.7 760n -0.7 762n 0.7 1260n 0.7 1262n -0.7)

.tran 0.2n 2u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(outp) v(outn) v(vcmo) i(vcmo_src) i(vcmi_src) v(xdut.xamp.xoutput_vhref) v(xdut.xamp.xoutput_vlref)
run
wrdata quiescent.txt v(outp) v(outn) v(vcmo) i(vcmo_src) i(vcmi_src) v(xdut.xamp.xoutput_vhref) v(xdut.xamp.xoutput_vlref)
.endc
.end
