compliance of 20 ma total sink current with the cathode at 0.8 v

.include fixture.inc
.include data_static.inc

* capc forced through 1 kohm in place of the power-control loop
.param data=1 tcstart=15 tcslope=0 force=1.0 cathode=1.4
.csparam corner_vdd={vdd} corner_vcore={vcore}
.csparam deck_data={data} deck_modset={modset} deck_tcstart={tcstart} deck_tcslope={tcslope}
.csparam deck_force={force} deck_cathode={cathode}
vforce capc_force 0 {force}
rforce capc_force capc 1k
vcathode outp 0 {cathode}
xdummy vlaser dummy_cathode vcsel_dummy
vmeas_n dummy_cathode outn 0
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames

* ceilset as the tester sets it, with capc at the top as an open photodiode leaves it
let force_deck = deck_force
let cathode_deck = deck_cathode
set trim_total = "-i(vcathode)"
alterparam force = 3.3
alterparam cathode = 1.0
.include ceilset_bracket.inc
alterparam force = $&force_deck
alterparam cathode = $&cathode_deck

* modset for 12 ma, read at outn with data low
alterparam data = -1
let target = 12m
let force = 0
.include modset_bracket.inc

* force for 20 ma into outp at 1.4 v, data high, swept down from the ceiling so that every branch starts on
alterparam data = 1
reset
option noopiter
save i(vcathode)
dc vforce 3.0 0.4 -0.04
rusage totiter
meas dc force_20ma when i(vcathode)=-20m cross=1
let const.force = force_20ma

* the same force, with the cathode from 1.4 v down to 0.8 v, and the stack's saturation margins
alter vforce dc = $&force
save i(vcathode) v(outp)
save @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vds] @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vdss]
save @n.xdut.xoutput.xmcasp.nsg13_hv_nmos[vds] @n.xdut.xoutput.xmcasp.nsg13_hv_nmos[vdss]
save @n.xdut.xoutput.xmbias.nsg13_lv_nmos[vds] @n.xdut.xoutput.xmbias.nsg13_lv_nmos[vdss]
save @n.xdut.xoutput.xmcasb.nsg13_hv_nmos[vds] @n.xdut.xoutput.xmcasb.nsg13_hv_nmos[vdss]
dc vcathode 1.4 0.8 -0.05
rusage totiter
let cathode = v(outp)
let sink = -i(vcathode)
let tail = @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xoutput.xmtail.nsg13_lv_nmos[vdss]
let cascode = @n.xdut.xoutput.xmcasp.nsg13_hv_nmos[vds] - @n.xdut.xoutput.xmcasp.nsg13_hv_nmos[vdss]
let bias_sink = @n.xdut.xoutput.xmbias.nsg13_lv_nmos[vds] - @n.xdut.xoutput.xmbias.nsg13_lv_nmos[vdss]
let bias_cascode = @n.xdut.xoutput.xmcasb.nsg13_hv_nmos[vds] - @n.xdut.xoutput.xmcasb.nsg13_hv_nmos[vdss]
wrdata compliance.txt cathode sink tail cascode bias_sink bias_cascode
.endc
.end
