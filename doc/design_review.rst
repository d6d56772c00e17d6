Design review
=============

The clsense architecture went through four rounds of review (Design review
of the plan), the first three before the cells that the findings concern were
built. For each
finding this page gives the failing case, the change made to the plan, and the
test that shows the change works, or the build order step that will add it.
The third round changed some of the earlier fixes again, so the clsense
architecture, not this page, holds the rules as they now stand. At the time of
writing the row frame, the layout flow, the drivers, cl_satim_1, the threshold
and satim studies and the first logic cell, cl_sa_or2_1, with its sense and
offset benches and three planted faults, are built.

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
     - Built in cl_sa_or2_1 (XN_REF on REF)
     - The sense bench's vector 1 (all inputs low), in which the B_N pins take
       the REF rail itself, so the literal arrives exactly with REF at every
       corner. The literal-to-REF data checks of the routed blocks come with
       build order step 8 (mapper and adr4).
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
     - Built for cl_sa_or2_1
     - ``signoff run`` logic on cl_sa_or2_1 with the vector list of its
       [[cell]] entry in signoff/clsense.toml, which passes at all five
       corners. The constraint bench follows in build order step 5, and steps
       6 and 7 add the vectors of the other logic cells.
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
     - Built, with misses listed in signoff/pending
     - The sense rows (sense, sense_reduced, sense_decision) and the offset
       rows (offset_mean, offset_sigma). The MOS capacitor on VG turned out
       to need 0.60 um by 0.30 um, much less than the 5 to 10 fF of the fix,
       because a larger one lets BL, BL_N and VG share their charge until the
       differential is gone (doc/cells.rst, section Sense-amplifier column).
   * - 8
     - Reduced supply taken as 0.57 V plus 100 mV. At 0.603 V, ss and -40 C
       the reference and leg currents are equal at a threshold offset of
       34 mV, which is 1.4 sigma of their combined mismatch. About 8 % of
       columns then tie or invert in the one-leg case.
     - medium
     - The reduced supply is the lowest at which a mismatch bench of the
       whole column decides correctly at 4 sigma at the slow reduced-supply
       corner (section Supplies and corners).
     - Fixed in the plan. The provisional supply of the threshold study
       (doc/studies/vth.rst) is built, the bench is not.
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
     - Built, but no longer caught
     - tests/faults/reference_leg_1w.patch, whose [[fault]] entry names the
       sense row. Since the literal legs were lengthened the row stays above
       the sense voltage with the fault, and signoff/pending lists it (Found
       in the built cells, row 3).
   * - 10
     - Planted fault "VG left open". VG starts at 243 mV from leakage and
       still reaches 121 mV in cycle 1, so a one-cycle bench passes. In
       cycles 2 to 4 VG sits at 0.64 to 0.68 V and the differential lies
       between -19 mV and +15 mV.
     - medium
     - The sense bench starts from the DC operating point, runs three cycles
       and reports the third. The fault names the sense row (section Planted
       faults).
     - Built
     - tests/faults/vg_left_open.patch, whose [[fault]] entry names the sense
       row. The sense bench starts from the DC operating point and reports
       the third of three cycles.

The first review did not check the "satim cut to one leg" fault, because no
design of cl_satim_1 existed to work on. It did not look at the layout of any
cell or at ``signoff run`` itself. It found no fault in the area of
cl_sa_or2_1 (about 30 transistors in about 21 sites against 34 for its kit
pair, with Magic devices abutted at a 0.51 µm pitch) or of cl_drv_1 (about 9
sites against 10), in the leakage of a 0.6 µm leg at ff, 1.32 V and 125 C
(4 nA), or in how the replica tracks the driver delay across corners (SAE
delay over literal delay 2.1 to 2.2). We expect one area miss. With three or
more dummy legs cl_satim_1 will be larger than sg13g2_dlygate4sd3_1
(16.330 µm²), and the area report will list it. As built, cl_satim_1 has
three dummy legs in 8 sites (14.515 µm²), and it would reach the kit cell's
9 sites with four (doc/studies/satim.rst).

Second review
-------------

