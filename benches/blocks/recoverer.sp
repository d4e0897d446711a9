recoverer and clock buffer over tap amplitude, line level and frequency
.include corner.spice
.include recoverer.spice
.include clkbuf.spice
.options method=trap

* bias from the vbn diode of the bias block, 25 uA a tail unit at every corner
.param ibn=25u
vsup sup 0 {vdd}

* one tap path
* The line is about 44 ohm, so each input is driven through 40 ohm.
* The spine carries 150 fF plus 4 fF for the clock input of the first divide-by-2.
.subckt tap params: amp=0.6 vcm=0.6 freq=4e9 offset=0
vrec vrec 0 {vdd}
vbuf vbuf 0 {vdd}

* Give every tap its own bias diode, so that tail kickback on vbn does not couple the taps.
vbias biassup 0 {vdd}
ibias biassup vbn {ibn}
xbias vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
vsp sp 0 dc {vcm} ac 1 sin({vcm} {amp/2} {freq})
vsn sn 0 dc {vcm} ac 1 180 sin({vcm} {-amp/2} {freq})
voffset spo sp {offset}
rp spo inp 40
rn sn inn 40
xrec inp inn vbn clk vrec 0 recoverer
xbuf clk spine vbuf vbuf 0 clkbuf
cspine spine 0 150f
cdiv spine 0 4f
.ends

* weakest and strongest taps, differential peak, at three line levels
xweak tap params: amp=0.6
xstrong tap params: amp=1.3
xweaklow tap params: amp=0.6 vcm=0.55
xstronglow tap params: amp=1.3 vcm=0.55
xweakhigh tap params: amp=0.6 vcm=0.65
xstronghigh tap params: amp=1.3 vcm=0.65

* weak tap with 5 mV of input offset, and at the ends of the tuning range
* The recoverer's input capacitors block a DC offset on the line, so this tap is expected to match the weak tap.
xweakoffset tap params: amp=0.6 offset=5m
xweakslow tap params: amp=0.6 freq=3.8e9
xweakfast tap params: amp=0.6 freq=4.2e9

.control
set failed = 0

* input conductance and capacitance at the crossing bias point
ac lin 1 4e9 4e9
let yinp = (v(xweak.sp)-v(xweak.inp))/40/v(xweak.inp)
let yinn = (v(xweak.sn)-v(xweak.inn))/40/v(xweak.inn)
let gin_inp = real(yinp)
let gin_inn = real(yinn)
let cin_inp = imag(yinp)/(2*pi*4e9)
let cin_inn = imag(yinn)/(2*pi*4e9)
print gin_inp gin_inn cin_inp cin_inn

* transient, 100 steps a cycle
* The sources start at full amplitude at t=0, so edges after 3 ns also show that the coupling nodes have settled.
tran 2.5p 4n 0 2.5p
let half = mean(v(sup))/2
let low = 0.2*mean(v(sup))
let high = 0.8*mean(v(sup))

foreach tap weak strong weaklow stronglow weakhigh stronghigh weakoffset weakslow weakfast
  let diff = v(x{$tap}.sp)-v(x{$tap}.sn)
  let spine = v(x{$tap}.spine)

  * mark every measure as missing
  let zero = -1
  let again = -1
  let up = -1
  let down = -1
  let next = -1
  let up20 = -1
  let up80 = -1
  let down80 = -1
  let down20 = -1
  let irec = 1
  let ibuf = 1

  * find the edges after 3 ns
  meas tran zero when diff=0 rise=1 from=3n
  meas tran again when diff=0 rise=1 from=$&zero+1p
  let period = again-zero
  meas tran up when spine=$&half rise=1 from=$&zero
  meas tran down when spine=$&half fall=1 from=$&up
  meas tran next when spine=$&half rise=1 from=$&down
  let before = up-period/2
  meas tran up20 when spine=$&low rise=1 from=$&before
  meas tran up80 when spine=$&high rise=1 from=$&up20
  meas tran down80 when spine=$&high fall=1 from=$&up
  meas tran down20 when spine=$&low fall=1 from=$&down80
  meas tran irec avg v.x{$tap}.vrec#branch from=2n to=4n
  meas tran ibuf avg v.x{$tap}.vbuf#branch from=2n to=4n

  * check every measure found its event
  let missing = (zero lt 0) + (again lt 0) + (up lt 0) + (down lt 0) + (next lt 0) + (up20 lt 0) + (up80 lt 0)
  let missing = missing + (down80 lt 0) + (down20 lt 0) + (irec gt 0) + (ibuf gt 0)
  if missing gt 0
    echo "error: $&missing measures found no event on the $tap tap"
    set failed = 1
  end

  * Report the delay modulo one period, because the chain's latency can pass a period at ss_hot.
  let delay_{$tap} = up-zero
  if delay_{$tap} gt period
    let delay_{$tap} = delay_{$tap}-period
  end
  let duty_{$tap} = (down-up)/(next-up)*100
  let rise_{$tap} = up80-up20
  let fall_{$tap} = down20-down80
  let prec_{$tap} = -irec*mean(v(sup))
  let pbuf_{$tap} = -ibuf*mean(v(sup))
end

* skew between tap amplitudes and offset shift, wrapped into half a period
let period = 1/4e9
let skew = delay_weak-delay_strong
let skew_low = delay_weaklow-delay_stronglow
let skew_high = delay_weakhigh-delay_stronghigh
let offset_shift = delay_weakoffset-delay_weak
foreach name skew skew_low skew_high offset_shift
  if {$name} gt period/2
    let {$name} = {$name}-period
  end
  if {$name} lt -period/2
    let {$name} = {$name}+period
  end
end

print duty_weak duty_strong delay_weak delay_strong skew
print duty_weaklow duty_stronglow duty_weakhigh duty_stronghigh skew_low skew_high
print duty_weakslow duty_weakfast duty_weakoffset offset_shift
print rise_weak fall_weak rise_strong fall_strong
print prec_weak pbuf_weak prec_strong pbuf_strong
if $failed = 1
  quit 1
end
quit 0
.endc
.end
