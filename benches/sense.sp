* cl_sa_or2_1 sense bench: bit-line differential at SAE in the third cycle

* Conditions, which the sense row sets
* vector 0: A = 0, B = 1, no leg on, Y = 0
* vector 1: A = 0, B = 0, the B_N leg on, Y = 1
* vector 2: A = 1, B = 0, both legs on, Y = 1
* fanout 8: eight cells share SAE, REF, CLK and the literal rails, fanout 1: one cell alone
* load: the wire on each literal and REF rail in fF, or 0 for 2 fF a cell
.param vdd=1.2
.param vector=1
.param fanout=8
.param load=0

* Clock and wire
* The reduced supply takes a period ten times longer. With eight cells on the extracted
* netlists SAE crosses 50 % 1.1 ns after CLK rises at slow_1p08V_125C and 10.5 ns after at
* slow_0p693V_m40C, which leaves 1.4 ns and 14 ns for the amplifier to resolve, and SAE falls
* back 7 ns after CLK falls. Loaded rails at slow_1p08V_125C put SAE 2.4 ns after CLK and REF's
* fall 2.1 ns after it, so they take 4 ns for each phase.
.param low={vdd > 1 ? (load > 0 ? 4n : 1.5n) : 15n}
.param high={vdd > 1 ? (load > 0 ? 4n : 2.5n) : 25n}
.param period={low+high}
.param edge={low/30}
.param wire=2f

* Supply and clock
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {low} {edge} {edge} {high-edge} {period})

* Literal drivers and the REF driver
vda da 0 {vector == 2 ? vdd : 0}
vdb db 0 {vector == 0 ? vdd : 0}
xdriver_a da clk a a_n vdd 0 cl_drv_1
xdriver_b db clk b b_n vdd 0 cl_drv_1
xdriver_ref vdd clk ref ref_n vdd 0 cl_drv_1

* With B low the B_N pins are tied to the REF rail, so the literal reaches 50 % exactly with
* REF at every corner and load, and the REF driver carries both rails. On a driver of its own
* B_N comes after REF with eight cells, whose REF rail carries half-width legs, and in
* schematic runs a lead of 5 ps cost a fifth of the one-leg differential.
.if (vector == 0)
vb_n b_n_pin b_n 0
.else
vb_n b_n_pin ref 0
.endif

* Timer
xtimer ref sae vdd 0 cl_satim_1

* Cells
xdut a b_n_pin clk ref sae y vdd 0 cl_sa_or2_1
cy y 0 2f
.if (fanout > 1)
xload1 a b_n_pin clk ref sae y1 vdd 0 cl_sa_or2_1
xload2 a b_n_pin clk ref sae y2 vdd 0 cl_sa_or2_1
xload3 a b_n_pin clk ref sae y3 vdd 0 cl_sa_or2_1
xload4 a b_n_pin clk ref sae y4 vdd 0 cl_sa_or2_1
xload5 a b_n_pin clk ref sae y5 vdd 0 cl_sa_or2_1
xload6 a b_n_pin clk ref sae y6 vdd 0 cl_sa_or2_1
xload7 a b_n_pin clk ref sae y7 vdd 0 cl_sa_or2_1
.endif

* Rail wires, 2 fF for each cell's width or the load. With B_N on the REF rail a load is
* REF's whole wire.
.param rail={load > 0 ? load*1e-15 : fanout*wire}
csae sae 0 {fanout*wire}
cref ref 0 {rail}
ca a 0 {rail}
cb_n b_n_pin 0 {load > 0 && vector > 0 ? 0 : rail}

.option method=gear
.tran {low/400} {3*period}

* Differential at SAE in the third cycle, positive for a right decision
.param orient={vector == 0 ? -1 : 1}
.meas tran t_ref when v(ref)={vdd/2} rise=3
.meas tran t_sae when v(sae)={vdd/2} rise=3
.meas tran bl find v(xdut.bl) when v(sae)={vdd/2} rise=3
.meas tran bl_n find v(xdut.bl_n) when v(sae)={vdd/2} rise=3
.meas tran sense_mv param='1000*orient*(bl_n-bl)'
.meas tran diff_mv param='1000*(bl_n-bl)'
.meas tran sae_ps param='1e12*(t_sae-t_ref)'

* Literal against REF, positive where the literal is later
.if (vector == 1)
.meas tran t_literal when v(b_n_pin)={vdd/2} rise=3
.meas tran skew_ps param='1e12*(t_literal-t_ref)'
.elseif (vector == 2)
.meas tran t_literal when v(a)={vdd/2} rise=3
.meas tran skew_ps param='1e12*(t_literal-t_ref)'
.endif

* Decisions at the end of the third evaluation, 0.5 where a node sits between 20 and 80 %
* Y holds from the cycles before, so the amplifier's outputs show this cycle's own decision.
.meas tran y_volts find v(y) at={3*period-edge}
.meas tran out1 find v(xdut.out1) at={3*period-edge}
.meas tran out2 find v(xdut.out2) at={3*period-edge}
.meas tran y_decision param='y_volts > 4*vdd/5 ? 1 : y_volts < vdd/5 ? 0 : 0.5'
.meas tran amplifier_decision param='out2 < vdd/5 && out1 > 4*vdd/5 ? 1 : out1 < vdd/5 && out2 > 4*vdd/5 ? 0 : 0.5'
.meas tran y_expected param='vector > 0 ? 1 : 0'
.meas tran decision_right param='y_decision == y_expected && amplifier_decision == y_expected ? 1 : 0'

.end
