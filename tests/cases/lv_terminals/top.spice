* two shifters in a block, the second one's supply from a node of the block

.subckt block VDDA VDDC GND A Y
x1 VDDC GND A b VDDA shifter
x2 inner GND b
+ Y VDDA shifter
r1 VDDC inner 1k
.ends block
