lagless_sample_hold function: 16 held samples within +-0.7 V with full-scale steps
.include circuit/amplifier.spice
.include circuit/sample_hold.spice
.include bench/fixture.inc
.include bench/clocks.inc
.include bench/awake.inc
.options method=gear reltol=5e-4

* TRIM AND POWER-DOWN
vpd pd_src 0 0
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 {vdd}

* INPUT SEQUENCE
* The sample of period k is tracked until +245n. The source moves to the next value at +260n.
* Period 0 starts from the operating point (bench/awake.inc) and no figure reads it.
.param vc={vdd/2}
bsig_p sig_p 0 v=vc+0.5*v(sample)
bsig_n sig_n 0 v=vc-0.5*v(sample)
vsample sample 0 pwl(0 -0.69 260n -0.69 262n 0.7 760n 0.7 762n -0.7 1260n -0.7 1262n 0.65
+ 1760n 0.65 1762n -0.6 2260n -0.6 2262n 0.55 2760n 0.55 2762n -0.5 3260n -0.5 3262n 0.45
+ 3760n 0.45 3762n -0.4 4260n -0.4 4262n 0.35 4760n 0.35 4762n -0.3 5260n -0.3 5262n 0.25
+ 5760n 0.25 5762n -0.2 6260n -0.2 6262n 0.15 6760n 0.15 6762n -0.1 7260n -0.1 7262n 0.05
+ 7760n 0.05 7762n -0.69)

* largest step 2 ns ("Simulation tolerance and CPU time", Largest step of 2 ns)
.tran 0.5n 8.5u 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata function.txt v(outp,outn) v(sample) v(xdut.xamp.high_p) v(xdut.xamp.high_n) v(xdut.xamp.low_p) v(xdut.xamp.low_n) v(xdut.xamp.xoutput_vhref) v(xdut.xamp.xoutput_vlref)
.endc
.end
