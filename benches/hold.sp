Hold level settling from either rail
.include sg13g2_stdcell.spice

* supply, enable and hold from kit buffers
Vdd vdd 0 {vdd}
xenbuf en vdd vdd 0 sg13g2_buf_1
xholdbuf hold vdd vdd 0 sg13g2_buf_1

* toggle up and dn at 125 MHz through kit inverters, as the PFD would during the search
* The 1 ns pulses come from smooth sources rather than pulse sources, because each corner of a pulse
* source is a breakpoint that restarts the time step. The run took 1.7 times as long with pulse sources.
Bupin upin 0 v = {vdd} * 0.5 * (tanh((time - 8n * floor(time / 8n) - 1.025n) / 15p) - tanh((time - 8n * floor(time / 8n) - 2.025n) / 15p))
Bdnin dnin 0 v = {vdd} * 0.5 * (tanh((time - 8n * floor(time / 8n) - 5.025n) / 15p) - tanh((time - 8n * floor(time / 8n) - 6.025n) / 15p))
xiup upb upin vdd 0 sg13g2_inv_1
xiupb up upb vdd 0 sg13g2_inv_1
xidn dnb dnin vdd 0 sg13g2_inv_1
xidnb dn dnb vdd 0 sg13g2_inv_1

* The line is held at the pair's trip level, which is an AC ground at loop frequencies.
Vlp lp 0 {0.49 * vdd}
Vln ln 0 {0.49 * vdd}

* start from vss: bias, pump, filter and varactor
xbiaslow en hold vbnlow ipumplow vmidlow vdd 0 bias
xpumplow up upb dn dnb hold ipumplow vctrllow vzerolow vmidlow vdd 0 cpump
xlpflow vctrllow vzerolow 0 lpf
xvarlow lp ln vctrllow 0 varactor

* start from vdd: the same blocks
xbiashigh en hold vbnhigh ipumphigh vmidhigh vdd 0 bias
xpumphigh up upb dn dnb hold ipumphigh vctrlhigh vzerohigh vmidhigh vdd 0 cpump
xlpfhigh vctrlhigh vzerohigh 0 lpf
xvarhigh lp ln vctrlhigh 0 varactor

* leakage in hold with up asserted: a third set with vctrl and the C1 node held at its own vmid
* The set is static, so its leak is taken at the operating point, and the transient runs without it.
.param leak_set=1
.if (leak_set == 1)
Vupon upon 0 {vdd}
xionb uponb upon vdd 0 sg13g2_inv_1
xion upon2 uponb vdd 0 sg13g2_inv_1
Vdnoff dnoff 0 0
xioffb dnoffb dnoff vdd 0 sg13g2_inv_1
xioff dnoff2 dnoffb vdd 0 sg13g2_inv_1
xbiasleak en hold vbnleak ipumpleak vmidleak vdd 0 bias
xpumpleak upon2 uponb dnoff2 dnoffb hold ipumpleak vctrlleak vzeroleak vmidleak vdd 0 cpump
Eleak leaksrc 0 vmidleak 0 1
Vleak leaksrc vctrlleak 0
Ezeroleak vzeroleak 0 vmidleak 0 1
.endif

.ic v(vctrllow)=0 v(vzerolow)=0 v(vctrlhigh)={vdd} v(vzerohigh)={vdd}

.control
let missing = -1e30

* take the leak at the operating point, then drop the leak set
op
let hold_leak_ua = i(Vleak) * 1e6
echo "hold_leak_ua = $&hold_leak_ua"
alterparam leak_set=0
reset

* run both starts side by side with hold high, to 12 toggle cycles past 1.0 us
* The level must have settled by 1.0 us, the specification's bound, so the run ends once the final
* level has been averaged over whole toggle cycles after it.
* Keep the maximum step at 0.25 ns. With steps of 0.4 to 0.6 ns the varactor's NQS nodes can leave
* their solution in one step and stop the run with a time step too small, at any corner.
tran 0.1n 1.096u 0 0.25n
let tfinal = 1.0u

