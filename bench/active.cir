lagless_sample_hold active: supply current while sampling at 2 MHz, code 4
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
bsig_p sig_p 0 v={vdd/2}+0.5*v(sample)
bsig_n sig_n 0 v={vdd/2}-0.5*v(sample)
vsample sample 0 pwl(0 0.7 260n 0.7 262n -0.7 760n -0.7 762n 0.7 1260n 0.7 1262n -0.7 1760n -0.7
+ 1762n 0.7 2260n 0.7 2262n -0.7 2760n -0.7 2762n 0.7)

.tran 0.2n 3u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata supply.txt i(vsupply)
.endc
.end
