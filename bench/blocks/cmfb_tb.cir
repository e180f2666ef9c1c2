cmfb with ideal output drivers, cmc against output common mode
.include bench/clocks.inc

* SUPPLIES
vdd_src vdd_src 0 {vdd}
rdd vdd_src vdd 1
cdd vdd 0 10p
vcmo_src vcmo_src 0 {vdd/2}
rcmo vcmo_src vcmo 1k
ccmo vcmo 0 10p

* PHASE DRIVERS
vpd pd 0 0
xdrv p1 p1e p2 pd p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c pd_t pd_c vdd 0 phase_drivers
crst_t rst_t 0 50f  $ amplifier reset switches, estimate
crst_c rst_c 0 50f
cpd_t pd_t 0 0.3p   $ pd switch gates elsewhere, estimate
cpd_c pd_c 0 0.3p

* OUTPUTS
* They sit at vcmo in track, where the common-mode loop of the amplifier holds them. The three holds
* carry a common-mode offset of 0, +50 mV and -50 mV with a 0.7 V differential signal on top.
vcm_hold cm_hold 0 pwl(0 0 250n 0 260n 0 500n 0 510n 0 750n 0 760n 0.05 1000n 0.05 1010n 0 1250n 0 1260n -0.05 1500n -0.05)
vd_hold d_hold 0 pwl(0 0 250n 0 260n 0.7 500n 0.7 510n 0 750n 0 760n -0.7 1000n -0.7 1010n 0 1250n 0 1260n 0.7 1500n 0.7)
eoutp outp vcmo_src vol='v(cm_hold) + 0.5*v(d_hold)'
eoutn outn vcmo_src vol='v(cm_hold) - 0.5*v(d_hold)'

* CMREF
* A copy of the bias block's reference diode at its 2 uA.
iref 0 cmref 2u
xref cmref cmref 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_cmref cmref 0 20f

* CMFB AND THE AMPLIFIER CMFB DEVICE
xcm outp outn vcmo cmref cmc p1_t p1_c p2_t p2_c pd_t pd_c vdd 0 cmfb
vsink sink 0 0.35
xsink sink cmc 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=8.6u pd=8.6u   $ xcm of folded_cascode, drain held by its cascode
cw_cmc cmc 0 5f

.csparam period_value=500e-9

.control
save cmc cmref vcmo outp outn xcm.top_a xcm.top_b xcm.plate_ap xcm.plate_an xcm.plate_bp xcm.plate_bn
+ eoutp#branch eoutn#branch vcmo_src#branch
tran 20p 1.5u 0 1n

* SWITCH ERRORS
let ap_out = v(xcm.plate_ap) - v(outp)
let an_out = v(xcm.plate_an) - v(outn)
let topa_cmc = v(xcm.top_a) - v(cmc)
let bp_cmo = v(xcm.plate_bp) - v(vcmo)
let bn_cmo = v(xcm.plate_bn) - v(vcmo)
let topb_ref = v(xcm.top_b) - v(cmref)
let bp_out = v(xcm.plate_bp) - v(outp)
let bn_out = v(xcm.plate_bn) - v(outn)
let topb_cmc = v(xcm.top_b) - v(cmc)
let ap_cmo = v(xcm.plate_ap) - v(vcmo)
let an_cmo = v(xcm.plate_an) - v(vcmo)
let topa_ref = v(xcm.top_a) - v(cmref)

