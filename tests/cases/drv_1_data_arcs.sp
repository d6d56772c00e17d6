* cl_drv_1, D to X and X_N at the typical corner, timed by ngspice's own measure
.lib {models} mos_tt
.temp 25
.include "{netlist}"
xdriver d clk x x_n vdd vss cl_drv_1
vvdd vdd 0 1.2
vvss vss 0 0
vclk clk 0 1.2

* 161 ps from rail to rail, so 96.6 ps from 20 to 80 %
vd d 0 pwl(0 0 1n 0 1.161n 1.2 8n 1.2 8.161n 0)
cx x 0 64.8f
cxn x_n 0 64.8f

.tran 1p 15n
.meas tran x_n_fall trig v(d) val=0.6 rise=1 targ v(x_n) val=0.6 fall=1
.meas tran x_n_rise trig v(d) val=0.6 fall=1 targ v(x_n) val=0.6 rise=1
.meas tran x_n_fall_slew trig v(x_n) val=0.96 fall=1 targ v(x_n) val=0.24 fall=1
.meas tran x_n_rise_slew trig v(x_n) val=0.24 rise=1 targ v(x_n) val=0.96 rise=1

* charge from VDD over the rising edge of D, which raises X and lowers X_N
.meas tran d_rise_charge integ i(vvdd) from=0.9n to=7.9n
.end
