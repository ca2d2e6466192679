knee and tempco of the modulation current against its coded start temperature

.include fixture.inc
.include loads.inc
.include data_static.inc

.include knee_sweeps.inc
.end
