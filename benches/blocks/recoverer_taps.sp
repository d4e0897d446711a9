recoverer and clock buffer on the ring's tap waveforms
.include corner.spice
.include recoverer.spice
.include clkbuf.spice
.options method=trap

* Each tail unit carries 25 uA at every corner, as the bias block's V/R reference sets it.
.param ibn=25u
vsup sup 0 {vdd}

* one tap path on a fundamental plus third harmonic
* a1 is the differential fundamental in V peak, r3 the third harmonic as a share of it,
* ph the third harmonic's phase against three times the fundamental's, in degrees.
* vref carries the fundamental alone, so its rising zero crossing is the reference.
.subckt tap params: a1=1 r3=0 ph=0 freq=4e9 vcm=0.6 rin_l=8u cin_w=5u
vrec vrec 0 {vdd}
vbuf vbuf 0 {vdd}

* The bias diode stands for the shared bias block, so it carries no mismatch.
vbias biassup 0 {vdd}
ibias biassup vbn {ibn}
xbias vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1 mm_ok=0

vsp1 sp1 0 dc {vcm} ac 0.5 sin({vcm} {a1/2} {freq} 0 0 90)
vsp3 spx sp1 dc 0 sin(0 {a1*r3/2} {3*freq} 0 0 {ph+90})
vsn1 sn1 0 dc {vcm} ac 0.5 180 sin({vcm} {-a1/2} {freq} 0 0 90)
vsn3 sn2 sn1 dc 0 sin(0 {-a1*r3/2} {3*freq} 0 0 {ph+90})

* Cancel the sources' value at t=0, so the operating point charges the coupling capacitors to the line level.
vsp0 sp spx dc 0 pwl(0 {-(a1+a1*r3*cos(ph*3.14159265/180))/2} 2p 0)
vsn0 sn sn2 dc 0 pwl(0 {(a1+a1*r3*cos(ph*3.14159265/180))/2} 2p 0)
vref ref 0 dc 0 sin(0 1 {freq} 0 0 90)

* The line is about 44 ohm, so each input is driven through 40 ohm.
rp sp inp 40
rn sn inn 40
xrec inp inn vbn clk vrec 0 recoverer rin_l={rin_l} cin_w={cin_w}
xbuf clk spine vbuf vbuf 0 clkbuf
cspine spine 0 150f
cdiv spine 0 4f
.ends

* tap nodes 1 to 4 at tt, at 4.0, 3.9 and 4.1 GHz, each with its position's input network
.param rin1=7u cin1=5u rin2=6u cin2=5.5u rin3=5u cin3=6.5u rin4=4u cin4=7u
xm1 tap params: a1=1.120 r3=0.030 ph=-272 rin_l={rin1} cin_w={cin1}
xm2 tap params: a1=1.008 r3=0.144 ph=-290 rin_l={rin2} cin_w={cin2}
xm3 tap params: a1=0.874 r3=0.265 ph=-292 rin_l={rin3} cin_w={cin3}
xm4 tap params: a1=0.722 r3=0.378 ph=-292 rin_l={rin4} cin_w={cin4}
xl1 tap params: a1=1.120 r3=0.030 ph=-272 freq=3.9e9 rin_l={rin1} cin_w={cin1}
xl2 tap params: a1=1.008 r3=0.144 ph=-290 freq=3.9e9 rin_l={rin2} cin_w={cin2}
xl3 tap params: a1=0.874 r3=0.265 ph=-292 freq=3.9e9 rin_l={rin3} cin_w={cin3}
xl4 tap params: a1=0.722 r3=0.378 ph=-292 freq=3.9e9 rin_l={rin4} cin_w={cin4}
xh1 tap params: a1=1.120 r3=0.030 ph=-272 freq=4.1e9 rin_l={rin1} cin_w={cin1}
xh2 tap params: a1=1.008 r3=0.144 ph=-290 freq=4.1e9 rin_l={rin2} cin_w={cin2}
xh3 tap params: a1=0.874 r3=0.265 ph=-292 freq=4.1e9 rin_l={rin3} cin_w={cin3}
xh4 tap params: a1=0.722 r3=0.378 ph=-292 freq=4.1e9 rin_l={rin4} cin_w={cin4}

