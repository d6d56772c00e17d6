Cell datasheet
==============

Every cell is 3.78 um high on the 0.48 um CoreSite of sg13g2_stdcell, with
Metal1 rails 0.44 um wide and its own substrate and well taps under the rails,
so a row of clsense and kit cells needs no tap cells. The areas below are those
of ``signoff run signoff/clsense.toml`` at commit a592acc, and the kit pair is
the nearest pair of kit gates. Timing, capacitance and energy are those of the
committed Liberty files.

Literal drivers
---------------

A driver makes the two rails of one input signal for a group of columns. Both
rails are low while CLK is low, and while CLK is high exactly one of them is
high (X when D is 1, X_N when D is 0). D must therefore change only while CLK is low, or after SAE plus
the hold time of the cells that the rails feed. The driver is a clock
inverter, a data inverter and two NOR gates (X = NOR(!D, !CLK) and
X_N = NOR(D, !CLK)). Both NOR gates switch on the falling clk_b with their data
input already settled, so neither rail glitches at the start of evaluation.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data, stable while CLK is high
   * - CLK
     - input
     - precharge while low, evaluate while high
   * - X
     - output
     - D & CLK
   * - X_N
     - output
     - !D & CLK
   * - VDD, VSS
     - supply
     - Metal1 rails

cl_drv_2 has twice the NOR devices of cl_drv_1 as two fingers each, and a
wider clock inverter. The mapper chooses it for rails with a large fanout, at
a threshold that the characterisation will set.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Transistors
     - Area (um2)
     - Kit pair
     - Pair area (um2)
     - Ratio
   * - cl_drv_1
     - 9
     - 12
     - 16.330
     - sg13g2_and2_1 + sg13g2_nor2b_1
     - 18.144
     - 0.900
   * - cl_drv_2
     - 12
     - 20
     - 21.773
     - sg13g2_and2_2 + sg13g2_nor2b_2
     - 23.587
     - 0.923

The table below gives the clock arcs at the typical corner (tt, 1.2 V, 25 C),
at an input slew of 96.6 ps and the second load of each cell's grid, which is
where the specify delays of the Verilog models are taken. The figures are those
of lib/clsense_typ_1p20V_25C.lib, written by ``make build`` and ``make lib``
and committed at 2b1907f. The kit pair's figures come from the kit's typical
Liberty at the same point, CLK to X through sg13g2_and2 (pin B) and CLK to X_N
through sg13g2_nor2b (pin B_N).

.. list-table::
   :header-rows: 1

   * - Figure
     - cl_drv_1
     - kit pair _1
     - cl_drv_2
     - kit pair _2
   * - load (fF)
     - 23.4
     - 23.4
     - 46.8
     - 46.8
   * - CLK to X, rise and fall (ps)
     - 273, 169
     - 171, 155
     - 266, 177
     - 199, 180
   * - CLK to X_N, rise and fall (ps)
     - 275, 170
     - 237, 147
     - 267, 177
     - 252, 168
   * - output slew, rise and fall (ps)
     - 270, 117
     -
     - 266, 116
     -
   * - input capacitance, D and CLK (fF)
     - 4.87, 2.54
     -
     - 6.79, 3.83
     -
   * - energy of a CLK cycle that raises X (fJ)
     - 11.8
     -
     - 21.1
     -
   * - mean leakage (pW)
     - 188
     - 268
     - 321
     - 429

The rise is the slower edge, because each rail is pulled up through two PMOS in
series. The energy is internal to the cell, without the C V2 of the load. While
CLK is high, an edge of D switches both rails, and each of the two arcs carries
half of that edge's energy, so a power tool that sums the arcs counts it once.

The clock arc from CLK to X at every corner, at the same slew and loads, is
given below from the committed Liberty files of commit 2b1907f. At the slow
reduced-supply corner the drivers are about seven times as slow as at the slow
1.2 V corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - cl_drv_1 CLK to X, rise and fall (ps)
     - cl_drv_1 mean leakage (pW)
     - cl_drv_2 CLK to X, rise and fall (ps)
     - cl_drv_2 mean leakage (pW)
   * - typ_1p20V_25C
     - 273, 169
     - 188
     - 266, 177
     - 321
   * - slow_1p08V_125C
     - 412, 254
     - 1019
     - 401, 265
     - 1743
   * - fast_1p32V_m40C
     - 182, 118
     - 375
     - 177, 125
     - 675
   * - typ_0p77V_25C
     - 816, 499
     - 56
     - 790, 520
     - 93
   * - slow_0p693V_m40C
     - 2871, 1699
     - 0.73
     - 2741, 1758
     - 1.27

Device sizes (um, all at the minimum length of 0.13 um):

