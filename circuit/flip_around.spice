.subckt flip_around vinp vinn inp inn outp outn vcmi p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c vdd vss

* SAMPLING CAPACITORS
* The top plate (PLUS) faces the amplifier input because it has the smaller parasitic.
xcs_p inn bottom_p cap_cmim w=31.6u l=31.6u   $ 1.50 pF, 1000 um2
xcs_n inp bottom_n cap_cmim w=31.6u l=31.6u   $ 1.50 pF, 1000 um2

* BOTTOM-PLATE INPUT SWITCHES
xmn_in_p vinp p1_t bottom_p vss sg13_lv_nmos w=50u l=0.3u ng=5 as=14.5p ad=14.5p ps=100.58u pd=100.58u     $ l=0.3u for a lower threshold at mid-rail, w for tau spread under 0.3 ns at slow
xmp_in_p vinp p1_c bottom_p vdd sg13_lv_pmos w=115u l=0.13u ng=12 as=33.35p ad=33.35p ps=230.58u pd=230.58u $ minimum length conducts best per gate area above mid-rail
xmn_in_n vinn p1_t bottom_n vss sg13_lv_nmos w=50u l=0.3u ng=5 as=14.5p ad=14.5p ps=100.58u pd=100.58u     $ mirror of the p side
xmp_in_n vinn p1_c bottom_n vdd sg13_lv_pmos w=115u l=0.13u ng=12 as=33.35p ad=33.35p ps=230.58u pd=230.58u $ mirror of the p side

* TOP-PLATE SWITCHES TO VCMI
* Keep these narrow. At the start of hold one top plate dips below ground, the switch then
* conducts with its gate at vss, and at fast its leakage shows up as gain error.
xmn_top_p inn p1e_t vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ about 2 kohm at 0.3 V, constant, so it adds no tau spread
xmn_top_n inp p1e_t vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ mirror of the p side

* OUTPUT RESET
* The outputs are shorted to each other only. The common-mode loop holds them at vcmo in track,
* so the output stage draws nothing from the vcmo pin.
xmn_rst outp rst_t outn vss sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ about 2 kohm at mid-rail at slow, clears 0.8 V across 2.2 pF well inside track
xmp_rst outp rst_c outn vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ completes the gate above mid-rail

* HOLD SWITCHES TO THE OUTPUTS
* These carry no current once settled, so they are a sixth of the input switches.
xmn_out_p bottom_p p2_t outp vss sg13_lv_nmos w=8u l=0.3u as=2.32p ad=2.32p ps=16.58u pd=16.58u    $ about 1.2 kohm worst case at slow, pole with the top-plate parasitic far above the loop
xmp_out_p bottom_p p2_c outp vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u     $ same ratio as the input switch
xmn_out_n bottom_n p2_t outn vss sg13_lv_nmos w=8u l=0.3u as=2.32p ad=2.32p ps=16.58u pd=16.58u    $ mirror of the p side
xmp_out_n bottom_n p2_c outn vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=40.58u pd=40.58u     $ mirror of the p side

* WIRE ESTIMATES
cw_bottom_p bottom_p vss 10f   $ estimate, switch cluster to capacitor
cw_bottom_n bottom_n vss 10f   $ estimate
cw_top_p inn vss 5f            $ estimate, capacitor to amplifier input
cw_top_n inp vss 5f            $ estimate
.ends flip_around
