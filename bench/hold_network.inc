* HOLD-PHASE NETWORK FOR AC ANALYSIS
* The blocks of sample_hold joined as in hold, or as in track with track=1. The amplifier outputs (aoutp, aoutn) meet the
* network (outp, outn) through the probes below, which break every loop, the common-mode path
* through Cs and the input pair included. The probe follows the double injection of Middlebrook:
* a series voltage in one run and a shunt current in the other, each of phase nphase on the n side.
.param vinject=1 iinject=0 track=0 vdiff=0
vsupply supply 0 {vdd}
rsupply supply vdd 1
xcdec_vdd vdd 0 cap_cmim w=81.6u l=81.6u
vcmi_src cmi_src 0 0.3
rcmi cmi_src vcmi 1k
xcdec_cmi vcmi 0 cap_cmim w=81.6u l=81.6u
vcmo_src cmo_src 0 {vdd/2}
rcmo cmo_src vcmo 1k
xcdec_cmo vcmo 0 cap_cmim w=81.6u l=81.6u
vp1 p1_src 0 {track*vdd}
rp1 p1_src p1 200
vp1e p1e_src 0 {track*vdd}
rp1e p1e_src p1e 200
vp2 p2_src 0 {(1-track)*vdd}
rp2 p2_src p2 200
vpd pd_src 0 0
rpd pd_src pd 200
vsig_p sig_p 0 {vdd/2}
rsig_p sig_p vinp 500
vsig_n sig_n 0 {vdd/2}
rsig_n sig_n vinn 500

xdrivers p1 p1e p2 pd p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c pd_t pd_c vdd 0 phase_drivers
xbias vdd 0 pd_t pd_c isnk_fc isrc_fc isnk_ab isrc_ab cmref bias
xnetwork vinp vinn inp inn outp outn vcmi p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c vdd 0 flip_around
xcmfb outp outn vcmo cmref cmc p1_t p1_c p2_t p2_c pd_t pd_c vdd 0 cmfb
xamp inp inn aoutp aoutn cmc rst_t rst_c pd_t pd_c trim0 trim1 trim2 isnk_fc isrc_fc isnk_ab isrc_ab vdd 0 amplifier
* input of the .noise analyses, connected to nothing
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k noisy=0

xsar_p outp 0 cap_cmim w=36.5u l=36.5u
xsar_n outn 0 cap_cmim w=36.5u l=36.5u

* wire loads of sample_hold (estimates)
cw_inp inp 0 10f
cw_inn inn 0 10f
cw_cmc cmc 0 5f
cw_cmref cmref 0 20f

* DC PATHS FOR THE OPERATING POINT
* In hold the top plates and cmc keep their charge and have no DC path. The 1 G paths below give
* them the quiescent point of hold. The top plates sit at vcmi, with half the error of the
* differential output against vdiff on each, and cmc sits at the output common mode less
* vcmo - cmref, the voltage that the CMFB capacitors take in track. With the capacitors the paths
* cross over below about 1 kHz.
rdc_fp outp inn 1g noisy=0
rdc_gp inn plate_p 1g noisy=0
rdc_fn outn inp 1g noisy=0
rdc_gn inp plate_n 1g noisy=0
bplate_p plate_p 0 v=2*v(vcmi)-v(outn)+v(shift)
bplate_n plate_n 0 v=2*v(vcmi)-v(outp)-v(shift)
* The cmc path is 20 M a side because the off switches of the CMFB leak a few nA into cmc at fast,
* which moved the outputs 110 mV above vcmo through 1 G paths. It still crosses over near 10 kHz.
rdc_cp outp cmsense 20meg noisy=0
rdc_cn outn cmsense 20meg noisy=0
bcmc cmsense cmc v=v(vcmo)-v(cmref)
* the differential output is -vshift, set by vdiff or by a DC sweep of vshift
vshift shift 0 {-vdiff}

* PROBES
vx_p junction_p aoutp dc 0 ac {vinject} 0
vy_p junction_p outp 0
iz_p 0 junction_p dc 0 ac {iinject} 0
vx_n junction_n aoutn dc 0 ac {vinject} {nphase}
vy_n junction_n outn 0
iz_n 0 junction_n dc 0 ac {iinject} {nphase}