.. list-table::
   :header-rows: 1

   * - Stage
     - cl_drv_1 NMOS
     - cl_drv_1 PMOS
     - cl_drv_2 NMOS
     - cl_drv_2 PMOS
   * - clock inverter
     - 0.50
     - 0.84
     - 0.96
     - 1.24
   * - data inverter
     - 0.50
     - 0.84
     - 0.50
     - 0.84
   * - each NOR input
     - 0.50
     - 0.84 (in series)
     - 2 x 0.50
     - 2 x 0.84 (in series)

Sense-enable timer
------------------

cl_satim_1 makes SAE for a group of logic cells from their REF rail, so SAE
follows REF wherever REF lands in the routed block. A replica bit-line (rbl)
is precharged through a PMOS while REF is low. When REF rises, one leg gated
by REF discharges it, and the SAE buffer, an inverter of two fingers whose
input is the detector, turns that fall into the rise of SAE. Three dummy legs
with their gates at VSS load rbl like the legs of a column, and each of them
delays SAE by one step. When REF falls, rbl is precharged again and SAE falls.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - REF
     - input
     - the reference rail, from a driver with D tied high
   * - SAE
     - output
     - REF, delayed by the replica bit-line
   * - VDD, VSS
     - supply
     - Metal1 rails

The legs are 0.60 um by 0.13 um, as wide as a column's literal leg and as
long as its reference leg. The buffer is sized
for a fanout of eight amplifiers at about 6 fF of gate and wire each, which is
46.8 fF, the second point of the load grid. The satim legs study
(doc/studies/satim.rst) gives the delay for 1 to 8 dummy legs. Each leg adds
2.4 ps at typ_1p20V_25C and 39 ps at slow_0p693V_m40C, and the delay is linear
in the leg count within 0.22 of that step. The cell has three dummy legs,
the most that leave it smaller than sg13g2_dlygate4sd3_1. That count is
provisional until the sense bench shows when the slowest column's differential
has passed the sense voltage.

The detector is the buffer's own input, not a separate inverter. A separate
detector would need a second inverter after it to keep the sense of SAE, and
the two columns that they take would widen the cell by two sites at every leg
count. Driven from a slowly falling input, the buffer fires SAE only after rbl
has fallen well below its DC threshold, so each leg moves SAE by about 1.8
times as much as it moves rbl's crossing of that threshold.

The precharge PMOS is 0.84 um wide, like the buffer's, although a narrower one
would precharge rbl in time. The highest threshold of any device in the cells
sets the reduced supply in the threshold study. A run of ``python -m
clsense.threshold`` on the schematics of d317a4a with a 0.50 um precharge PMOS
found 577 mV for that device at mos_ss and -40 C, against 569 mV for 0.84 um,
which would have raised the reduced supply from 0.77 to 0.78 V.

The area below is that of ``signoff run signoff/clsense.toml`` at commit
8b1d3d5.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Transistors
     - Area (um2)
     - Kit pair
     - Pair area (um2)
     - Ratio
   * - cl_satim_1
     - 8
     - 9
     - 14.515
     - sg13g2_dlygate4sd3_1
     - 16.330
     - 0.889

The table below gives REF to SAE at an input slew of 96.6 ps and a load of
46.8 fF, from the Liberty files committed at d317a4a. The kit cell's figures
come from its typical Liberty, interpolated to the same load as a timing tool
does. sg13g2_dlygate4sd3_1 is a delay cell of about 0.5 ns, three times as
slow as cl_satim_1, so the comparison is one of area only. The energy of a
REF cycle is internal to the cell, without the C V2 of the load. The fall
carries most of it, because rbl is charged again then.

.. list-table::
   :header-rows: 1

   * - Corner
     - REF to SAE, rise and fall (ps)
     - SAE slew, rise and fall (ps)
     - energy of a REF cycle (fJ)
     - mean leakage (pW)
   * - typ_1p20V_25C
     - 172, 179
     - 132, 116
     - 15.9
     - 149
   * - slow_1p08V_125C
     - 251, 269
     - 204, 194
     - 12.9
     - 804
   * - fast_1p32V_m40C
     - 121, 126
     - 85, 79
     - 19.7
     - 233
   * - typ_0p77V_25C
     - 480, 532
     - 389, 415
     - 6.7
     - 50
   * - slow_0p693V_m40C
     - 1549, 1813
     - 1298, 1576
     - 5.5
     - 0.45
   * - sg13g2_dlygate4sd3_1 at typ_1p20V_25C
     - 530, 538
     - 204, 166
     -
     - 400

The input capacitance of REF is 2.9 fF at typ_1p20V_25C. Device sizes (um,
all at the minimum length of 0.13 um):

