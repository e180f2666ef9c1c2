.subckt folded_cascode inp inn high_p low_p high_n low_n cmc vcas rst_t rst_c pd_t pd_c vbp vbn vdd vss

* PMOS REFERENCE
* The reference carries the same sleep switch, at the same density, as the tail and the top sources,
* because the switch drop left uncopied ran the tail 15 % short at tt.
xrrefp vdd srefp vss rppd w=0.5u l=29u                                                  ; 15 k, 30 mV like the tail
xrefp_pd srefp pd_t srefp_on vdd sg13_lv_pmos w=1u l=0.35u as=0.29p ad=0.29p ps=2.6u pd=2.6u ; copy of the tail switch at 2 uA/um
xrefp vbp vbp srefp_on vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.6u pd=8.6u     ; 2 uA from the bias sink, 0.5 uA/um like every pmos source

* NMOS REFERENCE
* A cascode on vbnc holds the reference drain at the folding-node voltage, so the sinks copy it at
* their own drain voltage over every corner.
xrefn_cas vbn vbnc frefn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u  ; 0.5 uA/um like the nmos cascodes
xrefn frefn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u      ; 2 uA from the bias source, 0.5 uA/um like the sinks

* CASCODE GATE BIAS
* Each diode at cascode density is lifted by 2 uA in an rppd resistor. The bias current goes as
* n kT/(q R) in the same rppd, so the drop is proportional to absolute temperature and follows the
* vdss of the sink and top source, which sit at four to five kT/q in weak inversion. Each branch
* stacks a sleep switch on its copy device, since the parked gates leave the full supply across it.
xrbcp_src vdd sbcp vss rppd w=0.5u l=29u
xbcp_pd sbcp pd_t sbcp_on vdd sg13_lv_pmos w=1u l=0.35u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xbcp_src vbnc vbp sbcp_on vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.6u pd=8.6u  ; 2 uA copy of xrefp
xbnc vbnc vbnc rbn_top vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u   ; 0.5 uA/um like the nmos cascodes
xrbnc_1 rbn_top rbn_1 vss rppd w=0.5u l=27u                                               ; about 70 k in five bars, which splits the low node between sink and cascode at fast
xrbnc_2 rbn_1 rbn_2 vss rppd w=0.5u l=27u
xrbnc_3 rbn_2 rbn_3 vss rppd w=0.5u l=27u
xrbnc_4 rbn_3 rbn_4 vss rppd w=0.5u l=27u
xrbnc_5 rbn_4 vss vss rppd w=0.5u l=27u
xbcn_pd vbpc pd_c sbcn_on vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xbcn_snk sbcn_on vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u  ; 2 uA copy of xrefn
xbpc vbpc vbpc rbp_top vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u  ; 0.5 uA/um like the pmos cascodes
xrbpc_1 vdd rbp_1 vss rppd w=0.5u l=29u                                                  ; about 45 k in three bars
xrbpc_2 rbp_1 rbp_2 vss rppd w=0.5u l=29u
xrbpc_3 rbp_2 rbp_top vss rppd w=0.5u l=29u

* INPUT PAIR
xrtail vdd stail vss rppd w=6u l=29u                                                       ; 1.25 k, 30 mV
xtail_pd stail pd_t stail_on vdd sg13_lv_pmos w=12u l=0.35u ng=2 as=3.5p ad=3.5p ps=25u pd=25u ; sleep switch, a second off device on the tail
xtail tail vbp stail_on vdd sg13_lv_pmos w=48u l=1u ng=12 as=13.9p ad=13.9p ps=97u pd=97u   ; 24 uA, 11 V/us into 1.05 pF at code 4
xinp fold_p inp tail tail sg13_lv_pmos w=6u l=0.3u ng=2 as=1.74p ad=1.74p ps=12.6u pd=12.6u ; moderate inversion, gm1 near 150 uS
xinn fold_n inn tail tail sg13_lv_pmos w=6u l=0.3u ng=2 as=1.74p ad=1.74p ps=12.6u pd=12.6u

* FOLDING SINKS
* Each sink carries the whole tail and 4 uA more, so a fully steered pair leaves its cascode on and
* both Miller capacitors get half the tail.
xsink_p fold_p vbn vss vss sg13_lv_nmos w=56u l=1u ng=28 as=16.2p ad=16.2p ps=113u pd=113u ; 28 uA, 12 uA of the pair plus 16 uA of the branch; 0.5 uA/um for the least vdss, 2 um fingers like xrefn
xsink_n fold_n vbn vss vss sg13_lv_nmos w=56u l=1u ng=28 as=16.2p ad=16.2p ps=113u pd=113u
xcasn_p low_p vbnc fold_p vss sg13_lv_nmos w=32u l=0.5u ng=16 as=9.3p ad=9.3p ps=65u pd=65u ; 16 uA at 0.5 uA/um
xcasn_n low_n vbnc fold_n vss sg13_lv_nmos w=32u l=0.5u ng=16 as=9.3p ad=9.3p ps=65u pd=65u

* TOP SOURCES
* The whole top current comes from the common-mode mirror, so the loop acts on all of it and the
* output common mode moves by only about 34 mV per unit of fractional branch imbalance.
xcmd cmd cmd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.6p ad=4.6p ps=33u pd=33u         ; mirror diode, 0.25 uA/um, short for a fast mirror pole
xcmo_p top_p cmd vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=18.6p ad=18.6p ps=129u pd=129u    ; 16 uA into each branch, 0.25 uA/um for the least vdss
xcmo_n top_n cmd vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=18.6p ad=18.6p ps=129u pd=129u
xcasp_p high_p vbpc top_p vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=9.3p ad=9.3p ps=65u pd=65u ; 16 uA at 0.5 uA/um
xcasp_n high_n vbpc top_n vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=9.3p ad=9.3p ps=65u pd=65u

* COMMON-MODE CONTROL
* cmc rising adds current at the top of both branches, so both drive nodes rise and the outputs fall.
* Driving the folding sinks from cmc instead would close the loop with positive feedback. The cascode
* on vcas holds the drain of xcm near cmref, as in the cmref diode, because drain-induced barrier
* lowering otherwise runs xcm 25 % high.
xcm scas cmc scm vss sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u      ; 4 uA at cmc = cmref, twice the cmref diode
xcm_cas cmd vcas scas vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u ; vcas near 0.7 V puts scas near 0.35 V
xcm_pd scm pd_c vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.6u pd=8.6u    ; sleep switch, 1 mV drop

* TRACK RESET
* Side-to-side shorts clear the differential state. The common-mode loop stays closed in track and
* sets the drive-node common mode as it does in hold.
xrst_h_n high_p rst_t high_n vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xrst_h_p high_p rst_c high_n vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.6u pd=4.6u   ; high nodes sit 0.6 to 1 V
xrst_l low_p rst_t low_n vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.6u pd=4.6u      ; low nodes sit near 0.35 V

* SLEEP PARKING
xpark_vbp vbp pd_c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_vbpc vbpc pd_c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_cmd cmd pd_c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_vbn vbn pd_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_vbnc vbnc pd_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_lp low_p pd_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xpark_ln low_n pd_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u

.ends folded_cascode
