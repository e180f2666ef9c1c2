lagless_sample_hold gain: held output over held input at +-0.7 V, every trim code
.include circuit/amplifier.spice
.include circuit/sample_hold.spice
.include bench/fixture.inc
.include bench/clocks.inc
.include bench/awake.inc
.options method=gear reltol=5e-4

* TRIM AND POWER-DOWN
* Code k is set 20 ns into the track of period 2k+1 and held for +0.7 V and -0.7 V. Period 0
* starts from the operating point (bench/awake.inc) and no figure reads it.
vpd pd_src 0 0
vtrim0 trim0_src 0 pwl(0 0 1520n 0 1521n {vdd} 2520n {vdd} 2521n 0 3520n 0 3521n {vdd} 4520n {vdd}
+ 4521n 0 5520n 0 5521n {vdd} 6520n {vdd} 6521n 0 7520n 0 7521n {vdd})
vtrim1 trim1_src 0 pwl(0 0 2520n 0 2521n {vdd} 4520n {vdd} 4521n 0 6520n 0 6521n {vdd})
vtrim2 trim2_src 0 pwl(0 0 4520n 0 4521n {vdd})

* INPUT
bsig_p sig_p 0 v={vdd/2}+0.5*v(sample)
bsig_n sig_n 0 v={vdd/2}-0.5*v(sample)
vsample sample 0 pwl(0 -0.7 260n -0.7 262n 0.7 760n 0.7 762n -0.7 1260n -0.7 1262n 0.7 1760n 0.7
+ 1762n -0.7 2260n -0.7 2262n 0.7 2760n 0.7 2762n -0.7 3260n -0.7 3262n 0.7 3760n 0.7 3762n -0.7
+ 4260n -0.7 4262n 0.7 4760n 0.7 4762n -0.7 5260n -0.7 5262n 0.7 5760n 0.7 5762n -0.7 6260n -0.7
+ 6262n 0.7 6760n 0.7 6762n -0.7 7260n -0.7 7262n 0.7 7760n 0.7 7762n -0.7)

* largest step 2 ns ("Simulation tolerance and CPU time", Largest step of 2 ns)
.tran 0.5n 8.5u 0 2n
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata gain.txt v(outp,outn) v(vinp,vinn)
.endc
.end