.. list-table::
   :header-rows: 1

   * - Device
     - NMOS
     - PMOS
   * - precharge
     -
     - 0.84
   * - leg on REF
     - 0.60
     -
   * - each dummy leg
     - 0.60
     -
   * - SAE buffer
     - 2 x 0.50
     - 2 x 0.84

Sense-amplifier column
----------------------

cl_sa_or2_1 is one column of the PLA, with Y = A or not B sampled at SAE. Its
pins take one rail each: A takes X of input A and B_N takes X_N of input B,
so in pin values Y = A | B_N. While CLK is low, three PMOS precharge and
equalise the bit-lines BL and BL_N and an NMOS on the inverted clock holds VG
at VSS. When CLK rises, VG floats. A literal rail that rises turns on its leg
(0.60 um by 0.26 um), which pulls BL into VG, and REF turns on the reference leg
(0.30 um by 0.13 um), which pulls BL_N into VG. SAE then fires a StrongARM amplifier, whose outputs
out1 and out2 set a NAND latch that drives Y. Y holds through precharge until
the next rising edge of SAE, so the cell is described in Liberty as a
flip-flop clocked by SAE. CLK must stay high until Y has settled, that is for
SAE's delay after CLK plus SAE to Y at Y's load, because CLK's fall resets the
amplifier and ends the latch's set pulse. The Liberty does not constrain CLK's
fall yet, so static timing does not check this. With 4 ns of evaluation at
slow_1p08V_125C, a cell whose rails are loaded to cl_drv_1's max_capacitance
and whose Y drives its max_capacitance keeps the old Y when Y must fall.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - X rail of input A (type 1 leg)
   * - B_N
     - input
     - X_N rail of input B (type 2 leg)
   * - CLK
     - input
     - precharge while low, evaluation while high until Y has settled
   * - REF
     - input
     - reference rail, no earlier than any literal
   * - SAE
     - input (clock)
     - fires the amplifier, from cl_satim_1
   * - Y
     - output
     - A | B_N at the last rising edge of SAE
   * - VDD, VSS
     - supply
     - Metal1 rails

VG carries a PMOS capacitor of 0.60 um by 0.30 um. It is small on purpose.
When VG has risen to about a threshold below the gate rails, both legs cut
off, and BL and BL_N stay where they are, so the differential holds for the
time that cl_satim_1 gives. At hot, fast corners the legs' leakage drains it
within the CLK high time, so SAE must come from cl_satim_1 on the group's own
REF rail. With a capacitor of 1.00 um by 0.50 um, VG took so much charge that
BL, BL_N and VG met within about 1 ns at 1.2 V, and the decision was lost when
SAE came late. In each NAND gate the device driven by the amplifier sits
next to VSS, so its gate sees the same load whichever state the latch holds.

The literal legs are twice as long as the reference leg, because the
threshold of sg13_lv_nmos falls as the channel grows longer. In the threshold
study of commit e579f0c (``python -m clsense.threshold``, build/vth/thresholds.rst)
the literal leg's threshold lies 116 to 154 mV below the reference leg's at
all fifteen process and temperature points, for example 327 against 459 mV
at mos_tt and 25 C. A literal that rises together with REF therefore turns
its leg on first, and BL leads BL_N from the start. Both legs then work near
threshold while VG rises behind their gates, and there a threshold lead of
this size holds the sign of the differential against the legs' mismatch,
while a width ratio of two alone does not. The reference leg keeps half the
width, so it still pulls BL_N into VG when no literal is high.

The amplifier's devices are given below. The tail device is drawn as two
fingers, one in each half of the layout, and LVS merges them. The latch NMOS,
the reset PMOS and the keeper are larger than their function needs. Runs with
sizes changed in the extracted netlist showed that their mismatch sets most of
the offset's spread, while longer input devices or latch PMOS did not reduce
it.

.. list-table::
   :header-rows: 1

   * - Devices
     - Nodes
     - W by L (um)
   * - XN_IN1, XN_IN2
     - input pair on BL and BL_N, drains x1 and x2
     - 0.96 by 0.28
   * - XN_TAILa, XN_TAILb
     - tail on SAE
     - 0.45 by 0.13 each
   * - XN_LATCH1, XN_LATCH2
     - cross-coupled NMOS, out1 and out2
     - 0.95 by 0.30
   * - XP_LATCH1, XP_LATCH2
     - cross-coupled PMOS
     - 0.50 by 0.13
   * - XP_RESET1, XP_RESET2
     - reset of out1 and out2 on SAE
     - 0.40 by 0.28
   * - XP_RESET3, XP_RESET4
     - reset of x1 and x2 on SAE
     - 0.70 by 0.13
   * - XN_KEEP
     - always-on keeper from x1 to x2
     - 0.20 by 1.33

