* vcsel, dummy load and monitor photodiode for the driver's testbenches

.subckt vcsel anode cathode light
rs anode junction 35
cj junction cathode 0.4p
ck cathode 0 0.15p
vsense junction diode 0
bj diode cathode i = 0.02/35*ln(1+exp((v(diode,cathode)-1.5)/0.02))

* light in watts, p = se(t) (ij - ith(t)), with a 0.2 ma soft knee at threshold
bp light 0 v = 0.30*(1-(temper-25)/250)*0.2m*ln(1+exp((i(vsense)-0.8m-1e-7*(temper-20)*(temper-20))/0.2m))
.ends vcsel

.subckt vcsel_dummy anode cathode
rs anode junction 35
cj junction cathode 0.4p
ck cathode 0 0.15p
bj junction cathode i = 0.02/35*ln(1+exp((v(junction,cathode)-1.5)/0.02))
.ends vcsel_dummy

.subckt photodiode cathode anode light resp=0.15
bpd cathode anode i = resp*v(light)
cpd cathode anode 2p
.ends photodiode
