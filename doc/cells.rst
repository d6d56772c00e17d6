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
of lib/clsense_typ_1p20V_25C.lib, written by ``make build`` and ``make lib`` and
committed at ec64ac5. The kit pair's figures come from the kit's typical Liberty at
the same point, CLK to X through sg13g2_and2 (pin B) and CLK to X_N through
sg13g2_nor2b (pin B_N).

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
given below from the committed Liberty files of commit a0acfda. At the slow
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
     - 815, 498
     - 56
     - 790, 520
     - 93
   * - slow_0p693V_m40C
     - 2870, 1698
     - 0.73
     - 2740, 1757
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

Layout notes
------------

Both drivers are drawn on Metal1, poly and contacts only, so they leave every
vertical Metal2 track over them to the router, as the kit's cells do. Their
LEFs hold no Metal2 and no Via1. The redraw kept both widths (9 and 12 sites),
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

Every signal pin of both drivers can be reached by the detailed router at each
of the seven offsets of the 0.48 um sites against the 0.42 um Metal2 tracks.
blocks/pin_access/report.txt lists the access points of each pin and names
the run that made it. The fewest that any pin has is three, which is the
number at which the router stops looking for more.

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

Delay and slew tables are 5 by 5, over five of the seven slew and load points
of the kit's tables for the same drive, with the kit's thresholds (50 % for
delay, 20 to 80 % for slew) and a straight input ramp. Pin capacitance is the
charge that the input source delivers over one edge divided by the swing, at
96.6 ps and the smallest load, averaged over the other input's states. Leakage
is given for each input state and counts every source, so it includes the gate
leakage of a high input.

Each edge of a transient has a window of 1 ns plus 40 ns for every pF of load,
and the output must have settled within 2 % of its rail at the window's end.
Near threshold a cell is tens of times slower, so before the tables a probe of
each cell and corner lets every arc switch at the largest slew, with the
smallest and the largest load, in windows 64 times as long. The windows and the
longest time step of that cell and corner are then stretched by the least
whole factor that leaves a quarter more than the slowest settling that the
probe saw. The characteriser prints the factors. They are 1 at the three 1.2 V
corners, where the Liberty files are the same as without the probe.

The slew index is the same at every corner. At the slow reduced-supply corner,
however, the drivers' rising output slews pass its largest point (2.5 ns) from
the second load on, and the falling ones from the third, so a timing tool that
takes a rail's slew into the next cell extrapolates beyond the tables there.
Neither a wider slew grid for the reduced corners nor a smaller
max_capacitance has been chosen yet.

``signoff`` simulates every CLK arc again, with the capacitances, leakages and
energies. It does not simulate the arcs from D, because with the precharge
description (``precharge = "!CLK"``) no allowed input sequence moves D while
CLK is high. A driver's D does move while CLK is high after the SAE and hold of
the cells that it feeds, so those arcs stay in the Liberty files. A unit test
simulates D to X_N of cl_drv_1 once more at one point with ngspice's own
measure (delay and slew of both edges, and the supply energy of the rising
edge), and the input capacitance of D with small-signal runs across the swing.

The two drivers need 1170 transients, 234 at each corner, in 80 ngspice runs,
of which 16 at each corner are the probe's. In ``HOME=$(mktemp -d) taskset -c
2,3 bash .ci/run`` on a clean clone of commit a0acfda, so on 2 cores, they took
318 s, 0.49 to 0.58 s a transient at each corner. A transient at the slow
reduced-supply corner costs no more than one at 1.2 V, since its time step is
stretched with its windows.

Routed test block
-----------------

blocks/rowtest is an OpenROAD-flow-scripts configuration that places both
drivers between kit flip-flops and routes them with the kit's cells on the
ihp-sg13g2 platform, with our LEF, Liberty and GDS as additional files. Each
driver's D comes from a flip-flop through a latch that is open while CLK is
low, so D moves only in precharge. Each rail is held by a latch that is open
while CLK is high and then taken by a flip-flop, because the rails return to
zero when CLK falls.

Our cells are dont_use in every stage, so that the resizer cannot exchange
cl_drv_1 and cl_drv_2, and dont_touch in every stage but clock tree synthesis,
which must reconnect their CLK pins. The platform's power grid does not fit a
core this small, so blocks/rowtest/pdn.tcl is that grid without its TopMetal1
straps. The flow reads only the typical Liberty, and ``signoff`` checks the
routed block for DRC, LVS and the use of every row cell as now drawn, not its
timing.
