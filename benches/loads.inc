* vcsel on outp and dummy load on outn, each with an ammeter at the pin

xlaser vlaser laser_cathode light vcsel
vmeas_p laser_cathode outp 0
xdummy vlaser dummy_cathode vcsel_dummy
vmeas_n dummy_cathode outn 0
