* vcsel, dummy load and monitor photodiode for the driver's testbenches

* the junction is 1.5 v at 10 ma and steep, 5 mv a decade at 27 c, so the 35 ohm series resistor sets the slope
* and 20 ma puts the cathode at 0.8 v on 3.0 v. it follows a diode of is 1e-22 and n 0.084 with eg and xti at
* zero, so that only the thermal voltage moves it with temperature
*
* it is a behavioural current, not a diode. ngspice limits a diode's first newton step at the second point of a
* dc sweep against a stored junction voltage of zero, and a diode steep enough for the 35 ohm slope is limited
* above 1.5 ma, so both junctions started those points off and the point was found from zero. the exponential
* goes on as a straight line above 40 ma, which bounds its slope for newton's iterates. it carries no gmin, so
* it draws no reverse current while the anode is below its 1.4 v offset
.param junction_saturation=1e-22 junction_ideality=0.084 junction_line_current=40m
.func junction_vt(celsius) {junction_ideality*8.617333262e-5*(celsius + 273.15)}
.func junction_current(voltage, celsius) {junction_saturation*exp(min(voltage/junction_vt(celsius), ln(junction_line_current/junction_saturation)))*(1 + max(voltage/junction_vt(celsius) - ln(junction_line_current/junction_saturation), 0))}

.func x_knee(current, celsius) {(current - 0.8m - 1e-7*(celsius - 20)*(celsius - 20))/0.2m}

.subckt vcsel anode cathode light
rs anode junction 35
cj junction cathode 0.4p
ck cathode 0 0.15p
vsense junction knee 0
vknee knee diode 1.4
bj diode cathode i=junction_current(v(diode, cathode), temper)

* light in watts, p = se(t) (ij - ith(t)), with a 0.2 ma soft knee at threshold. the soft knee is written as
* max(x, 0) + ln(1 + exp(-|x|)), because exp(x) overflows once a newton iterate passes about 142 ma
bp light 0 v = 0.30*(1-(temper-25)/250)*0.2m*(max(x_knee(i(vsense), temper), 0) + ln(1+exp(-abs(x_knee(i(vsense), temper)))))
.ends vcsel

.subckt vcsel_dummy anode cathode
rs anode junction 35
cj junction cathode 0.4p
ck cathode 0 0.15p
vknee junction diode 1.4
bj diode cathode i=junction_current(v(diode, cathode), temper)
.ends vcsel_dummy

.subckt photodiode cathode anode light resp=0.15
bpd cathode anode i = resp*v(light)
cpd cathode anode 2p
.ends photodiode
