Capbank capacitance with every bit on and every bit off
.param bit=1

* bits held through the logic's output resistance
Vdd vdd 0 {vdd}
Vbits vdd bits {vdd * (1 - bit)}
Rb3 bits b3 200
Rb2 bits b2 200
Rb1 bits b1 200
Rb0 bits b0 200

* line pins held at vdd/2, differential test signal
* The admittance is read at the pins themselves, so they are driven with no source impedance.
Vlp lp 0 dc {vdd/2} ac 0.5
Vln ln 0 dc {vdd/2} ac 0.5 180

Xbank lp ln b3 b2 b1 b0 vdd 0 capbank

.control
* every bit on
ac lin 1 4e9 4e9
let c_on = imag(-i(vlp)) / (2 * pi * 4e9) * 1e15
echo "c_on_ff = $&c_on"

* every bit off
alterparam bit=0
reset
ac lin 1 4e9 4e9
let c_off = imag(-i(vlp)) / (2 * pi * 4e9) * 1e15
echo "c_off_ff = $&c_off"
.endc
.end
