power-control loop gain, broken in the optical path

.include fixture.inc
.include loads.inc
.include data_static.inc

* apcset for 2 mw of average light at the responsivity
.param data=0 resp=0.15 apcset={floor((resp*2m - 50u)/37.1u + 0.5)}
vinject light_pd light dc 0 ac 1
xpd vlaser mpd light_pd photodiode resp={resp}
ccapc capc 0 10n
vatest atest 0 1.0

.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(light) v(light_pd)
op
let light_mw = v(light) * 1000
echo "light_mw = $&light_mw"
ac dec 20 1 100meg
let gain = -v(light) / v(light_pd)
let re = real(gain)
let im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata apc_main.txt re im
.endc
.end
