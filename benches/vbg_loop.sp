vbg buffer loop gain, broken at the amplifier output

.include loop_fixture.inc
.include loads.inc
.include data_static.inc

.param data=-1
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
* current injection into the buffer's output device gate, open but for the second ac analysis
ivbg_probe 0 xdut.vbg_gate dc 0 ac 0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let nominal = 0
let ptat_share = 0
save v(xdut.vbg_gate) v(xdut.vbg_drive) v.xdut.vvbg_probe#branch v(temperature)

* the buffer's tail is a ptat copy, so the point is checked against 10 ua x t / 300 k
op
let kelvin = v(temperature) + 273.15
let const.nominal = 10u * kelvin / 300.15
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let iptat_ua = 1e6 * iptat
let const.ptat_share = iptat / nominal
echo "iptat_ua = $&iptat_ua"

* the pair's output is a high impedance into m30's gate and the ceiling and clamp mirrors, so a voltage ratio
* alone reads the loop wrong. middlebrook's double injection takes a voltage and a current ratio at the same
* break, and loop.py combines them
alter @v.xdut.vvbg_probe[acmag] = 1
ac dec 20 1 1g
let voltage_ratio = -v(xdut.vbg_drive) / v(xdut.vbg_gate)
let re = real(voltage_ratio)
let im = imag(voltage_ratio)
wrdata vbg_voltage.txt re im
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let share = iptat / nominal
if share lt ptat_share
  let const.ptat_share = share
end

alter @v.xdut.vvbg_probe[acmag] = 0
alter @ivbg_probe[acmag] = 1
ac dec 20 1 1g
let into_amplifier = v.xdut.vvbg_probe#branch
let current_ratio = into_amplifier / (1 - into_amplifier)
let re = real(current_ratio)
let im = imag(current_ratio)
wrdata vbg_current.txt re im
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let share = iptat / nominal
if share lt ptat_share
  let const.ptat_share = share
end
echo "ptat_share = $&ptat_share"
.endc
.end
