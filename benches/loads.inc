* vcsel on outp and dummy load on outn, each through an ammeter

vmeas_p vlaser laser_anode 0
vmeas_n vlaser dummy_anode 0
xlaser laser_anode outp light vcsel
xdummy dummy_anode outn vcsel_dummy