.control
set failed = 0

* input capacitance at 4 GHz
ac lin 1 4e9 4e9
let yinp = (v(xm4.sp)-v(xm4.inp))/40/v(xm4.inp)
let yinn = (v(xm4.sn)-v(xm4.inn))/40/v(xm4.inn)
let cin_inp = imag(yinp)/(2*pi*4e9)
let cin_inn = imag(yinn)/(2*pi*4e9)
print cin_inp cin_inn

* transient, edges taken after 3 ns
tran 2.5p 5n 0 2.5p
let half = mean(v(sup))/2

* first-order shift of the line crossing by the third harmonic, per period, taps 1 to 4
compose shift_per_period values 0.004772 0.02154 0.03911 0.05578

foreach band m l h
  let first = 0
  let largest = 0
  let lowest = 0
  let highest = 0
  foreach node 1 2 3 4
    let spine = v(x{$band}{$node}.spine)
    let line = v(x{$band}{$node}.sp)-v(x{$band}{$node}.sn)
    let fundamental = v(x{$band}{$node}.ref)

    * mark every measure as missing
    let zero = -1
    let again = -1
    let cross = -1
    let up = -1
    let down = -1
    let next = -1
    let irec = 1
    let ibuf = 1

    * find the edges
    meas tran zero when fundamental=0 rise=1 from=3n
    meas tran again when fundamental=0 rise=1 from=$&zero+1p
    let early = zero-50p
    meas tran cross when line=0 rise=1 from=$&early
    meas tran up when spine=$&half rise=1 from=$&zero
    meas tran down when spine=$&half fall=1 from=$&up
    meas tran next when spine=$&half rise=1 from=$&down
    meas tran irec avg v.x{$band}{$node}.vrec#branch from=2n to=5n
    meas tran ibuf avg v.x{$band}{$node}.vbuf#branch from=2n to=5n

    * check every measure found its event
    let missing = (zero lt 0) + (again lt 0) + (cross lt 0) + (up lt 0) + (down lt 0) + (next lt 0)
    let missing = missing + (irec gt 0) + (ibuf gt 0)
    if missing gt 0
      echo "error: $&missing measures found no event on tap $band$node"
      set failed = 1
    end

    * Keep the delay within one period, because the chain's latency can pass a period at ss_hot.
    let period = again-zero
    let delay = up-zero
    if delay gt period
      let delay = delay-period
    end
    if first = 0
      let first = delay
    end

    * Refer each tap to tap 1 and wrap into half a period.
    let offset = delay-first
    if offset gt period/2
      let offset = offset-period
    end
    if offset lt -period/2
      let offset = offset+period
    end
    if abs(offset) gt largest
      let largest = abs(offset)
    end
    if offset lt lowest
      let lowest = offset
    end
    if offset gt highest
      let highest = offset
    end
    * check the tap waveform against the first-order shift, within 15 percent
    let line_shift = cross-zero
    let index = $node - 1
    let expected = 0
    let expected = shift_per_period[index]*period
    let ratio = 0
    if expected gt 0
      let ratio = line_shift/expected
    end
    if abs(ratio-1) gt 0.15
      echo "error: line crossing of tap $band$node moved by $&line_shift, expected $&expected"
      set failed = 1
    end
    let duty = (down-up)/(next-up)*100
    let power = -(irec+ibuf)*mean(v(sup))
    echo "delay_{$band}{$node} = $&delay"
    echo "skew_{$band}{$node} = $&offset"
    echo "line_shift_{$band}{$node} = $&line_shift"
    echo "duty_{$band}{$node} = $&duty"
    echo "power_{$band}{$node} = $&power"
  end
  let spread = highest-lowest
  echo "largest_skew_{$band} = $&largest"
  echo "spread_{$band} = $&spread"
end

if $failed = 1
  quit 1
end
quit 0
.endc
.end
