.subckt cmfb outp outn vcmo cmref cmc p1_t p1_c p2_t p2_c pd_t pd_c vdd vss

* Two capacitor sets keep the loop closed in both phases. Set A closes it in track and is written
* across vcmo and cmref in hold. Set B closes it in hold and is written in track. Each set is
* rewritten once a period, so nothing outlives half a period or a sleep.

* SET A SENSE CAPACITORS
xca_p top_a plate_ap cap_cmim w=10u l=10u   $ 150 fF, a 7 % addition to the 2 pF output load
xca_n top_a plate_an cap_cmim w=10u l=10u   $ matched to the p side

* SET A: LOOP IN TRACK
xmn_a_out_p plate_ap p1_t outp vss sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ about 5 kohm, keeps the pole in the common-mode loop near 200 MHz
xmp_a_out_p plate_ap p1_c outp vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ completes the gate above mid-rail
xmn_a_out_n plate_an p1_t outn vss sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ mirror of the p side
xmp_a_out_n plate_an p1_c outn vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ mirror of the p side
xmn_a_cmc top_a p1_t cmc vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ minimum length for the least channel charge on cmc
xmp_a_cmc top_a p1_c cmc vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u      $ overlap equal to the nmos, so the feedthrough cancels

* SET A: WRITTEN IN HOLD
xmn_a_rst_p plate_ap p2_t vcmo vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ about 10 kohm at mid-rail, 1.5 ns with 150 fF
xmp_a_rst_p plate_ap p2_c vcmo vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same n to p ratio as the flip-around switches
xmn_a_rst_n plate_an p2_t vcmo vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ mirror of the p side
xmp_a_rst_n plate_an p2_c vcmo vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ mirror of the p side
xmn_a_ref top_a p2_t cmref vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_a_ref top_a p2_c cmref vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* SET B SENSE CAPACITORS
xcb_p top_b plate_bp cap_cmim w=10u l=10u   $ 150 fF
xcb_n top_b plate_bn cap_cmim w=10u l=10u

* SET B: LOOP IN HOLD
xmn_b_out_p plate_bp p2_t outp vss sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_b_out_p plate_bp p2_c outp vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_b_out_n plate_bn p2_t outn vss sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp_b_out_n plate_bn p2_c outn vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmn_b_cmc top_b p2_t cmc vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_b_cmc top_b p2_c cmc vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* SET B: WRITTEN IN TRACK
xmn_b_rst_p plate_bp p1_t vcmo vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_b_rst_p plate_bp p1_c vcmo vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_b_rst_n plate_bn p1_t vcmo vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_b_rst_n plate_bn p1_c vcmo vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmn_b_ref top_b p1_t cmref vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmp_b_ref top_b p1_c cmref vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* LOOP ATTENUATION
* The whole top current of the amplifier follows cmc, so the common-mode loop has four times the
* transconductance of a loop that moves a quarter of it. This capacitor divides the sensed output
* common mode by about seven and brings the loop crossover near 6 MHz, well below the pole of the
* common-mode mirror.
xcatt cmc vss cap_cmim w=34.6u l=34.6u   $ 1.8 pF

* DC PATHS
* A pmos held just below threshold joins the top plate of set A to cmref through 2 to 150 Mohm over
* the corners. It gives cmc a DC level for the operating point, which starts in track, and it drains
* the set's charge in microseconds, far slower than the half period in which the set closes the loop.
* In hold the switch to cmref shorts it.
xmp_a_dc top_a vss cmref cmref sg13_lv_pmos w=0.3u l=4u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* SLEEP
xmn_pd cmc pd_t vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ small, its leakage droops cmc by under 1 mV in a hold at fast

* WIRE ESTIMATES
cw_cmc cmc vss 5f           $ estimate, route to the amplifier
cw_top_a top_a vss 3f       $ estimate
cw_top_b top_b vss 3f       $ estimate
cw_plate_ap plate_ap vss 3f $ estimate
cw_plate_an plate_an vss 3f $ estimate
cw_plate_bp plate_bp vss 3f $ estimate
cw_plate_bn plate_bn vss 3f $ estimate
.ends cmfb
