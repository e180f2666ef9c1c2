.subckt class_ab_output high_p low_p high_n low_n outp outn vfn vfn_in vfp_in pd_t pd_c vdd vss

* SLEEP HEADER
* Asleep, the output pmos alone left 28 nA a side at fast, most of it drain leakage into the well.
* The header stacks a second off device above both output pmos, their wells, the pmos replica and
* the high-node parking, at 0.35 um where the pmos leaks least. The replica shares its 10 mV drop.
xhead vdd_out pd_t vdd vdd sg13_lv_pmos w=40u l=0.35u ng=8 as=11.6p ad=11.6p ps=81u pd=81u

* OUTPUT DEVICES
* Quiescent current is 12 times the 2 uA replica branch, 24 uA a side.
xop_p outp high_p vdd_out vdd_out sg13_lv_pmos w=36u l=0.2u ng=12 as=10.4p ad=10.4p ps=73u pd=73u ; 0.48 V VSG at slow, 0.13 pF gate
xon_p outp low_p vss vss sg13_lv_nmos w=12u l=1u ng=12 as=3.5p ad=3.5p ps=25u pd=25u    ; 1 um for a low threshold at slow, where the class-AB loop must fit 1.08 V
xop_n outn high_n vdd_out vdd_out sg13_lv_pmos w=36u l=0.2u ng=12 as=10.4p ad=10.4p ps=73u pd=73u
xon_n outn low_n vss vss sg13_lv_nmos w=12u l=1u ng=12 as=3.5p ad=3.5p ps=25u pd=25u

* FLOATING CLASS-AB PAIRS
* The series switch opens the pair in sleep, when the high nodes follow the header down and the low
* nodes are parked at vss. Each pmos sits in its own well tied to its source, which removes the
* body effect that left the pmos replica sink 59 mV at slow.
xfp_p fl_p vfp high_p high_p sg13_lv_pmos w=32u l=0.5u ng=8 as=9.3p ad=9.3p ps=65u pd=65u  ; 8 uA, four times the replica
xfn_p high_p vfn fl_p vss sg13_lv_nmos w=16u l=2u ng=4 as=4.6p ad=4.6p ps=33u pd=33u      ; 8 uA, four times the replica, long because its drain swings 0.2 to 0.7 V over the corners
xfs_p fl_p pd_c low_p vss sg13_lv_nmos w=32u l=0.13u ng=8 as=9.3p ad=9.3p ps=65u pd=65u    ; 3 mV at 16 uA, copied in the nmos replica
xfp_n fl_n vfp high_n high_n sg13_lv_pmos w=32u l=0.5u ng=8 as=9.3p ad=9.3p ps=65u pd=65u
xfn_n high_n vfn fl_n vss sg13_lv_nmos w=16u l=2u ng=4 as=4.6p ad=4.6p ps=33u pd=33u
xfs_n fl_n pd_c low_n vss sg13_lv_nmos w=32u l=0.13u ng=8 as=9.3p ad=9.3p ps=65u pd=65u

* PMOS REPLICA
xrp vhref vhref vdd_out vdd_out sg13_lv_pmos w=3u l=0.2u as=0.87p ad=0.87p ps=6.6u pd=6.6u ; one finger of xop at the same density
xrfp vfp vfp vhref vhref sg13_lv_pmos w=8u l=0.5u ng=2 as=2.3p ad=2.3p ps=17u pd=17u ; own well, 0.25 uA/um keeps vfp above 0.15 V at slow
xrps vfp pd_c vfp_in vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.6u pd=8.6u ; sleep switch below the loop
xcdec_vfp vfp vdd cap_cmim w=12.9u l=12.9u                                                                  ; holds vfp while the drive nodes kick it

* NMOS REPLICA
xrfn vfn vfn rfs vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.6u pd=8.6u ; one finger of xfn
xrfs rfs pd_c vlref vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.6u pd=8.6u ; same 0.5 uA/um as xfs, so its drop cancels
xrn vlref vlref vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.6u pd=2.6u ; one finger of xon at the same density
xrns vfn_in pd_t vfn vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.6u pd=8.6u ; sleep switch above the loop, vfn sits near 0.8 V
xcdec_vfn vfn vss cap_cmim w=12.9u l=12.9u

* SLEEP PARKING
xpark_hp high_p pd_c vdd_out vdd_out sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_hn high_n pd_c vdd_out vdd_out sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_vfp vfp pd_c vdd_out vdd_out sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_vhref vhref pd_c vdd_out vdd_out sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_vfn vfn pd_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_vlref vlref pd_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
.ends class_ab_output
