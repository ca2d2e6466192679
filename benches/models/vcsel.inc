* vcsel, dummy load and monitor photodiode for the driver's testbenches

* the junction is 1.5 v at 10 ma and steep, 5 mv a decade at 27 c, so the 35 ohm series resistor sets the slope
* and 20 ma puts the cathode at 0.8 v on 3.0 v. a diode carries the steep part, because its junction limiting
* keeps newton steady where an exponential in a behavioural source made most operating points fall back to
* gmin stepping; eg and xti are zero so that only the thermal voltage moves it with temperature
.model vcsel_junction d is=1e-22 n=0.084 eg=0 xti=0

.func x_knee(current, celsius) {(current - 0.8m - 1e-7*(celsius - 20)*(celsius - 20))/0.2m}

.subckt vcsel anode cathode light
rs anode junction 35
cj junction cathode 0.4p
ck cathode 0 0.15p
vsense junction knee 0
vknee knee diode 1.4
dj diode cathode vcsel_junction

* light in watts, p = se(t) (ij - ith(t)), with a 0.2 ma soft knee at threshold. the soft knee is written as
* max(x, 0) + ln(1 + exp(-|x|)), because exp(x) overflows once a newton iterate passes about 142 ma
bp light 0 v = 0.30*(1-(temper-25)/250)*0.2m*(max(x_knee(i(vsense), temper), 0) + ln(1+exp(-abs(x_knee(i(vsense), temper)))))
.ends vcsel

.subckt vcsel_dummy anode cathode
rs anode junction 35
cj junction cathode 0.4p
ck cathode 0 0.15p
vknee junction diode 1.4
dj diode cathode vcsel_junction
.ends vcsel_dummy

.subckt photodiode cathode anode light resp=0.15
bpd cathode anode i = resp*v(light)
cpd cathode anode 2p
.ends photodiode
