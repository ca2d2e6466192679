knee and tempco of the modulation current against its coded start temperature, on the drawn tcc_core

.include fixture.inc
.include loads.inc
.include data_static.inc
* every other leaf cell as its schematic, around the drawn core
.include ../build/xschem/fixture.spice

.include knee_sweeps.inc
.end
