* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cells.spice
.include top.spice
vdd vddc 0 1.2
xdut vdda vddc 0 a y block params: scale=1
.control
set lv_nodes = ( a vdda vddc xdut.b xdut.inner xdut.x1.mid xdut.x2.mid y )
save $lv_nodes
.endc
.end