The cell has 31 devices in 33 sites. The legs, precharge and VG controller
take the left of the cell and the NAND latch the right. Between them the
amplifier is drawn as two mirror halves about the keeper, which sits on the
axis between two breaks in the NMOS diffusion. Each half holds, from the
outside in, a latch NMOS, an input device and a tail finger, with its reset
PMOS above. x1 and x2 run to the keeper just above the tail and climb to
their reset PMOS on poly jumpers. Each output runs the width of the amplifier
to the other half's gates, and the two change tracks on the axis, so that
each carries the other's wiring in one half. out2 passes through the NAND
latch on its way to the SET gate, while out1 reaches RESETL on a short poly
bridge, so out1 carries a Metal1 stub over the MOS capacitor and BL_N's
precharge device, which brings its capacitance within 0.03 fF of out2's. The layout still puts
an NMOS and a PMOS with different gates in one column where it can (split
columns), and runs VG and the tail on a Metal1 lane under the NMOS strip.

The extraction of commit c0c768f gives x1 and x2 1.716 and 1.720 fF, and
out1 and out2 4.224 and 4.250 fF, couplings included, with equal diffusion
areas on each pair. The outputs' long tracks make them about three times as
heavy as in the first drawing of the cell, and SAE to Y at typ_1p20V_25C is
about 60 ps slower. The area below is that of ``signoff run
signoff/clsense.toml`` at commit c0c768f.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Transistors
     - Area (um2)
     - Kit pair
     - Pair area (um2)
     - Ratio
   * - cl_sa_or2_1
     - 33
     - 31
     - 59.875
     - sg13g2_nand2b_1 + sg13g2_dfrbp_1
     - 61.690
     - 0.971

SAE to Y at an input slew of 96.6 ps and a load of 23.4 fF, from the Liberty
files committed at c0c768f:

.. list-table::
   :header-rows: 1

   * - Corner
     - SAE to Y, rise and fall (ps)
     - Y slew, rise and fall (ps)
   * - typ_1p20V_25C
     - 449, 473
     - 283, 235
   * - slow_1p08V_125C
     - 733, 782
     - 452, 391
   * - fast_1p32V_m40C
     - 302, 316
     - 181, 162
   * - typ_0p77V_25C
     - 1499, 1699
     - 866, 914
   * - slow_0p693V_m40C
     - 7411, 6851
     - 3386, 3630

The Liberty holds no setup or hold of A and B_N yet. They will be judged on Y
against an opposing offset equal to the sense voltage, and signoff/pending
lists them until then. ``signoff`` does not simulate constraints of a cell
with a vector list, so the project's constraint bench will simulate them
again.

Sense voltage and benches
~~~~~~~~~~~~~~~~~~~~~~~~~

The stated sense voltage is 100 mV, the min of the sense row in
signoff/clsense.toml. The offset rows hold the amplifier's offset, over 30
mismatch samples of every device of the cell, to a mean within 8 mV and a
sigma of at most 22 mV, so that the mean plus 4 sigma plus a noise margin of
4 mV is 100 mV. benches/offset.py drives BL and BL_N of the extracted cell
from ideal sources, with CLK high and every leg off, and bisects
V(BL_N) - V(BL) until Y flips, from both previous values of Y. It reports the
flip point that lies farther from zero, which the offset rows take, and the
point midway between the two. The offset_centre row holds that midpoint
within 3 mV of zero without mismatch, which is how the two mirror halves show
that they carry the same wiring.

benches/sense.sp drives the cell from cl_drv_1 drivers with their real fall,
a REF driver with D tied high and cl_satim_1, with eight cells on SAE and with
one cell on 2 fF of wire. Vector 0 turns no leg on, vector 1 (all inputs low)
turns the B_N leg on, and vector 2 both legs. In vectors 1 and 2 the B_N pins
take the REF rail itself, so the literal reaches 50 % exactly with REF at
every corner. The bench runs three cycles from the DC operating point and
prints V(BL_N) - V(BL) at SAE's 50 % crossing in the third, with the sign
that a right decision gives, and whether the amplifier and Y decided right.
Its load parameter puts a given wire on each literal and REF rail, and the
sense_loaded row sets 128 fF, which with the pins of eight cells and the
timer takes the REF rail to cl_drv_1's max_capacitance at slow_1p08V_125C.
The table gives that differential in mV, from the run of ``signoff run
signoff/clsense.toml`` at c0c768f on the extracted cells. Every decision was
right.

