phase_drivers with flip_around and cmfb loads, edges, skew, dynamic current and sleep leakage

.param t0=20n period=500n
.param tsleep={t0+3*period+20n}
.param tend=60u

* SUPPLIES
vdrv vdd_drv_src 0 {vdd}
rdrv vdd_drv_src vdd_drv 1
cdrv vdd_drv 0 10p
vsw vdd_sw_src 0 {vdd}
rsw vdd_sw_src vdd_sw 1
csw vdd_sw 0 10p
vcmi_src vcmi_src 0 0.3
rcmi vcmi_src vcmi 1k
ccmi vcmi 0 10p
vcmo_src vcmo_src 0 {vdd/2}
rcmo vcmo_src vcmo 1k
ccmo vcmo 0 10p

* CLOCKS, THREE PERIODS THEN STOPPED LOW
vp1 p1_src 0 pulse(0 {vdd} {t0-0.25n} 0.5n 0.5n 244.5n {period} 3)
vp1e p1e_src 0 pulse(0 {vdd} {t0-0.25n} 0.5n 0.5n 242.5n {period} 3)
vp2 p2_src 0 pulse(0 {vdd} {t0+249.75n} 0.5n 0.5n 244.5n {period} 3)
vpd pd_src 0 pwl(0 0 {tsleep} 0 {tsleep+0.5n} {vdd})
rp1 p1_src p1 200
rp1e p1e_src p1e 200
rp2 p2_src p2 200
rpd pd_src pd 200

* DRIVERS
xdrv p1 p1e p2 pd p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c pd_t pd_c vdd_drv 0 phase_drivers

* SWITCH LOADS
vinp_src vinp_src 0 {vdd/2+0.35}
vinn_src vinn_src 0 {vdd/2-0.35}
rinp vinp_src vinp 500
rinn vinn_src vinn 500
xfa vinp vinn inp inn outp outn vcmi p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c vdd_sw 0 flip_around
xcm outp outn vcmo cmref cmc p1_t p1_c p2_t p2_c pd_t pd_c vdd_sw 0 cmfb
xload_p outp 0 cap_cmim w=36.5u l=36.5u
xload_n outn 0 cap_cmim w=36.5u l=36.5u
* The common-mode loop of the amplifier holds the outputs at vcmo, and nothing in the network does
* since the outputs are only shorted to each other in track. These resistors stand in for it. They
* draw from vcmo, not from the switch supply, so the sleep current is not moved.
rcm_p outp vcmo 10meg
rcm_n outn vcmo 10meg
cin_p inp 0 50f     $ amplifier input pair, estimate
cin_n inn 0 50f
ccmc cmc 0 10f      $ amplifier CMFB device gate

* cmref stands in for the bias block and is off in sleep like it.
bref 0 cmref i = {2u}*(1 - v(pd)/{vdd})
xref cmref cmref 0 0 sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* LOADS OUTSIDE THE MACRO CELLS (ESTIMATES)
crst_t rst_t 0 50f  $ amplifier reset switches, estimate
crst_c rst_c 0 50f
cpd_t pd_t 0 0.3p   $ about 40 pd switch gates
cpd_c pd_c 0 0.3p

.csparam vdd_value={vdd}
.csparam t0_value={t0}
.csparam period_value={period}

.control
save p1_t p1_c p1e_t p1e_c p2_t p2_c rst_t rst_c pd_t pd_c xdrv.vdd_sleep xdrv.vss_sleep vdrv#branch vsw#branch
tran 20p 60u 0 2n
let vlo = 0.1*vdd_value
let vhi = 0.9*vdd_value
let vhalf = 0.5*vdd_value

