PFD and charge pump at small phase offsets
.include corner.spice
.include sg13g2_stdcell.spice
.include pfd.spice
.include cpump.spice

* set supplies, the pump reference on its own source as from the bias block
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrv vdrv 0 {vdd}
Vbias vbias 0 {vdd}
Iref vbias ipump 10u
Vmid vmid 0 {vdd/2}
Vhold hold 0 0

* run ref at 125 MHz, rising at 1 ns + k x 8 ns
Vref refin 0 pulse({vdd} 0 1n 50p 50p 3.95n 8n)

* let fb lag ref by 0, 0, 20p, -20p, 100p, -100p and 0 in cycles 0 to 6
Vfb fbin 0 pwl(
+ 0 {vdd}
+ {1n} {vdd} {1n+50p} 0 {1n+4n} 0 {1n+4.05n} {vdd}
+ {9n} {vdd} {9n+50p} 0 {9n+4n} 0 {9n+4.05n} {vdd}
+ {17n+20p} {vdd} {17n+20p+50p} 0 {17n+20p+4n} 0 {17n+20p+4.05n} {vdd}
+ {25n-20p} {vdd} {25n-20p+50p} 0 {25n-20p+4n} 0 {25n-20p+4.05n} {vdd}
+ {33n+100p} {vdd} {33n+100p+50p} 0 {33n+100p+4n} 0 {33n+100p+4.05n} {vdd}
+ {41n-100p} {vdd} {41n-100p+50p} 0 {41n-100p+4n} 0 {41n-100p+4.05n} {vdd}
+ {49n} {vdd} {49n+50p} 0 {49n+4n} 0 {49n+4.05n} {vdd})

* buffer the clocks in kit inverters on their own supply
Xiref ref refin vdrv vss sg13g2_inv_1
Xifb fb fbin vdrv vss sg13g2_inv_1

* drive the pump from the PFD, vctrl and the C1 node held at mid rail in place of the loop filter
Xpfd ref fb up upb dn dnb vdd vss pfd
Xpump up upb dn dnb hold ipump vctrl vzero vmid vdd vss cpump
Vctrl vctrl 0 {vdd/2}
Vzero vzero 0 {vdd/2}

.control
set failed = 0
tran 5p 57n 0 20p
let half = v(vdd)[0] / 2
set half = $&half

* check the run reached its end
let t_end = time[length(time) - 1]
if t_end < 56.9n
  echo "FAIL: transient stopped at $&t_end"
  set failed = 1
end

* measure overlap, pair skew and power at zero offset in cycle 1 (8 to 16 ns)
let up_width = 1e99
let dn_width = 1e99
meas tran up_width trig v(up) val=$half rise=1 td=8n targ v(up) val=$half fall=1 td=8n
meas tran dn_width trig v(dn) val=$half rise=1 td=8n targ v(dn) val=$half fall=1 td=8n
let t_up = 1e99
let t_upb = 1e99
let t_dn = 1e99
let t_dnb = 1e99
meas tran t_up when v(up)=$half rise=1 td=8n
meas tran t_upb when v(upb)=$half fall=1 td=8n
meas tran t_dn when v(dn)=$half rise=1 td=8n
meas tran t_dnb when v(dnb)=$half fall=1 td=8n
let i_vdd = 1e99
meas tran i_vdd avg i(Vdd) from=8n to=16n

* take the net charge into vctrl per cycle as the mean current times the period,
* because meas integ misreads this waveform by up to 0.35 fC
let q_0 = 1e99
let q_p20 = 1e99
let q_m20 = 1e99
let q_p100 = 1e99
let q_m100 = 1e99
let q_0b = 1e99
meas tran q_0 avg i(Vctrl) from=8n to=16n
meas tran q_p20 avg i(Vctrl) from=16n to=24n
meas tran q_m20 avg i(Vctrl) from=24n to=32n
meas tran q_p100 avg i(Vctrl) from=32n to=40n
meas tran q_m100 avg i(Vctrl) from=40n to=48n
meas tran q_0b avg i(Vctrl) from=48n to=56n
if up_width > 1e98 | dn_width > 1e98 | t_up > 1e98 | t_upb > 1e98 | t_dn > 1e98 | t_dnb > 1e98 | i_vdd > 1e98
  echo "FAIL: a zero-offset measure found no event"
  set failed = 1
end
if q_0 > 1e98 | q_p20 > 1e98 | q_m20 > 1e98 | q_p100 > 1e98 | q_m100 > 1e98 | q_0b > 1e98
  echo "FAIL: a charge measure found no window"
  set failed = 1
end
let q_0 = q_0 * 8n
let q_p20 = q_p20 * 8n
let q_m20 = q_m20 * 8n
let q_p100 = q_p100 * 8n
let q_m100 = q_m100 * 8n
let q_0b = q_0b * 8n
* take the offset at which the net charge is zero from the slope over +-20 ps
* Both clocks pass through matched inverters here, so this leaves out the feedback edge of the
* divider's flop, which the model bench's static offset includes.
let offset = q_0 * 40p / (q_m20 - q_p20)
let skew_up = t_up - t_upb
let skew_dn = t_dn - t_dnb
let power = -i_vdd * v(vdd)[0]

* check signs and the charge slope against Icp, so a swapped edge or a factor of 2 fails
let icp_slope = (q_m100 - q_p100) / 200p
if q_p100 >= 0 | q_p20 >= q_0 | q_m20 <= q_0 | q_m100 <= 0
  echo "FAIL: net charge does not follow the sign of the offset"
  set failed = 1
end
if icp_slope < 28u | icp_slope > 52u
  echo "FAIL: charge slope outside 0.7 to 1.3 of 40 uA"
  set failed = 1
end
if up_width < 0.1n | dn_width < 0.1n
  echo "FAIL: reset overlap below 0.1 ns"
  set failed = 1
end

echo "up_width = $&up_width"
echo "dn_width = $&dn_width"
echo "skew_up = $&skew_up"
echo "skew_dn = $&skew_dn"
echo "q_0 = $&q_0"
echo "q_0b = $&q_0b"
echo "q_p20 = $&q_p20"
echo "q_m20 = $&q_m20"
echo "q_p100 = $&q_p100"
echo "q_m100 = $&q_m100"
echo "icp_slope = $&icp_slope"
echo "offset = $&offset"
echo "power = $&power"
echo "failed = $failed"
.endc
.end
