total sink current with the largest codes and the photodiode open

.include fixture.inc
.include loads.inc
.include data_static.inc

.param data=1 tcstart=0 tcslope=15 modset=127
ccapc capc 0 10n
vatest atest 0 1.0

.options method=gear reltol=1e-4 rshunt=1e12
.control
let total = 0
op
let const.total = i(vmeas_p)
option temp=105
op
if i(vmeas_p) gt total
  let const.total = i(vmeas_p)
end
let total_ma = 1000 * total
echo "total_ma = $&total_ma"
.endc
.end
