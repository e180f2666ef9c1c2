flip_around with a behavioural amplifier, held error at +0.7 V and -0.7 V differential

.param t0=20n period=500n
.param vdiff=0.7
.param gbw=30meg
.param gain=1e4
.param cx=1p

* SUPPLIES
vdd_src vdd_src 0 {vdd}
rdd vdd_src vdd 1
cdd vdd 0 10p
vcmi_src vcmi_src 0 0.3
rcmi vcmi_src vcmi 1k
ccmi vcmi 0 10p
vcmo_src vcmo_src 0 {vdd/2}
rcmo vcmo_src vcmo 1k
ccmo vcmo 0 10p

* CLOCKS
vp1 p1_src 0 pulse(0 {vdd} {t0-0.25n} 0.5n 0.5n 244.5n {period})
vp1e p1e_src 0 pulse(0 {vdd} {t0-0.25n} 0.5n 0.5n 242.5n {period})
vp2 p2_src 0 pulse(0 {vdd} {t0+249.75n} 0.5n 0.5n 244.5n {period})
rp1 p1_src p1 200
rp1e p1e_src p1e 200
rp2 p2_src p2 200
vpd pd 0 0
xdrv p1 p1e p2 pd p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c pd_t pd_c vdd 0 phase_drivers
crst_t rst_t 0 50f  $ amplifier reset switches, estimate
crst_c rst_c 0 50f
cpd_t pd_t 0 0.3p   $ pd switch gates elsewhere, estimate
cpd_c pd_c 0 0.3p

* INPUT, -0.7 V, +0.7 V, -0.7 V IN THREE PERIODS
* Steps fall inside hold, so every track sees a settled input.
vin_d vin_d 0 pwl(0 {-vdiff} {t0+300n} {-vdiff} {t0+301n} {vdiff} {t0+800n} {vdiff} {t0+801n} {-vdiff})
einp vinp_src vcmo_src vin_d 0 0.5
einn vinn_src vcmo_src vin_d 0 -0.5
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* SWITCH NETWORK AND LOADS
xfa vinp vinn inp inn outp outn vcmi p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c vdd 0 flip_around
xload_p outp 0 cap_cmim w=36.5u l=36.5u
xload_n outn 0 cap_cmim w=36.5u l=36.5u

* BEHAVIOURAL AMPLIFIER
* Gain 1e4 with a dominant pole that puts unity gain at 30 MHz. The integrator is cleared
* while rst is high, as the reset of the real amplifier clears its drive nodes.
cin_p inp 0 50f
cin_n inn 0 50f
gamp 0 x inp inn {2*3.14159265*gbw*cx}
rx x 0 {gain/(2*3.14159265*gbw*cx)}
cxx x 0 {cx}
sclear x 0 rst_t 0 clear
.model clear sw vt={vdd/2} vh=0.05 ron=100 roff=1e15
eop outp_drive 0 vol='v(vcmo) + 0.5*v(x)'
eon outn_drive 0 vol='v(vcmo) - 0.5*v(x)'
rop outp_drive outp 50
ron outn_drive outn 50

.csparam vdd_value={vdd}
.csparam t0_value={t0}
.csparam period_value={period}
.csparam vdiff_value={vdiff}

.control
save outp outn vin_d p2_t
tran 20p 1.52u 0 1n
let vout = v(outp) - v(outn)

* SAR SAMPLE 2 NS BEFORE P2 FALLS
let t_pos = t0_value + period_value + 493n
let t_neg = t0_value + 2*period_value + 493n
meas tran held_pos find vout at=$&t_pos > /dev/null
meas tran held_neg find vout at=$&t_neg > /dev/null
let held_error_pos_mv = (held_pos - vdiff_value)*1e3
let held_error_neg_mv = (held_neg + vdiff_value)*1e3
echo "held_error_pos_mv = $&held_error_pos_mv"
echo "held_error_neg_mv = $&held_error_neg_mv"

* OUTPUT AT AND AFTER THE P2 FALLING EDGE, BEFORE RST RISES
let vhalf = 0.5*vdd_value
meas tran p2_down when v(p2_t)=$&vhalf fall=2 > /dev/null
let t_after = p2_down + 2n
meas tran at_p2 find vout at=$&p2_down > /dev/null
meas tran after_p2 find vout at=$&t_after > /dev/null
let hold_at_p2_mv = (at_p2 - held_pos)*1e3
let hold_after_p2_mv = (after_p2 - held_pos)*1e3
echo "hold_at_p2_mv = $&hold_at_p2_mv"
echo "hold_after_p2_mv = $&hold_after_p2_mv"
.endc
.end
