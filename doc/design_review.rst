Design review
=============

The clsense architecture was reviewed twice before the cells that the
findings concern were built. This page lists each finding with its failing
case, the change made to the plan, and the test that will show the change
works. At the time of writing we are building the row frame, the layout flow
and the two drivers (cl_drv_1 and cl_drv_2), and nothing that any finding
needs exists yet. Each row therefore names the build order step that will add
its test.

First review
------------

The first review (Design review of the plan) worked concrete cases with short
ngspice runs on the PDK models. It used stand-in columns rather than our
netlists, so its numbers are indicative until our own benches repeat them.
The sections named in the fix column are those of the clsense architecture.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 25 9 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - 1
     - cl_sa_or2_1 with one leg on and the reference leg gated by CLK. The
       literal comes one driver delay after CLK (66 to 135 ps at typ), and by
       then the reference leg has charged VG to about 0.7 V. The literal leg
       has no gate drive left, V(BL_N) - V(BL) settles at -0.5 V at tt, ss and
       ff, and Y is 0 where it should be 1. The case was found three times,
       independently.
     - high
     - The reference leg is gated by REF, a rail from a driver with D tied
       high that must reach 50 % no earlier than any literal of its group.
       The VG controller still switches on CLK (section The column).
     - Fixed in the plan, not built yet
     - Sense bench, one-leg vector with the literal and REF together, at all
       corners, in build order step 5 (cl_sa_or2_1 and its benches). The
       literal-to-REF data checks of the routed blocks come with build order
       step 8 (mapper and adr4).
   * - 2
     - cl_sa_andn2_1 at A = B = 1 with the B rail 40 ps behind A (loads of
       5 fF and 30 fF). BL discharges into the B rail while it is still low,
       and Y is 1 where it should be 0 at tt and ff. cl_sa_xor2_1 with A = B
       and cl_sa_ao22_1 fail in the same way.
     - high
     - A pass leg's source rail must reach 50 % no later than its gate rail.
       The mapper writes this as set_data_check lines, which OpenSTA checks.
       A driver whose outputs are high during precharge is the fallback
       (section Leg types).
     - Fixed in the plan, not built yet
     - Sense bench, pass-leg vectors with the source rail as late as the rule
       allows, in build order step 6 (cl_sa_andn2_1) and step 7 (cl_sa_xor2_1
       and cl_sa_ao22_1). The data checks of the routed blocks come with
       build order step 8 (mapper and adr4).
   * - 3
     - ``signoff`` logic check of cl_sa_or2_1 modelled as a flip-flop, with
       legal and precharge only. The check moves one pin at a time and may
       not let a literal fall while CLK is high, so it reaches 4 states and
       only ever sees Y = 0. Without that limit it drives 90 illegal steps
       out of 133.
     - high
     - Each logic cell has its own vector list in the configuration.
       ``signoff`` does not simulate the constraints of a cell with vectors,
       so our constraint bench simulates each setup and hold again at one
       point, and the datasheet states this (section Characterisation).
     - Fixed in the plan, not built yet
     - ``signoff run`` logic on each logic cell with its vectors, and the
       constraint bench, from build order step 5 (cl_sa_or2_1 and the
       constraint bench). Steps 6 and 7 add the vectors of the other logic
       cells.
   * - 4
     - OpenSTA on a small block hold-checks the literal's rise (CLK through a
       driver) against the same SAE edge. The slack is -0.14 ns by
       construction, the setup that matters is never reported, and the
       flow's repair would delay the literals past SAE.
     - high
     - The block SDC gives the paths from CLK through a driver to a literal
       pin a zero-cycle setup (set_multicycle_path -setup 0 -rise_from CLK
       through the drivers' CLK pins), with the hold moved back one edge
       (section Timing rules at the cell boundary).
     - Fixed in the plan, not built yet
     - STA reports of rowtest and adr4 at all corners, showing the same-edge
       setup from literal to SAE. Build order step 5 (cl_sa_or2_1, the first
       logic cell in rowtest) and step 8 (adr4).
   * - 5
     - cl_sadff_1 on rising CLK, used to align signals that skip planes. Its
       Q changes during evaluation and moves the next driver's rail, which
       leaves a hold slack smaller than the spread of rail delays (up to
       69 ps at typ, worked by hand).
     - medium
     - The mapper clocks alignment flip-flops from SAE (section Timing rules
       at the cell boundary).
     - Fixed in the plan, not built yet
     - A mapper test and the hold check in the demonstrator's STA, build
       order step 8 (mapper and adr4).
   * - 6
     - Characterisation with 7 by 7 delay grids and 4 by 4 constraint grids
       by bisection, for 9 cells and 5 corners. This is about 35,000
       transients of about 0.7 s each, some 200 minutes on 2 cores against a
       budget of 15.
     - high
     - 5 by 5 delay grids, one ngspice process per table, and constraints at
       three clock-slew points by bisection starting from the delay results.
       Grids grow only where the measured time leaves room (section
       Characterisation).
     - Fixed in the plan, not built yet
     - The time that CI prints for each step, on the 8-core and the 2-core
       machine, from build order step 2 (characteriser and driver Liberty)
       on.
   * - 7
     - Differential at SAE against the amplifier's offset. With only drain
       capacitance on VG (1.3 fF) the differential is 34 mV at typ, while a
       0.74 µm by 0.13 µm input pair has a 3 sigma offset of about 53 mV
       (PDK mismatch 3.9 mV µm). With 20 fF on VG all nodes settle at 0.37 V,
       below the threshold of the input pair.
     - medium
     - VG carries a MOS capacitor (5 to 10 fF to start). The bit-line common
       mode at SAE stays at least 0.15 V above the slow threshold, and the
       input pair has a gate area of about 0.3 µm² or more (section The
       column).
     - Fixed in the plan, not built yet
     - Sense and offset benches at all corners, build order step 5
       (cl_sa_or2_1 and its benches).
   * - 8
     - Reduced supply taken as 0.57 V plus 100 mV. At 0.603 V, ss and -40 C
       the reference and leg currents are equal at a threshold offset of
       34 mV, which is 1.4 sigma of their combined mismatch. About 8 % of
       columns then tie or invert in the one-leg case.
     - medium
     - The reduced supply is the lowest at which a mismatch bench of the
       whole column decides correctly at 4 sigma at the slow reduced-supply
       corner (section Supplies and corners).
     - Fixed in the plan, not built yet
     - Column mismatch bench in build order step 5 (cl_sa_or2_1), which
       confirms or raises the provisional supply of step 3 (threshold
       study).
   * - 9
     - Planted fault "reference leg at 1 W". With REF matched, the one-leg
       differential drops from about 51 mV to about 12 mV but keeps its sign,
       so the noiseless logic check passes and misses the fault.
     - high
     - The fault names the sense row. There the all-inputs-low vector of
       cl_sa_or2_1, with the literal and REF together, must fall short of the
       sense voltage (section Planted faults).
     - Fixed in the plan, not built yet
     - The planted-fault entry that must fail the sense row, build order
       step 5 (reference-leg fault).
   * - 10
     - Planted fault "VG left open". VG starts at 243 mV from leakage and
       still reaches 121 mV in cycle 1, so a one-cycle bench passes. In
       cycles 2 to 4 VG sits at 0.64 to 0.68 V and the differential lies
       between -19 mV and +15 mV.
     - medium
     - The sense bench starts from the DC operating point, runs three cycles
       and reports the third. The fault names the sense row (section Planted
       faults).
     - Fixed in the plan, not built yet
     - The planted-fault entry that must fail the sense row, build order
       step 5 (VG fault).

The first review did not check the "satim cut to one leg" fault, because no
design of cl_satim_1 existed to work on. It did not look at the layout of any
cell or at ``signoff run`` itself. It found no fault in the area of
cl_sa_or2_1 (about 30 transistors in about 21 sites against 34 for its kit
pair, with Magic devices abutted at a 0.51 µm pitch) or of cl_drv_1 (about 9
sites against 10), in the leakage of a 0.6 µm leg at ff, 1.32 V and 125 C
(4 nA), or in how the replica tracks the driver delay across corners (SAE
delay over literal delay 2.1 to 2.2). We expect one area miss. With three or
more dummy legs cl_satim_1 will be larger than sg13g2_dlygate4sd3_1
(16.330 µm²), and the area report will list it.

Second review
-------------

We found four more cases by reading the clsense architecture alone. Each was
checked against the plan by reasoning only, and each holds for the plan as
written, since the plan gives no constraint that would catch it. No
simulation has been run for any of these cases yet, so the numbers below are
estimates. None of the parts involved is built. The covered-by column gives
the rule that the part must follow when it is built, and the build order step
that builds it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 25 9 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - 1
     - The CLK pin of a logic cell has no timing constraint, although CLK ends
       evaluation. Take SAE 600 ps after CLK rises, a driver delay of 120 ps,
       a literal hold of 50 ps and CLK high for 610 ps. The literals fall at
       730 ps and meet their hold, but the cell's CLK falls 10 ps after SAE
       and the equaliser removes the differential before the amplifier has
       resolved it. In the same way, CLK that reaches a cell 200 ps after the
       drivers leaves precharge on when REF rises.
     - high
     - None in the plan. Its constraints cover the literals, REF and D only,
       and its timing rules ask only that SAE rise while CLK is high (section
       Timing rules at the cell boundary). Note that our amplifier stays on
       the bit-lines after SAE, unlike the isolated amplifier in the module
       generator paper, section 2.
     - Not built yet
     - Rule: the CLK pin of each logic cell is characterised for its rise
       before REF, its fall after SAE and the least low time that precharge
       needs. The limits go into Liberty or the block SDC, and the constraint
       bench simulates them again. Build order step 5 (cl_sa_or2_1 and the
       constraint bench) and step 7 (the other logic cells).
   * - 2
     - Setup of the literals and REF to SAE is found by bisection on a
       correct decision without mismatch, so it can end where the
       differential is a few millivolts. A far cell whose REF arrives 30 ps
       after the REF at cl_satim_1 then sees SAE early, with perhaps 10 mV
       on its bit-lines, below the offset of the input pair.
     - high
     - None in the plan. It does not say what decides a constraint point
       (section Characterisation), and its constraint bench only asks for a
       correct result at the value and a failure 30 % short of it (section
       Benches and studies).
     - Not built yet
     - Rule: setup is the time the differential needs to reach the stated
       sense voltage with the right sign, and the constraint bench uses the
       same criterion. Build order step 5 (cl_sa_or2_1 and the constraint
       bench).
   * - 3
     - The sense bench measures with a loaded cl_satim_1, whose slower SAE
       gives the bit-lines more time. A group of one or two cells has a
       lightly loaded SAE buffer that switches earlier, perhaps by 20 ps.
       This is comparable with the margin that the "satim cut to one leg"
       fault has to remove, so the bench can pass both a weak group and the
       fault.
     - medium
     - None in the plan. Its sense bench runs with a loaded cl_satim_1 and a
       real SAE fanout only (section Benches and studies).
     - Not built yet
     - Rule: the sense row runs with the smallest allowed SAE load (one cell
       and a short wire) as well as with the full load, and N is chosen from
       the worse result. Build order step 4 (cl_satim_1 and its legs study)
       and step 5 (the sense bench).
   * - 4
     - The StrongARM latch loses its pull-down when its input changes after
       the clock edge. With CLK held high after cl_sadff_1 has captured
       D = 1, D may legally fall. The input transistor under the low output
       turns off and that node floats while the opposite input transistor
       conducts. Hot, at sf and fs, where PMOS leakage exceeds the leakage of
       the off NMOS, the node rises, the latch regenerates to the new D and Q
       changes with no clock edge. Logic cells are exposed in the same way
       when a pass leg pulls BL to VSS after SAE.
     - high
     - None in the plan. The amplifier has no keeper (section Sense amplifier
       and output), and the timing rules let D and the rails move after SAE
       plus the hold time.
     - Not built yet
     - Rule: a weak always-on NMOS between the drains of the input pair, or
       an equivalent keeper, and a bench that changes the input after capture
       and holds the clock high for a long time, hot, at sf and fs. Build
       order step 6 (cl_sadff_1), and step 5 for the logic cells, whose
       amplifier is first built with cl_sa_or2_1.