.. list-table::
   :header-rows: 1

   * - Vector, cells on SAE
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - typ_0p77V_25C
     - slow_0p693V_m40C
   * - 0, one
     - 262
     - 228
     - 305
     - 133
     - 88
   * - 0, eight
     - 317
     - 276
     - 362
     - 164
     - 108
   * - 1, one
     - 239
     - 224
     - 258
     - 189
     - 147
   * - 1, eight
     - 298
     - 286
     - 318
     - 205
     - 152
   * - 2, one
     - 361
     - 314
     - 420
     - 186
     - 97
   * - 2, eight
     - 419
     - 374
     - 480
     - 218
     - 119
   * - 0, one, loaded rails
     - 163
     - 141
     - 195
     -
     -
   * - 0, eight, loaded rails
     - 201
     - 174
     - 236
     -
     -
   * - 1, one, loaded rails
     - 234
     - 225
     - 257
     -
     -
   * - 1, eight, loaded rails
     - 264
     - 252
     - 286
     -
     -
   * - 2, one, loaded rails
     - 188
     - 186
     - 213
     -
     -
   * - 2, eight, loaded rails
     - 222
     - 215
     - 249
     -
     -

The same run gave an offset mean of 2.3 to 2.7 mV and a sigma of 15.6 to
16.1 mV at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. Thirty samples
give a sigma only to about 13 %, and ``signoff sim signoff/clsense.toml offset
--corner typ_1p20V_25C --samples 100`` at c0c768f gave a sigma of 19.8 mV and
a mean of 1.8 mV. Without mismatch the flip points from Y high and from Y low
lie as below, in mV, from ``signoff sim signoff/clsense.toml offset --samples
0`` at c0c768f, with and without ``--schematic``. Even the schematic flips at
two points, because the held NAND latch loads out1 and out2 unequally.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, from Y high and Y low
     - Schematic, from Y high and Y low
   * - typ_1p20V_25C
     - -0.6, -1.8
     - 1.8, -1.8
   * - slow_1p08V_125C
     - -0.6, -1.8
     - 0.6, -0.6
   * - fast_1p32V_m40C
     - 0.6, -1.8
     - 2.9, -2.9

At slow_0p693V_m40C with one cell on SAE, the no-leg and two-leg vectors fall
short of the sense voltage, at 88 and 97 mV. The reduced supply is
provisional until the column mismatch bench sets it.

benches/column.py judges whole columns in every cycle, in one of two plans.
Each column has its own cl_drv_1 drivers, a REF driver and cl_satim_1, with
CLK through a sg13g2_buf_4 and each D through a sg13g2_buf_1 from 50 ps
edges, and a cell's rails are either on 1.5 fF of wire a pin or loaded up to
cl_drv_1's max_capacitance, which the bench reads from the corner's Liberty.
Each evaluation is 4 ns after 4 ns of precharge. At the end of every
evaluation out1 and out2 must have resolved the right way and Y must lie on
the right side of half the supply.

The every_pair plan, which the column_decision rows run, holds four columns
in one ngspice run. Eight cells share one SAE on wire, four with B_N on the
REF rail and four on their own driver's X_N. Three single cells have an SAE of
their own: one with B_N on the REF rail on wire, and one of each kind with
loaded rails. Half of the cells drive the max_capacitance of Y and the others
1 fF. The inputs walk 17 cycles from the DC point, which take every ordered
pair of input states once, with 30 ns of precharge before the twelfth, a
one-leg cycle. The column_decision row runs at the three 1.2 V corners and
column_decision_hot at ff, 1.32 V and 125 C, which no corner of the library
covers.

The samples plan is for the kit's mismatch models, where every cell is a
sample of its own. It holds two columns of eight cells, four with B_N on the
REF rail and four on their own driver, one column on wire and one with
loaded rails, and every Y drives 1 fF. Its five cycles turn one leg on in
every cell after the DC point and after 30 ns of precharge, and turn the
own-driver cells' single leg on in steady clocking from both previous values
of Y. The column_decision_samples row runs it in 4 samples at each 1.2 V
corner, and every sample must decide right. A run takes about 50 s on one
core.

In the run at c0c768f every cell decided right in every cycle of both plans.
The least one-leg differentials at SAE were 231.1, 220.7 and 228.8 mV in the
every_pair plan at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C and
192.4 mV at ff, 1.32 V and 125 C. In the samples plan they were 192.0 to
243.1 mV over the twelve samples.

The hand calculation, ``python -m benches.sense_hand --netlists extracted``,
takes the leg currents from a DC run and the bit-line capacitances from an AC
run at typ_1p20V_25C, one cell, vector 1, in a 20 ps window that starts 20 ps
after REF's 50 % crossing. At c0c768f it gives 52.8 mV against 46.7 mV from
the deck (a ratio of 0.88, within the 0.75 to 1.25 that the script accepts).
The hand figure leaves out REF's and VG's coupling into the bit-lines, and it
reads about an eighth high.