* fail a run that stopped early, whose measures would read its last sample
if time[length(time) - 1] lt 1.0959u
  echo error: the transient stopped before 1.096 us
  echo hold bench: FAIL
  quit 1
end

* take each final hold level over the 12 cycles after tfinal, and its two halves
let final_low = missing
let final_high = missing
let early_low = missing
let early_high = missing
let late_low = missing
let late_high = missing
let top_low = missing
let top_high = missing
let bottom_low = missing
let bottom_high = missing
let vmid_low = missing
let vmid_high = missing
let half_low = missing
let half_high = missing
meas tran final_low avg v(vctrllow) from=1.0u to=1.096u
meas tran final_high avg v(vctrlhigh) from=1.0u to=1.096u
meas tran early_low avg v(vctrllow) from=1.0u to=1.048u
meas tran early_high avg v(vctrlhigh) from=1.0u to=1.048u
meas tran late_low avg v(vctrllow) from=1.048u to=1.096u
meas tran late_high avg v(vctrlhigh) from=1.048u to=1.096u
meas tran top_low max v(vctrllow) from=1.0u to=1.096u
meas tran top_high max v(vctrlhigh) from=1.0u to=1.096u
meas tran bottom_low min v(vctrllow) from=1.0u to=1.096u
meas tran bottom_high min v(vctrlhigh) from=1.0u to=1.096u
meas tran vmid_low avg v(vmidlow) from=1.0u to=1.096u
meas tran vmid_high avg v(vmidhigh) from=1.0u to=1.096u
meas tran half_low when v(vctrllow)=0.3 rise=1
meas tran half_high when v(vctrlhigh)=0.9 fall=1
foreach name final_low final_high early_low early_high late_low late_high top_low top_high bottom_low bottom_high vmid_low vmid_high half_low half_high
  let value = $name
  if value = missing
    echo error: measure $name found no event
    set failed
  end
end
if $?failed
  echo hold bench: FAIL
  quit 1
end

* find the last sample more than 1 mV from the final level
let outside_low = abs(v(vctrllow) - final_low) gt 1m
let outside_high = abs(v(vctrlhigh) - final_high) gt 1m
let settle_low = vecmax(time * outside_low)
let settle_high = vecmax(time * outside_high)
if vecmax(outside_low) = 0 | vecmax(outside_high) = 0
  echo error: vctrl never left the 1 mV band, so the start was not applied
  echo hold bench: FAIL
  quit 1
end

* A swing of more than 2 mV after tfinal keeps vctrl out of every 1 mV band about one level, so the
* level has not settled by tfinal. The bench then prints no settling time, and the row fails.
let spread_low_mv = (top_low - bottom_low) * 1e3
let spread_high_mv = (top_high - bottom_high) * 1e3
if spread_low_mv gt 2 | spread_high_mv gt 2
  echo "spread_low_mv = $&spread_low_mv"
  echo "spread_high_mv = $&spread_high_mv"
  echo hold bench: vctrl still moves by more than 2 mV after 1.0 us and has not settled, so no settling time is given
  quit 0
end
if settle_low gt tfinal | settle_high gt tfinal
  echo error: vctrl leaves the 1 mV band after 1.0 us by less than 2 mV, so its settling is undecided
  echo hold bench: FAIL
  quit 1
end

* A level that still drifts between the window's halves is not final.
let drift_mv = abs(late_low - early_low) * 1e3
if abs(late_high - early_high) * 1e3 gt drift_mv
  let drift_mv = abs(late_high - early_high) * 1e3
end
echo "hold_drift_mv = $&drift_mv"
if drift_mv gt 0.1
  echo error: the hold level drifts by more than 0.1 mV between the window's halves
  echo hold bench: FAIL
  quit 1
end

* report settling and the hold level
let settle_low_us = settle_low * 1e6
let settle_high_us = settle_high * 1e6
let settle_us = settle_low_us
if settle_high_us gt settle_low_us
  let settle_us = settle_high_us
end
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
echo "hold_error_mv = $&hold_error_mv"
echo "hold_gap_mv = $&hold_gap_mv"
echo "vmid_error_mv = $&vmid_error_mv"
echo hold bench: pass
quit 0
.endc
.end
