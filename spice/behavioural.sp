* behavioural loop blocks

* oscillator and divide-by-32 as one phase integrator
* The phase node counts oscillator cycles, so the divided clock is a smooth square of
* phase/32 and needs no fine time step at the oscillator's own rate.
.subckt osc_div_b vctrl fb vdd vss f0=4e9 kvco=-500e6 v0=0.6 phase0=0 n=32 sharp=40
bfrequency frequency vss v = {f0} + {kvco}*(v(vctrl,vss)-{v0})
aphase frequency phase count
.model count int(gain=1 out_lower_limit=-1e12 out_upper_limit=1e12 out_ic={phase0})
bfb fb vss v = v(vdd,vss)*0.5*(1+tanh({sharp}*sin(6.283185307*v(phase,vss)/{n})))
.ends osc_div_b

* tristate PFD, flip-flops reset after an overlap delay
.subckt pfd_b ref fb up upb dn dnb vdd vss overlap=300p
aref [ref fb] [dref dfb] adc
aup dhi dref dlo dreset dup dupb ff
adn dhi dfb dlo dreset ddn ddnb ff
aand [dup ddn] dreset and1
aout [dup dupb ddn ddnb] [up upb dn dnb] dac
ahi dhi one
alo dlo zero
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
.model and1 d_and(rise_delay={overlap} fall_delay=1p)
.model one d_pullup(load=0)
.model zero d_pulldown(load=0)
.ends pfd_b

* pump: up sinks from vctrl, because the oscillator's gain is negative
.subckt cpump_b up upb dn dnb hold ipump vctrl vmid vdd vss icp=30u
bup vctrl vss i = {icp}*0.5*(1+tanh(20*(v(up,vss)-0.6)))*(v(hold,vss)<0.6)
bdn vss vctrl i = {icp}*0.5*(1+tanh(20*(v(dn,vss)-0.6)))*(v(hold,vss)<0.6)
.ends cpump_b

* loop filter, ideal elements
.subckt lpf_b vctrl vss r=20k c1=40p c2=1.2p
r1 vctrl mid {r}
c1 mid vss {c1}
c2 vctrl vss {c2}
.ends lpf_b