The offset of one sample was found a second way, with ``python3
benches/offset_ramp.py`` on the run folder of the first sample at
typ_1p20V_25C of the run at 0388661. It steps the differential in 0.5 mV
stairs with SAE fired once a stair, and found the flip at 34.75 and 33.25 mV
from Y high and low, against 34.57 and 33.40 mV from the bench's bisection.

Three planted faults in tests/faults/ name the sense row, and in the run at
c0c768f ``signoff`` caught one of them. VG cut from its controller gave
-113.5 mV in vector 2 at fast_1p32V_m40C. The reference leg at 0.60 um takes
the row's least value from 224.4 to 151.6 mV (slow_1p08V_125C, one cell,
vector 1), because the literal legs' lead in threshold, not the width ratio,
carries the one-leg case, and cl_satim_1 cut to one dummy leg takes it to
214.5 mV. The row sees neither, and signoff/pending lists both faults.

The characterisation of cl_sa_or2_1 alone, with the characteriser and
extracted netlist of 494283e, as ``taskset -c 0,1 python -m
clsense.characterise --jobs 2 --cell cl_sa_or2_1 --corner NAME``, took 63
transients at each corner (65 at slow_0p693V_m40C) and 74, 98, 76, 93 and
109 s at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, typ_0p77V_25C and
slow_0p693V_m40C, 2.1 to 3.0 s a transient. Each transient walks the cell
through the rows of its vector list at the step that ``signoff`` uses.

Layout notes
------------

Every cell is drawn on Metal1, poly and contacts only, so it leaves every
vertical Metal2 track over it to the router, as the kit's cells do. The LEFs
hold no Metal2 and no Via1. The redraw kept both widths (9 and 12 sites),
so the areas above are unchanged.

Each output crosses the channel between the strips on Metal1, from its NMOS
drains to its PMOS drain, and so divides the channel. Every net that must get
past an output passes underneath it in poly:

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Joins
     - Passes under the outputs on
   * - cl_drv_1
     - D
     - data inverter and the X_N data gate
     - a poly bridge under the NMOS strip
   * - cl_drv_2
     - D
     - data inverter and both X_N data gates
     - a poly bridge under the NMOS strip
   * - cl_drv_2
     - d_b
     - both X data gates
     - a poly bridge over the PMOS strip
   * - both
     - clk_b
     - the clock gates of both NOR gates
     - the gate lines of the inner NOR columns and a short poly bar between them

To make room for a bridge, the NMOS strip is lifted and the PMOS strip lowered
by 0.23 um where a bridge passes, except under the wide clock inverter of
cl_drv_2, whose short channel must still take the CLK contact. The inputs D and
CLK are Metal1 pads on a gate contact, large enough for a Via1 landing with its
spacing to the wires around them.

cl_satim_1 has more NMOS than PMOS devices, so its dummy legs stand in columns
with no PMOS above them, and the PMOS strip ends beside the precharge device.
The legs share their diffusion regions in one strip, and their gates reach VSS
on a poly bar under the NMOS strip, through one contact whose Metal1 drops to
the VSS rail. The strip of the legs is lifted by 0.11 um to give that contact
its space to the diffusion. The channel carries rbl twice, low to join the
drains of the legs and higher up to reach the buffer's gates, with the REF
pad above both. The REF contact sits between the buffer's gate line and the
leg's, so their pitch is 0.58 um against 0.51 um elsewhere.

Every signal pin of every cell can be reached by the detailed router at each
of the seven offsets of the 0.48 um sites against the 0.42 um Metal2 tracks,
in R0 and in MX rows at each of the eight y phases that a row takes against
the 0.48 um Metal1 and Metal3 tracks, and abutted to each other and to kit
cells on both sides, in the run of commit d317a4a. blocks/pin_access/report.txt
lists the access points of each pin and names the run that made it. The fewest
that any pin has, in every one of these arrangements, is three, which is the
number at which the router stops looking for more. The check does not catch a via of one cell
that conflicts with a neighbour's, because the router only gives such a
pattern a higher cost, and it places no cell in rows one above the other.

Characterisation
----------------

``python -m clsense.characterise`` simulates the netlist that ``signoff
extract`` writes from each layout, at the three 1.2 V corners of the
configuration and the two corners of the reduced supply, which the threshold
study (doc/studies/vth.rst) sets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Use
   * - typ_1p20V_25C
     - tt
     - 1.20
     - 25
     - typical
   * - slow_1p08V_125C
     - ss
     - 1.08
     - 125
     - setup
   * - fast_1p32V_m40C
     - ff
     - 1.32
     - -40
     - hold
   * - typ_0p77V_25C
     - tt
     - 0.77
     - 25
     - typical at the reduced supply
   * - slow_0p693V_m40C
     - ss
     - 0.693
     - -40
     - slow at the reduced supply

