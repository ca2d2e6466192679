block under test

.include top.spice
vdd vddc 0 1.2
xdut vdda vddc 0 a y block params: scale=1
.end
