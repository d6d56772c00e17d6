* cl_drv_1, small-signal capacitance of D across its swing at the typical corner
.lib {models} mos_tt
.temp 25
.include "{netlist}"
xdriver d clk x x_n vdd vss cl_drv_1
vvdd vdd 0 1.2
vvss vss 0 0
vclk clk 0 {clk}
vd d 0 dc 0 ac 1
cx x 0 1f
cxn x_n 0 1f

.control
foreach bias 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alter vd dc = $bias
  ac lin 1 1meg 1meg
  let farad = -imag(i(vd)) / (2 * pi * 1e6)
  echo "capacitance $bias $&farad"
  destroy all
end
quit
.endc
.end
