bias and loop filter bench
.include corner.spice
.include sg13g2_stdcell.spice
.include bias.spice
.include lpf.spice

* supplies, ramped in 100 ns
vsup vdd 0 dc {vdd} pwl(0 0 20n 0 120n {vdd})
vlogic vlog 0 dc {vdd} pwl(0 0 20n 0 120n {vdd})

* enable from a kit buffer, low from 2 us to 3 us, and hold low
venin enin 0 pulse({vdd} 0 2u 50p 50p 1u 10u)
xenbuf en enin vlog 0 sg13g2_buf_1
vholdin holdin 0 0
xholdbuf hold holdin vlog 0 sg13g2_buf_1

xbias en hold vbn ipump vmid vdd 0 bias

* the eight recoverers' 208 tail units (about 8 pF of gate) and the vbn wire
xtails ntails vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=208
vtails ntails 0 0.3
xwire vbn 0 cparasitic C=100f

* replica of the vbn diode for Ib, drain held at vbn
erep nrep 0 vbn 0 1
vrep nrep nrepd 0
xrep nrepd vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1

* pump input, a diode-connected nmos
vpump ipump npump 0
xpump npump npump 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* loop filter driven by an ac source
vfilt vctrl 0 dc 0.6 ac 1
xlpf vctrl vzero 0 lpf

.control
let missing = -1e30

* run the start-up, disable and restart
tran 0.5n 4.5u 0 2n
if time[length(time) - 1] lt 4.4999u
  echo fail: the transient stopped before 4.5 us
  set failed
end
let vbn_on = missing
let ib_on = missing
let iref_on = missing
meas tran vbn_on find v(vbn) at=1.9u
meas tran ib_on find i(vrep) at=1.9u
meas tran iref_on find i(vpump) at=1.9u
let vbn_90 = 0.9 * vbn_on
let iref_90 = 0.9 * iref_on
let t_vbn = missing
let t_iref = missing
let t_vbn_again = missing
let t_iref_again = missing
let vbn_peak = missing
let iref_peak = missing
let vbn_off = missing
let ib_off = missing
let iref_off = missing
let isup_off = missing
let vbn_final = missing
let iref_final = missing
meas tran t_vbn when v(vbn)=$&vbn_90 rise=1
meas tran t_iref when i(vpump)=$&iref_90 rise=1
meas tran t_vbn_again when v(vbn)=$&vbn_90 rise=2
meas tran t_iref_again when i(vpump)=$&iref_90 rise=2
meas tran vbn_peak max v(vbn) from=0 to=1.9u
let vbn_peak_again = missing
meas tran vbn_peak_again max v(vbn) from=3u to=4.4u
meas tran iref_peak max i(vpump) from=3u to=4.4u
meas tran vbn_off find v(vbn) at=2.9u
meas tran ib_off avg i(vrep) from=2.5u to=2.95u
meas tran iref_off avg i(vpump) from=2.5u to=2.95u
meas tran isup_off avg i(vsup) from=2.5u to=2.95u
meas tran vbn_final find v(vbn) at=4.4u
meas tran iref_final find i(vpump) at=4.4u
foreach name vbn_on ib_on iref_on t_vbn t_iref t_vbn_again t_iref_again vbn_peak vbn_peak_again iref_peak vbn_off ib_off iref_off isup_off vbn_final iref_final
  let value = $name
  if value = missing
    echo fail: measure $name found no event
    set failed
  end
end
let startup_vbn_ns = (t_vbn - 20n) * 1e9
let startup_iref_ns = (t_iref - 20n) * 1e9
let restart_vbn_ns = (t_vbn_again - 3u) * 1e9
let restart_iref_ns = (t_iref_again - 3u) * 1e9
let vbn_overshoot_pct = (vbn_peak / vbn_on - 1) * 100
let vbn_restart_overshoot_pct = (vbn_peak_again / vbn_final - 1) * 100

