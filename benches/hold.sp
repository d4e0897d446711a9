Hold level settling from either rail
.include sg13g2_stdcell.spice

* supply, enable and hold from kit buffers
Vdd vdd 0 {vdd}
xenbuf en vdd vdd 0 sg13g2_buf_1
xholdbuf hold vdd vdd 0 sg13g2_buf_1

* toggle up and dn at 125 MHz through kit inverters, as the PFD would during the search
Vupin upin 0 pulse(0 {vdd} 1n 50p 50p 1n 8n)
Vdnin dnin 0 pulse(0 {vdd} 5n 50p 50p 1n 8n)
xiup upb upin vdd 0 sg13g2_inv_1
xiupb up upb vdd 0 sg13g2_inv_1
xidn dnb dnin vdd 0 sg13g2_inv_1
xidnb dn dnb vdd 0 sg13g2_inv_1

* The line is held at the pair's trip level, which is an AC ground at loop frequencies.
Vlp lp 0 {0.49 * vdd}
Vln ln 0 {0.49 * vdd}

* start from vss: bias, pump, filter and varactor
xbiaslow en vbnlow ipumplow vmidlow vdd 0 bias
xpumplow up upb dn dnb hold ipumplow vctrllow vzerolow vmidlow vdd 0 cpump
xlpflow vctrllow vzerolow 0 lpf
xvarlow lp ln vctrllow 0 varactor

* start from vdd: the same blocks
xbiashigh en vbnhigh ipumphigh vmidhigh vdd 0 bias
xpumphigh up upb dn dnb hold ipumphigh vctrlhigh vzerohigh vmidhigh vdd 0 cpump
xlpfhigh vctrlhigh vzerohigh 0 lpf
xvarhigh lp ln vctrlhigh 0 varactor

* leakage in hold with up asserted: a third set with vctrl and the C1 node held at its own vmid
Vupon upon 0 {vdd}
xionb uponb upon vdd 0 sg13g2_inv_1
xion upon2 uponb vdd 0 sg13g2_inv_1
Vdnoff dnoff 0 0
xioffb dnoffb dnoff vdd 0 sg13g2_inv_1
xioff dnoff2 dnoffb vdd 0 sg13g2_inv_1
xbiasleak en vbnleak ipumpleak vmidleak vdd 0 bias
xpumpleak upon2 uponb dnoff2 dnoffb hold ipumpleak vctrlleak vzeroleak vmidleak vdd 0 cpump
Eleak leaksrc 0 vmidleak 0 1
Vleak leaksrc vctrlleak 0
Ezeroleak vzeroleak 0 vmidleak 0 1

.ic v(vctrllow)=0 v(vzerolow)=0 v(vctrlhigh)={vdd} v(vzerohigh)={vdd}

.control
let missing = -1e30

* run both starts side by side with hold high
tran 0.1n 2.5u 0 1n
let tstop = 2.5u
let tfinal = 2.3u

* take each final hold level over the last 0.2 us
let final_low = missing
let final_high = missing
let vmid_low = missing
let vmid_high = missing
let leak = missing
let half_low = missing
let half_high = missing
meas tran final_low avg v(vctrllow) from=2.3u to=2.5u
meas tran final_high avg v(vctrlhigh) from=2.3u to=2.5u
meas tran vmid_low avg v(vmidlow) from=2.3u to=2.5u
meas tran vmid_high avg v(vmidhigh) from=2.3u to=2.5u
meas tran leak avg i(Vleak) from=2.3u to=2.5u
meas tran half_low when v(vctrllow)=0.3 rise=1
meas tran half_high when v(vctrlhigh)=0.9 fall=1
foreach name final_low final_high vmid_low vmid_high leak half_low half_high
  let value = $name
  if value = missing
    echo error: measure $name found no event
    set failed
  end
end

* find the last sample more than 1 mV from the final level
let outside_low = abs(v(vctrllow) - final_low) gt 1m
let outside_high = abs(v(vctrlhigh) - final_high) gt 1m
let settle_low = vecmax(time * outside_low)
let settle_high = vecmax(time * outside_high)
if vecmax(outside_low) = 0 | vecmax(outside_high) = 0
  echo error: vctrl never left the 1 mV band, so the start was not applied
  set failed
end
if settle_low gt tfinal | settle_high gt tfinal
  echo error: vctrl did not stay within 1 mV of its final level before the averaging window
  set failed
end

* report settling, leakage and the hold level
let settle_low_us = settle_low * 1e6
let settle_high_us = settle_high * 1e6
let settle_us = settle_low_us
if settle_high_us gt settle_low_us
  let settle_us = settle_high_us
end
let hold_leak_ua = leak * 1e6
let error_low = final_low - v(vdd)[0] / 2
let error_high = final_high - v(vdd)[0] / 2
let hold_error_mv = error_low * 1e3
if abs(error_high) gt abs(error_low)
  let hold_error_mv = error_high * 1e3
end
let hold_gap_mv = (final_high - final_low) * 1e3
let vmid_error_mv = (vmid_low - v(vdd)[0] / 2) * 1e3
echo "settle_low_us = $&settle_low_us"
echo "settle_high_us = $&settle_high_us"
echo "settle_us = $&settle_us"
echo "hold_leak_ua = $&hold_leak_ua"
echo "hold_error_mv = $&hold_error_mv"
echo "hold_gap_mv = $&hold_gap_mv"
echo "vmid_error_mv = $&vmid_error_mv"

if $?failed
  echo hold bench: FAIL
  quit 1
end
echo hold bench: pass
quit 0
.endc
.end