Delay and slew tables are 5 by 5, with the kit's thresholds (50 % for delay,
20 to 80 % for slew) and a straight input ramp. The loads are five of the seven
load points of the kit's tables for the same drive, and the input slews of each
corner are given in cells/timing.toml.

.. list-table::
   :header-rows: 1

   * - Corners
     - Input slews (ns)
   * - typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C
     - 0.0186, 0.0966, 0.3294, 1.263, 2.5074
   * - typ_0p77V_25C
     - 0.0186, 0.0966, 0.6408, 2.5074, 9.9738
   * - slow_0p693V_m40C
     - 0.0966, 0.6408, 2.5074, 9.9738, 39.8394

The 1.2 V corners take five of the kit's seven points, so that our tables meet
the kit's. At the reduced supply every cell is several times slower, and so is
every net that a timing tool sees there, while the kit has no Liberty at that
supply. The two reduced corners therefore continue the kit's series, in which
each point is about twice the last, with wider steps between points, up past
the slowest output slew of the corner.

The max_capacitance of each output is the largest load at which none of its
output slews, over every arc and input slew, passes the last slew point of the
corner. It is found by linear interpolation between the grid loads and rounded
down to 0.1 fF. A net that a cell drives within that limit therefore never
makes a timing tool extrapolate in the cells that the net feeds, and a unit
test checks every committed Liberty file for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - cl_drv_1 X, X_N (pF)
     - cl_drv_2 X, X_N (pF)
     - slowest output slew (ns)
   * - typ_1p20V_25C
     - 0.2344, 0.2284
     - 0.4696, 0.4578
     - 3.22
   * - slow_1p08V_125C
     - 0.1500, 0.1457
     - 0.3011, 0.2926
     - 4.97
   * - fast_1p32V_m40C
     - 0.3, 0.3
     - 0.6, 0.6
     - 2.14
   * - typ_0p77V_25C
     - 0.3, 0.3
     - 0.6, 0.6
     - 9.73
   * - slow_0p693V_m40C
     - 0.3, 0.3
     - 0.6, 0.6
     - 34.7

At 1.2 V the kit's own inputs accept no slower slew than the last point (their
max_transition is 2.5074 ns), so the limit falls below the largest grid load at
the typical and slow corners, as it would for a kit gate of the same drive. At
the reduced supply we stretched the index rather than cut the limit. With the
1.2 V index, the cut would have left cl_drv_1 about 20 fF at slow_0p693V_m40C,
which is too little for a rail that feeds a group of columns, and with the
stretched index both drivers keep their whole load grid at both reduced
corners. The figures above are those of the Liberty files committed at
2b1907f.

Pin capacitance is the charge that the input source delivers over one edge
divided by the swing, at 96.6 ps and the smallest load, averaged over the other
input's states. Leakage is given for each input state and counts every source,
so it includes the gate leakage of a high input.

Each edge of a transient has a window of 1 ns plus 40 ns for every pF of load,
and the output must have settled within 2 % of its rail at the window's end.
Near threshold a cell is tens of times slower, so before the tables a probe of
each cell and corner lets every arc switch at the largest slew, with the
smallest and the largest load, in windows 64 times as long. The windows of that
cell and corner are then stretched by the least whole factor that leaves a
quarter more than the slowest settling that the probe saw. The characteriser
prints the factors. They are 1 at the three 1.2 V corners.

ngspice chooses every time step itself, with trtol=1 in place of its default
of 7. The longest step of a transient is an eighth of the faster output
transition that the probe saw for that arc, interpolated between the probe's
two loads, and at most a two-hundredth of the window. The input ramp needs no
bound of its own, because each of its corners is a breakpoint after which
ngspice starts again from a tenth of the ramp. The window bound is there for
the energy at large loads. The characteriser takes the supply current at the
start of a window as leakage over the whole window, and at a large load that
current is still the tail of the previous edge, so a few percent of error in
the tail moves the next edge's energy by tenths of a femtojoule. A point whose
20 to 80 % transition holds fewer than four samples fails, and so does one
whose expected edge would need a step under 1 ps. The charge drawn from VDD is
integrated by ngspice itself, in a 1 F capacitor fed by a current-controlled
source, rather than summed from the sampled current, and wrdata writes 13
digits, since its default of nine can print two close time points alike.

