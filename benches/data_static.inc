* static data, -1 low, 0 balanced, 1 high, from 50 ohm per side

.param data=-1
vdata_cm data_cm 0 {vcore-0.2}
vdata_p data_p_src data_cm {0.1*data}
vdata_n data_n_src data_cm {-0.1*data}
rdata_p data_p_src dinp 50
rdata_n data_n_src dinn 50