* find the last sample more than 1% from the settled vbn, after the supply ramp and after the restart
let outside_on = (abs(v(vbn) - vbn_on) gt 0.01 * vbn_on) * (time lt 1.9u)
let outside_again = (abs(v(vbn) - vbn_final) gt 0.01 * vbn_final) * (time gt 3u) * (time lt 4.4u)
let settle_vbn_ns = (vecmax(time * outside_on) - 20n) * 1e9
let restart_settle_vbn_ns = (vecmax(time * outside_again) - 3u) * 1e9
print settle_vbn_ns restart_settle_vbn_ns vbn_restart_overshoot_pct
let iref_overshoot_pct = (iref_peak / iref_on - 1) * 100
let vbn_off_mv = vbn_off * 1e3
let ib_off_na = ib_off * 1e9
let iref_off_na = iref_off * 1e9
let power_off_uw = -isup_off * 1e6 * v(vdd)[length(v(vdd)) - 1]
let vbn_restart_error_pct = (vbn_final / vbn_on - 1) * 100
let iref_restart_error_pct = (iref_final / iref_on - 1) * 100
print startup_vbn_ns startup_iref_ns restart_vbn_ns restart_iref_ns vbn_overshoot_pct iref_overshoot_pct
print vbn_off_mv ib_off_na iref_off_na power_off_uw vbn_restart_error_pct iref_restart_error_pct

* check the enabled core starts and the disabled one is off
if t_vbn > 1.5u
  echo fail: vbn took longer than 1.5 us to start
  set failed
end
if vbn_off > 0.05
  echo fail: vbn not pulled to vss with en low
  set failed
end
if settle_vbn_ns > 1000 | restart_settle_vbn_ns > 1000
  echo fail: vbn is not within 1% of its level 1 us after the enable
  set failed
end
if vbn_overshoot_pct > 1 | vbn_restart_overshoot_pct > 1
  echo fail: vbn overshoots its level by more than 1%
  set failed
end

* find the operating point with hold low
op
let unit_ua = -i(vtails) / 208 * 1e6
let ib_ua = i(vrep) * 1e6
let iref_ua = i(vpump) * 1e6
let vbn = v(vbn)
let power_uw = -i(vsup) * v(vdd) * 1e6
let supply = v(vdd)
let kick = v(xbias.kick)
print supply unit_ua ib_ua iref_ua vbn power_uw kick

* find it again with hold high, where the follower runs
alter vholdin dc = $&op1.supply
op
let vmid = v(vmid)
let vmid_error_pct = (v(vmid) / v(vdd) - 0.5) * 100
let power_hold_uw = -i(vsup) * v(vdd) * 1e6
let follower_ua = (power_hold_uw - op1.power_uw) / op1.supply
let unit_hold_ua = -i(vtails) / 208 * 1e6
print vmid vmid_error_pct power_hold_uw follower_ua unit_hold_ua
alter vholdin dc = 0

* sweep the supply over its range
dc vsup 1.14 1.26 0.01
let ib_low = missing
let ib_high = missing
let iref_low = missing
let iref_high = missing
meas dc ib_low find i(vrep) at=1.14
meas dc ib_high find i(vrep) at=1.26
meas dc iref_low find i(vpump) at=1.14
meas dc iref_high find i(vpump) at=1.26
foreach name ib_low ib_high iref_low iref_high
  let value = $name
  if value = missing
    echo fail: measure $name found no event
    set failed
  end
end
let ib_low_ua = ib_low * 1e6
let ib_high_ua = ib_high * 1e6
let iref_low_ua = iref_low * 1e6
let iref_high_ua = iref_high * 1e6
let iref_per_vdd_low = iref_low / 1.14 * 1e6
let iref_per_vdd_high = iref_high / 1.26 * 1e6
print ib_low_ua ib_high_ua iref_low_ua iref_high_ua iref_per_vdd_low iref_per_vdd_high

* read R, C1 and C2 of the filter at 1 MHz from its admittance and the zero node
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let admittance = -i(vfilt) / v(vctrl)
let ratio = v(vzero) / v(vctrl)
let resistance = real(1 - ratio) / real(admittance)
let c1 = imag(1 / ratio - 1) / (omega * resistance)
let c2 = (imag(admittance) - imag(1 - ratio) / resistance) / omega
let r_kohm = real(resistance) / 1e3
let c1_pf = real(c1) * 1e12
let c2_pf = real(c2) * 1e12
let fzero_khz = 1 / (2 * pi * real(resistance) * real(c1)) / 1e3
let fpole_mhz = (real(c1) + real(c2)) / (2 * pi * real(resistance) * real(c1) * real(c2)) / 1e6
let iref_r_mv = op1.iref_ua * r_kohm
print r_kohm c1_pf c2_pf fzero_khz fpole_mhz iref_r_mv

* check the filter solution is physical
if (r_kohm <= 0) | (c1_pf <= 0) | (c2_pf <= 0)
  echo fail: filter values not positive
  set failed
end

if $?failed
  echo bias bench: FAIL
  quit 1
end
echo bias bench: pass
quit 0
.endc
.end