These steps were checked against the Liberty files committed at 24bd8b8, which
were made with a fixed step of 1.55 to 10 ps, on the same slew index at every
corner. For that run the characteriser of 2b1907f was given the 1.2 V points at
the two reduced corners as well, in a clone whose cells/timing.toml was edited
to match, and ``python -m clsense.compare`` compared each file with the
committed one. A third set of files came from the characteriser of e4e92e9 with
its step fixed at 1 ps (times the window factor, except at typ_0p77V_25C, where
2 ps stopped ngspice with "timestep too small"), as a reference closer to the
exact figures. The tolerances are those of the comparison, 0.5 % or 0.5 ps for
delay and slew and 1 % for energy and capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, largest change (ps)
     - Slew, largest change (ps)
     - Energy, largest change (fJ)
     - Capacitance, largest change (%)
     - Figures outside the tolerance
   * - typ_1p20V_25C
     - +0.23
     - -0.59
     - +0.021
     - +0.08
     - 13 of 1258
   * - slow_1p08V_125C
     - +0.26
     - -0.72
     - +0.025
     - +0.10
     - 19 of 1258
   * - fast_1p32V_m40C
     - +0.16
     - -0.75
     - +0.059
     - +0.07
     - 13 of 1258
   * - typ_0p77V_25C
     - +0.21
     - -1.22
     - +0.026
     - +0.10
     - 49 of 1258
   * - slow_0p693V_m40C
     - +0.45
     - -1.46
     - +0.011
     - +0.13
     - 13 of 1258

Every delay, capacitance and leakage lies within its tolerance. The slews that
lie outside it are all at the two smallest loads, most with slow inputs, where
the committed files were themselves up to 1.58 ps (3.2 times the tolerance) off
the 1 ps reference, while the new ones lie within 0.9 times the tolerance of it
at every point. The energies that lie outside it are those of D moving no
output and of edges at the two largest loads. All of them are smaller than 1 fJ
in magnitude, except six of 1.0 to 1.3 fJ at typ_0p77V_25C, which change by up
to 1.7 %. Against the 1 ps reference the new energies lie within 0.064 fJ, and
within 1.4 % wherever they are 1 fJ or more.

``signoff`` simulates every CLK arc again, with the capacitances, leakages and
energies. It does not simulate the arcs from D, because with the precharge
description (``precharge = "!CLK"``) no allowed input sequence moves D while
CLK is high. A driver's D does move while CLK is high after the SAE and hold of
the cells that it feeds, so those arcs stay in the Liberty files. A unit test
simulates D to X_N of cl_drv_1 once more at one point with ngspice's own
measure (delay and slew of both edges, and the supply energy of the rising
edge), and the input capacitance of D with small-signal runs across the swing.

cl_satim_1 has one combinational arc, from REF to SAE, and ``signoff``
simulates it again like the CLK arcs of the drivers. Its precharge description
is empty, because REF moves both ways while nothing else moves.

The two drivers need 1170 transients, 234 at each corner, in 80 ngspice runs,
of which 16 at each corner are the probe's. We timed the characteriser of
e4e92e9 and that of 2b1907f one after the other on the same two cores of an
otherwise idle 8-core machine, each as ``taskset -c 2,3 python -m
clsense.characterise --jobs 2`` on the same extracted netlists. The first took
668 s, 1.01 to 1.20 s a transient at each corner, and the second 184 s, 0.26 to
0.35 s a transient, so the new steps are 3.6 times as fast. Each run wrote the
Liberty files committed at its own commit, byte for byte. A transient at the
reduced supply costs no more than one at 1.2 V, because its steps follow the
slower edges there.

Routed test block
-----------------

blocks/rowtest is an OpenROAD-flow-scripts configuration that places every
row cell between kit flip-flops and routes them with the kit's cells on the
ihp-sg13g2 platform, with our LEF, Liberty and GDS as additional files. Each
data driver's D comes from a flip-flop through a latch that is open while CLK
is low, so D moves only in precharge. A third cl_drv_1, whose D is tied high
by sg13g2_tiehi, makes REF for cl_satim_1, and its X_N is left open. Each rail
and SAE are held by a latch that is open while CLK is high and then taken by a
flip-flop, because they return to zero when CLK falls.

Our cells are dont_use in every stage, so that the resizer cannot exchange
cl_drv_1 and cl_drv_2, and dont_touch in every stage but clock tree synthesis,
which must reconnect their CLK pins. The platform's power grid does not fit a
core this small, so blocks/rowtest/pdn.tcl is that grid without its TopMetal1
straps. The flow reads only the typical Liberty, and ``signoff`` checks the
routed block for DRC, LVS and the use of every row cell as now drawn, not its
timing.
