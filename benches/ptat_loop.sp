ptat generator loop gain, broken at the amplifier output

.include loop_fixture.inc
.include loads.inc
.include data_static.inc

.param data=-1
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
* current injection into the gate line, open but for the second ac analysis
iptat_probe 0 xdut.xmodulation.ptat_gate dc 0 ac 0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let nominal = 0
let ptat_share = 0
save v(xdut.xmodulation.ptat_gate) v(xdut.xmodulation.ptat_drive) v.xdut.xmodulation.vptat_probe#branch v(temperature)

* the loop also rests at zero current. each analysis finds its own point, so the ptat current is read after
* each one, against 10 ua x t / 300 k
op
let kelvin = v(temperature) + 273.15
let const.nominal = 10u * kelvin / 300.15
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let iptat_ua = 1e6 * iptat
let const.ptat_share = iptat / nominal
echo "iptat_ua = $&iptat_ua"

* mnd's drain is a high impedance into the gate line's 19 gates, so a voltage ratio alone reads the loop wrong.
* middlebrook's double injection takes a voltage and a current ratio at the same break, and loop.py combines them
alter @v.xdut.xmodulation.vptat_probe[acmag] = 1
ac dec 20 1 1g
let voltage_ratio = -v(xdut.xmodulation.ptat_drive) / v(xdut.xmodulation.ptat_gate)
let re = real(voltage_ratio)
let im = imag(voltage_ratio)
wrdata ptat_voltage.txt re im
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let share = iptat / nominal
if share lt ptat_share
  let const.ptat_share = share
end

alter @v.xdut.xmodulation.vptat_probe[acmag] = 0
alter @iptat_probe[acmag] = 1
ac dec 20 1 1g
let into_amplifier = v.xdut.xmodulation.vptat_probe#branch
let current_ratio = into_amplifier / (1 - into_amplifier)
let re = real(current_ratio)
let im = imag(current_ratio)
wrdata ptat_current.txt re im
let iptat = abs(@n.xdut.xmodulation.xptat.xmoc8.nsg13_hv_pmos[ids])
let share = iptat / nominal
if share lt ptat_share
  let const.ptat_share = share
end
echo "ptat_share = $&ptat_share"
.endc
.end
