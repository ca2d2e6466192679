compliance of 20 ma total sink current with the cathode at 0.8 v

.include fixture.inc
.include data_static.inc

* capc forced through 1 kohm in place of the power-control loop
.param data=1 tcstart=15 tcslope=0 force=1.0 cathode=1.4
vforce capc_force 0 {force}
rforce capc_force capc 1k
vcathode outp 0 {cathode}
xdummy vlaser dummy_cathode vcsel_dummy
vmeas_n dummy_cathode outn 0
vatest atest 0 1.0

.options method=gear reltol=1e-4 rshunt=1e12
.control
* modset for 12 ma, read at outn with data low
let force = 0
let sink_1v4 = 0
alterparam data = -1
let target = 12m
.include modset_search.inc

* capc force for 20 ma into outp at 1.4 v, data high
alterparam data = 1
reset
dc vforce 0 3 0.05
meas dc force_20ma when i(vcathode)=-20m
let const.force = force_20ma
alterparam force = $&force
reset

* the same force, with the cathode from 1.4 v to 0.8 v, and the output stack's saturation margins at 0.8 v
save i(vcathode)
save @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vds] @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vdss]
save @n.xdut.xoutput.xmswp.nsg13_lv_nmos[vds] @n.xdut.xoutput.xmswp.nsg13_lv_nmos[vdss]
save @n.xdut.xoutput.xmcasp.nsg13_hv_nmos[vds] @n.xdut.xoutput.xmcasp.nsg13_hv_nmos[vdss]
save @n.xdut.xoutput.xmbias.nsg13_lv_nmos[vds] @n.xdut.xoutput.xmbias.nsg13_lv_nmos[vdss]
save @n.xdut.xoutput.xmcasb.nsg13_hv_nmos[vds] @n.xdut.xoutput.xmcasb.nsg13_hv_nmos[vdss]
dc vcathode 1.4 0.8 -0.6
let const.sink_1v4 = -i(vcathode)[0]
let sink_0v8 = -i(vcathode)[1]
let tail_vds = @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vds][1]
let tail_vdss = @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vdss][1]
let switch_vds = @n.xdut.xoutput.xmswp.nsg13_lv_nmos[vds][1]
let switch_vdss = @n.xdut.xoutput.xmswp.nsg13_lv_nmos[vdss][1]
let cascode_vds = @n.xdut.xoutput.xmcasp.nsg13_hv_nmos[vds][1]
let cascode_vdss = @n.xdut.xoutput.xmcasp.nsg13_hv_nmos[vdss][1]
let sink_vds = @n.xdut.xoutput.xmbias.nsg13_lv_nmos[vds][1]
let sink_vdss = @n.xdut.xoutput.xmbias.nsg13_lv_nmos[vdss][1]
let sink_cascode_vds = @n.xdut.xoutput.xmcasb.nsg13_hv_nmos[vds][1]
let sink_cascode_vdss = @n.xdut.xoutput.xmcasb.nsg13_hv_nmos[vdss][1]
echo "tail_vds = $&tail_vds"
echo "tail_vdss = $&tail_vdss"
echo "switch_vds = $&switch_vds"
echo "switch_vdss = $&switch_vdss"
echo "cascode_vds = $&cascode_vds"
echo "cascode_vdss = $&cascode_vdss"
echo "sink_vds = $&sink_vds"
echo "sink_vdss = $&sink_vdss"
echo "sink_cascode_vds = $&sink_cascode_vds"
echo "sink_cascode_vdss = $&sink_cascode_vdss"
echo "sink_1v4 = $&sink_1v4"
echo "sink_0v8 = $&sink_0v8"
let droop_pct = 100 * (sink_1v4 - sink_0v8) / sink_1v4
echo "droop_pct = $&droop_pct"
.endc
.end