* STATE AT THE END OF EACH PHASE
* The operating point is the track state with both sets written, so track 0 starts settled.
foreach k 0 1 2
  let t_track = $k*period_value + 243n
  let t_hold = $k*period_value + 493n
  meas tran cmc_track_$k find v(cmc) at=$&t_track > /dev/null
  meas tran ref_track_$k find v(cmref) at=$&t_track > /dev/null
  meas tran cmc_hold_$k find v(cmc) at=$&t_hold > /dev/null
  meas tran ap_track_$k find ap_out at=$&t_track > /dev/null
  meas tran an_track_$k find an_out at=$&t_track > /dev/null
  meas tran topa_track_$k find topa_cmc at=$&t_track > /dev/null
  meas tran bp_track_$k find bp_cmo at=$&t_track > /dev/null
  meas tran bn_track_$k find bn_cmo at=$&t_track > /dev/null
  meas tran topb_track_$k find topb_ref at=$&t_track > /dev/null
  meas tran bp_hold_$k find bp_out at=$&t_hold > /dev/null
  meas tran bn_hold_$k find bn_out at=$&t_hold > /dev/null
  meas tran topb_hold_$k find topb_cmc at=$&t_hold > /dev/null
  meas tran ap_hold_$k find ap_cmo at=$&t_hold > /dev/null
  meas tran an_hold_$k find an_cmo at=$&t_hold > /dev/null
  meas tran topa_hold_$k find topa_ref at=$&t_hold > /dev/null
end

* SETS WRITTEN AND JOINED
* write: plates against vcmo and top against cmref, at the end of the phase that writes the set.
* sense: plates against the outputs and top against cmc, at the end of the phase that closes the loop.
let write_error = 0
let sense_error = 0
foreach k 0 1 2
  foreach name ap_hold an_hold topa_hold bp_track bn_track topb_track
    let value = abs({$name}_$k)
    if value > write_error
      let write_error = value
    end
  end
  foreach name bp_hold bn_hold topb_hold ap_track an_track topa_track
    let value = abs({$name}_$k)
    if value > sense_error
      let sense_error = value
    end
  end
end
let write_error_mv = write_error*1e3
let sense_error_mv = sense_error*1e3
echo "write_error_mv = $&write_error_mv"
echo "sense_error_mv = $&sense_error_mv"

* CMC OVER EACH HOLD
let cmc_track_error_mv = (cmc_track_0 - ref_track_0)*1e3
let cmc_step_zero_mv = (cmc_hold_0 - cmc_track_0)*1e3
let cmc_change_pos_mv = (cmc_hold_1 - cmc_track_1)*1e3
let cmc_change_neg_mv = (cmc_hold_2 - cmc_track_2)*1e3
echo "cmc_track_error_mv = $&cmc_track_error_mv"
echo "cmc_step_zero_mv = $&cmc_step_zero_mv"
echo "cmc_change_pos_mv = $&cmc_change_pos_mv"
echo "cmc_change_neg_mv = $&cmc_change_neg_mv"

* SHARE OF THE OUTPUT COMMON MODE PER HOLD
* Each hold moves cmc by the share times (output offset - (cmc - cmref)) plus the switch step.
* The +50 mV hold leaves cmc above cmref, so the offset that each hold sees is corrected for it.
let seen_pos = 0.05 - (cmc_track_1 - ref_track_1)
let seen_neg = -0.05 - (cmc_track_2 - ref_track_2)
let cmc_gain = (cmc_change_pos_mv - cmc_change_neg_mv)/(1e3*(seen_pos - seen_neg))
echo "cmc_gain = $&cmc_gain"

* HELD COMMON-MODE SHIFT IN THE CLOSED LOOP
* The amplifier holds cmc still over a settled hold, so the output common mode moves until the share
* cancels the switch step. Hold 0 starts from the written state, less the small track error.
let cm_shift_mv = -cmc_step_zero_mv/cmc_gain - cmc_track_error_mv
echo "cm_shift_mv = $&cm_shift_mv"

* CHARGE DRAWN FROM THE OUTPUTS AND VCMO
let drawn = abs(eoutp#branch) + abs(eoutn#branch) + abs(vcmo_src#branch)
meas tran drawn_avg avg drawn from=0 to=1.5u > /dev/null
let cmfb_dynamic_ua = drawn_avg*1e6
echo "cmfb_dynamic_ua = $&cmfb_dynamic_ua"
.endc
.end