The second round has eight items. Four are cases found by reading the plan
again against the requirements, and four are questions that came up while the
first cells were built. None of them was simulated, so the numbers are
estimates. The plan has been changed for every item, and the fix column names
the section of the clsense architecture that now carries the change. None of
the parts involved is built.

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
       evaluation. Take SAE 600 ps after CLK rises and CLK high for 610 ps.
       The cell's precharge then starts 10 ps after SAE, and the equaliser
       removes the differential before the amplifier has resolved it. If CLK
       reaches a cell 200 ps late, precharge is still on when REF rises.
     - high
     - A timing rule now bounds the CLK pin. CLK must rise at least one setup
       time before REF and fall at least one hold time after SAE (section
       Timing rules at the cell boundary). The characteriser measures both
       limits and the least CLK low time, and writes them to Liberty
       (section Characterisation).
     - Fixed in the plan, not built yet
     - The constraint bench, which simulates every CLK limit again at one
       point. Build order step 5 (cl_sa_or2_1 and the constraint bench), and
       steps 6 and 7 for the other logic cells.
   * - 2
     - Setup of the literals and REF to SAE is found by bisection on a correct
       decision without mismatch, so it can end where the differential is a
       few millivolts. A far cell whose REF comes 30 ps late then has about
       10 mV on its bit-lines at SAE, against a 4 sigma offset of about
       40 mV.
     - high
     - Setup was redefined as the point at which the differential at SAE
       has reached the stated sense voltage, with the right sign, in
       characterisation and in the constraint bench alike (section
       Characterisation). The third round has since replaced this criterion
       with a check of the resolved output against an opposing offset, which
       that section now describes.
     - Fixed in the plan, not built yet
     - Characterisation of cl_sa_or2_1 and the constraint bench, both with the
       same criterion, build order step 5.
   * - 3
     - The sense bench measures with a fully loaded cl_satim_1, whose slower
       SAE gives the bit-lines more time. A group of one cell has a lightly
       loaded SAE buffer that fires perhaps 20 ps earlier. That is about the
       margin that the "satim cut to one leg" fault removes, so the bench can
       pass both a weak group and the fault.
     - medium
     - The sense row runs with the heaviest SAE load and again with the
       lightest (one cell on a short wire), and N of cl_satim_1 is taken from
       the worse of the two (sections Cells and Benches and studies).
     - Built
     - The sense rows run every vector with eight cells on SAE and with one
       cell on 2 fF of wire. The differential hardly moves with the time of
       SAE, so the satim fault is not caught and sets no leg count
       (signoff/pending).
   * - 4
     - The StrongARM latch loses its pull-down when its input changes after
       the decision. With CLK held high after cl_sadff_1 has captured D = 1,
       D may legally fall. The input transistor under the low output turns
       off and that node floats. Hot, at sf and fs, where PMOS leakage exceeds
       the leakage of the off NMOS, the node rises until the latch flips, and
       Q changes with no clock edge. Logic cells are exposed in the same way
       when a pass leg pulls BL to VSS after SAE.
     - high
     - The amplifier gets a keeper, a weak NMOS between the drains of the
       input pair with its gate always on. The low side then still reaches
       the tail through the other input device (section Sense amplifier and
       output).
     - Fixed in the plan, not built yet
     - The hold-high bench on cl_sadff_1 and a pass-leg cell. The input
       changes after capture and CLK and SAE stay high for 1 µs, at mos_sf
       and mos_fs, 1.32 V and 125 C. Build order step 6 (cl_sa_andn2_1 and
       cl_sadff_1). The amplifier carries the keeper from step 5
       (cl_sa_or2_1) on.
   * - 5
     - The drivers' rails fall one driver delay after CLK falls. For that
       time a conducting leg works against the precharge devices and the VG
       controller at the start of every precharge, although the rules said
       that literals are low whenever CLK is low.
     - low
     - The rule now lets literals and REF fall up to one driver delay after
       CLK (section Timing rules at the cell boundary). The overlap costs
       energy but no decision, and each logic cell's least CLK low time
       includes the driver delay, so the full precharge still fits after the
       rails have fallen (section The column).
     - Built in the sense bench, the low time not yet
     - The sense bench drives every rail from cl_drv_1 with its real fall.
       It runs at a fixed CLK low time (1.5 ns at 1.2 V, 15 ns at the reduced
       supply) until the least CLK low time is characterised in build order
       step 5 (constraints).
   * - 6
     - A driver fed by the previous stage moves its rail after that stage's
       SAE, while the CLK of the cells that it feeds may still be high. A
       literal can therefore change during evaluation, which the rules did
       not allow.
     - medium
     - After SAE plus the hold time a literal may change once more while CLK
       is high, and Y must not move when it does (section Timing rules at the
       cell boundary).
     - Fixed in the plan, not built yet
     - The vector list of every logic cell contains such a late change,
       from build order step 5 (cl_sa_or2_1) to step 7. The hold-high bench
       of step 6 covers it as well.
   * - 7
     - The characterisation budget of 15 minutes on 2 cores holds about
       2,000 transients, which is about 45 for each cell and corner. Two
       5 by 5 tables with their constraints need more than that.
     - medium
     - Constraints were to be found by sweeping several skews in one
       transient, since every cycle starts from precharge, and then by a
       narrower second sweep. The drivers' characterisation measures the real
       cost, and the budget is written from it (sections Characterisation and
       Sign-off and CI). The third round has since replaced the multi-cycle
       sweeps with bisection, because a longer transient saves only the
       start-up time.
     - Fixed in the plan, not built yet
     - The time and transient count that CI prints, from build order step 2
       (the drivers' characterisation). The budget is set in step 5, from the
       measured cost of cl_sa_or2_1.
   * - 8
     - The hold-high bench of case 4 needs hot sf and fs corners, which the
       corner table did not have. The offset bench also used 3 sigma and the
       column mismatch bench 4 sigma, with no reason for the difference.
     - low
     - The hold-high bench gets two corners of its own, mos_sf and mos_fs at
       1.32 V and 125 C, which have no Liberty. Both mismatch benches use
       4 sigma. Mismatch is fixed for each column, so a column outside the
       margin is wrong in every cycle, and at 3 sigma about a quarter of the
       blocks of a hundred columns would fail (section Supplies and
       corners).
     - Fixed in the plan, not built yet
     - The hold-high bench in build order step 6 (cl_sa_andn2_1 and
       cl_sadff_1), and the offset bench in step 5 (cl_sa_or2_1).

The same round also made cells leave Metal2 free, because the platform routes
Metal2 vertically over the rows, and the horizontal Metal2 of the drivers as
first drawn cut 73 % of those tracks over cl_drv_1 and 96 % over cl_drv_2
(section Layout generation). A short vertical Metal2 stub is the only
exception, allowed where a cell cannot be drawn otherwise and listed in the
datasheet with the tracks that it cuts. Both drivers have since been redrawn
with no Metal2 at all, as the cell datasheet describes.

Third review
------------

The third round gave the plan, as the second round had left it, to one
reviewer who had no part in it. It ran short ngspice experiments on a
stand-in column and StrongARM latch, so its numbers are indicative. Faults 2
to 4 concern the constraints, the characterisation budget and the column
mismatch bench, which come with the next part of build order step 5.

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
     - The offset budget counted only the input pair. A cross-coupled NMOS
       of 0.5 um by 0.13 um refers its threshold shift to the input almost
       one to one, and a keeper adds to it, so 4 sigma is about 97 mV
       against a one-leg differential of about 50 mV.
     - high
     - The offset bench mismatches every device of the amplifier, keeper
       included. The latch devices get gate area, the keeper is long and
       narrow, and the bit-line swing is sized for the resulting sense
       voltage (section Sense amplifier and output).
     - Built, with misses listed in signoff/pending
     - The offset rows on every device of the extracted cell, and the sense
       rows against the stated sense voltage of 100 mV. The cross-coupled
       NMOS are 0.95 um by 0.30 um and the keeper 0.20 um by 1.33 um.
   * - 2
     - The differential at the SAE crossing overstates the margin near a
       hold time, because the reference leg goes on pulling BL_N while the
       amplifier integrates.
     - medium
     - Every constraint is judged on the resolved output against an
       opposing offset equal to the sense voltage (section
       Characterisation).
     - Fixed in the plan, not built yet
     - Characterisation and the constraint bench, build order step 5.
   * - 3
     - Several skews in one transient save only start-up time, so the
       budget of about 45 transients a cell and corner does not hold.
     - high
     - Constraints by bisection at one clock slew, and the budget written
       from the first logic cell's measured cost.
     - The cost is measured (doc/cells.rst), the budget is not written yet
     - The characterisation time that CI prints, build order step 5.
   * - 4
     - A common mode 0.15 V above the slow threshold forces the reduced
       supply to 0.81 V or more, while the stand-in column decided at
       0.68 V.
     - medium
     - A bench criterion replaces the rule: the amplifier and the NAND
       latch resolve within the CLK high time with the opposing offset
       applied.
     - Fixed in the plan, not built yet
     - The column mismatch bench and the sense rows at the reduced supply,
       build order step 5.
   * - 5
     - Correct decisions of 30 fixed-seed samples cannot show a 4 sigma
       failure rate.
     - medium
     - In each sample a search finds the differential at which the decision
       flips, and 4 sigma is stated from the samples' mean and spread.
     - Built for the offset bench
     - benches/offset.py bisects V(BL_N) - V(BL) in each of 30 samples from
       both previous values of Y, and the offset_mean and offset_sigma rows
       hold the result. The column mismatch bench follows in build order
       step 5.

Fourth review
-------------

The fourth round read the plan against the cells as first built. This page
gives only the finding that the layout has answered so far.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 25 9 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - 5
     - x2 and out2 carried 0.43 and 0.60 fF more wiring than x1 and out1, so
       the extracted cl_sa_or2_1 flipped near +100 mV.
     - high
     - Two mirror halves about the keeper.
     - Built
     - The offset_centre row and the column bench.

Found in the built cells
------------------------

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
     - Under mismatch, a literal rising with REF lost the one-leg race on
       loaded rails.
     - high
     - Literal legs 0.26 um long, whose lower threshold leads the
       reference leg.
     - Built
     - The column_decision_samples and sense_loaded rows.
   * - 2
     - The datasheet said the differential holds while CLK is high. Leakage
       drains it at hot, fast corners.
     - low
     - SAE must come from cl_satim_1 on the group's REF rail.
     - Datasheet changed
     - None. The sense and column benches fire SAE from cl_satim_1.
   * - 3
     - A reference leg at 1 W still loses the one-leg race to the literal
       legs' lower threshold, so the sense row misses it.
     - low
     - None. Three attempts to let the width ratio lead lost decisions.
     - Open
     - The faults check.
   * - 4
     - At the slow corner, loaded rails and a heavy Y kept the old Y after
       4 ns of evaluation. The datasheet set no CLK high time.
     - low
     - The datasheet states it.
     - Datasheet changed
     - None. CLK's characterisation is not built.
