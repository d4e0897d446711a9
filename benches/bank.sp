Capbank quality with every bit on
* bits held on through the logic's output resistance
Vdd vdd 0 {vdd}
Rb3 vdd b3 200
Rb2 vdd b2 200
Rb1 vdd b1 200
Rb0 vdd b0 200

* line pins held at vdd/2, differential test signal
* The admittance is read at the pins themselves, so they are driven with no source impedance.
Vlp lp 0 dc {vdd/2} ac 0.5
Vln ln 0 dc {vdd/2} ac 0.5 180

Xbank lp ln b3 b2 b1 b0 vdd 0 capbank

.control
ac lin 1 4e9 4e9

* differential admittance: one volt across the pins
let ydiff = -i(vlp)
let q = imag(ydiff) / real(ydiff)
* a Q past 1e6 is the simulator's own leakage, not the bank's loss
if real(ydiff) le abs(imag(ydiff)) * 1e-6
  echo "bank: no loss conductance found"
  quit 1
end
echo "q_min = $&q"
.endc
.end
