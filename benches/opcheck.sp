whole driver's operating point from zero over temperature, core supply and codes

.include fixture.inc
.include loads.inc
.include data_static.inc

xpd vlaser mpd light photodiode resp=0.15
ccapc capc 0 10n
vatest atest 0 1.0
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.options method=gear reltol=1e-4 rshunt=1e12
.control
.include ../build/lv_nodes.inc
save v(temperature)
set wr_vecnames
set wr_singlescale
let index = 0
foreach celsius -40 27 105
  foreach core 1.08 1.32
    foreach start 0 7 15
      foreach code 0 8 40 127
        alterparam vcore = $core
        alterparam tcstart = $start
        alterparam modset = $code
        reset
        * a failed point must not print the last point's vectors
        destroy all
        echo "opcheck_point $&index temp $celsius vcore $core tcstart $start modset $code"
        * the temperature is set by a one-point dc sweep, which starts from zero as op does. reset undoes
        * option temp, and signoff takes an op at another temperature for a deck that overrides its corner's
        dc temp $celsius $celsius 1
        print v(temperature)
        echo "lv_data lv_point_$&index point $&index"
        wrdata lv_point_$&index $lv_nodes
        rusage totiter time
        echo "opcheck_done $&index"
        let index = index + 1
      end
    end
  end
end
echo "opcheck_points = $&index"
.endc
.end
