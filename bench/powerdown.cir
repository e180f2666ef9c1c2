lagless_sample_hold powerdown: supply current asleep, clocks stopped low
.include circuit/amplifier.spice
.include circuit/sample_hold.spice
.include bench/fixture.inc
.options method=gear reltol=5e-4

vp1 p1_src 0 0
rp1 p1_src p1 200
vp1e p1e_src 0 0
rp1e p1e_src p1e 200
vp2 p2_src 0 0
rp2 p2_src p2 200
vpd pd_src 0 {vdd}
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 {vdd}
vsig_p sig_p 0 {vdd/2}
vsig_n sig_n 0 {vdd/2}

.tran 1n 1.2u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata supply.txt i(vsupply)
set altshow
show all : ide > drain.txt
.endc
.end