* EDGES AND SKEW, SECOND PERIOD
foreach pair p1 p1e p2 rst
  meas tran {$pair}_t_rise trig v({$pair}_t) val=$&vlo rise=2 targ v({$pair}_t) val=$&vhi rise=2 > /dev/null
  meas tran {$pair}_t_fall trig v({$pair}_t) val=$&vhi fall=2 targ v({$pair}_t) val=$&vlo fall=2 > /dev/null
  meas tran {$pair}_c_rise trig v({$pair}_c) val=$&vlo rise=2 targ v({$pair}_c) val=$&vhi rise=2 > /dev/null
  meas tran {$pair}_c_fall trig v({$pair}_c) val=$&vhi fall=2 targ v({$pair}_c) val=$&vlo fall=2 > /dev/null
  meas tran {$pair}_t_up when v({$pair}_t)=$&vhalf rise=2 > /dev/null
  meas tran {$pair}_t_down when v({$pair}_t)=$&vhalf fall=2 > /dev/null
  meas tran {$pair}_c_up when v({$pair}_c)=$&vhalf rise=2 > /dev/null
  meas tran {$pair}_c_down when v({$pair}_c)=$&vhalf fall=2 > /dev/null
  let skew_on = abs({$pair}_c_down - {$pair}_t_up)
  let skew_off = abs({$pair}_c_up - {$pair}_t_down)
  let skew = skew_on
  if skew_off > skew_on
    let skew = skew_off
  end
  let {$pair}_skew_ns = skew*1e9
  let {$pair}_t_rise_ns = {$pair}_t_rise*1e9
  let {$pair}_t_fall_ns = {$pair}_t_fall*1e9
  let {$pair}_c_rise_ns = {$pair}_c_rise*1e9
  let {$pair}_c_fall_ns = {$pair}_c_fall*1e9
  let value = {$pair}_t_rise_ns
  echo "{$pair}_t_rise_ns = $&value"
  let value = {$pair}_t_fall_ns
  echo "{$pair}_t_fall_ns = $&value"
  let value = {$pair}_c_rise_ns
  echo "{$pair}_c_rise_ns = $&value"
  let value = {$pair}_c_fall_ns
  echo "{$pair}_c_fall_ns = $&value"
  let value = {$pair}_skew_ns
  echo "{$pair}_skew_ns = $&value"
  let on_ps = ({$pair}_c_down - {$pair}_t_up)*1e12
  let off_ps = ({$pair}_c_up - {$pair}_t_down)*1e12
  echo "{$pair} skew at turn-on $&on_ps ps, at turn-off $&off_ps ps (complement minus true)"
end

* RST RISES WITH P1, NOT WHEN P2 FALLS
meas tran p2_down_last when v(p2_t)=$&vhalf fall=2 > /dev/null
meas tran rst_up_next when v(rst_t)=$&vhalf rise=3 > /dev/null
let rst_after_p2_ns = (rst_up_next - p2_down_last)*1e9
echo "rst_after_p2_ns = $&rst_after_p2_ns"

* PD LINES AT SLEEP ENTRY
meas tran pd_t_rise trig v(pd_t) val=$&vlo rise=1 targ v(pd_t) val=$&vhi rise=1 > /dev/null
meas tran pd_c_fall trig v(pd_c) val=$&vhi fall=1 targ v(pd_c) val=$&vlo fall=1 > /dev/null
let pd_t_rise_ns = pd_t_rise*1e9
let pd_c_fall_ns = pd_c_fall*1e9
echo "pd_t_rise_ns = $&pd_t_rise_ns"
echo "pd_c_fall_ns = $&pd_c_fall_ns"

* DYNAMIC CURRENT, SECOND PERIOD
let t_from = t0_value + period_value
let t_to = t0_value + 2*period_value
meas tran drv_avg avg i(vdrv) from=$&t_from to=$&t_to > /dev/null
let dynamic_ua = -drv_avg*1e6
echo "dynamic_ua = $&dynamic_ua"

* SLEEP LEAKAGE
* The sleep rails drift for tens of us after entry, so the average is taken late and compared with the window before it.
meas tran drv_leak avg i(vdrv) from=50u to=60u > /dev/null
meas tran sw_leak avg i(vsw) from=50u to=60u > /dev/null
meas tran drv_leak_early avg i(vdrv) from=40u to=50u > /dev/null
meas tran sw_leak_early avg i(vsw) from=40u to=50u > /dev/null
let sleep_leak_na = -(drv_leak + sw_leak)*1e9
let sleep_leak_drivers_na = -drv_leak*1e9
let sleep_leak_switches_na = -sw_leak*1e9
let early_na = -(drv_leak_early + sw_leak_early)*1e9
echo "sleep_leak_na = $&sleep_leak_na"
echo "sleep_leak_drivers_na = $&sleep_leak_drivers_na"
echo "sleep_leak_switches_na = $&sleep_leak_switches_na"
echo "sleep leakage over 40 to 50 us: $&early_na nA"
meas tran vdd_sleep_end find v(xdrv.vdd_sleep) at=60u > /dev/null
meas tran vss_sleep_end find v(xdrv.vss_sleep) at=60u > /dev/null
echo "sleep rails at 60 us: $&vdd_sleep_end V and $&vss_sleep_end V"
.endc
.end
