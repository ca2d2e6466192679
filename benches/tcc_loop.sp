temperature-compensation loop gain, broken at the amplifier output

.include loop_fixture.inc
.include loads.inc
.include data_static.inc

* data low, capc forced, the loop probe in the macro driven with 1 v of ac
.param data=-1 tcslope=15 modset=40
vforce capc_force 0 1.2
rforce capc_force capc 1k
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let code = 0
let second = 10
let index = 0

* the second start code follows the deck's temperature, taken from its .temp card, because an operating point
* only to read it would cost a point from zero
if $?temp eq 0
  echo "tcc_loop: the deck sets no temperature"
  quit 1
end
if $temp gt 80
  let second = 15
end

* start codes 0 and 10 at 60 c, 0 and 15 at 105 c, then test tap a
while index lt 3
  let const.code = index * second
  alterparam tcstart = $&code
  if index eq 2
    alterparam tcstart = 0
    alterparam select = 3
  end
  reset
  option noopiter
  save v(xdut.xmodulation.tcc_amp) v(xdut.xmodulation.tcc_drive)
  alter @v.xdut.xmodulation.vtcc_probe[acmag] = 1
  ac dec 20 10 1g
  rusage totiter
  let gain = -v(xdut.xmodulation.tcc_amp) / v(xdut.xmodulation.tcc_drive)
  let re = real(gain)
  let im = imag(gain)
  if index eq 2
    wrdata tcc_tapa.txt re im
  else
    wrdata tcc_{$&code}.txt re im
  end
  let const.index = index + 1
end
.endc
.end
