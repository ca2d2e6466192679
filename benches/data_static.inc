* static data, -1 low, 0 balanced, 1 high, from 50 ohm per side

.param data=-1
* the common mode follows vddc, also when a dc analysis sweeps it
bdata_cm data_cm 0 v=max(v(vddc) - 0.2, 0)
vdata_p data_p_src data_cm {0.1*data}
vdata_n data_n_src data_cm {-0.1*data}
rdata_p data_p_src dinp 50
rdata_n data_n_src dinn 50
