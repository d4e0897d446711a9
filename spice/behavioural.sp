* behavioural oscillator and divider

* oscillator and divide-by-32 as one phase integrator, fitted to the oscillator bench
* The phase node counts oscillator cycles, so the divided clock is a smooth square of
* phase/32 and needs no fine time step at the oscillator's own rate.
.subckt osc_div_b vctrl fb vdd vss f0=4e9 kvco=-500e6 kslope=0 v0=0.6 phase0=0 n=32 sharp=40
bfrequency frequency vss v = {f0} + {kvco}*(v(vctrl,vss)-{v0}) + 0.5*{kslope}*(v(vctrl,vss)-{v0})**2
aphase frequency phase count
.model count int(gain=1 out_lower_limit=-1e12 out_upper_limit=1e12 out_ic={phase0})
bfb fb vss v = v(vdd,vss)*0.5*(1+tanh({sharp}*sin(6.283185307*v(phase,vss)/{n})))
.ends osc_div_b
