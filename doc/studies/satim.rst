Satim legs study
================

cl_satim_1 makes SAE from REF. A replica bit-line (rbl) is precharged through a
PMOS while REF is low and discharged through one leg gated by REF, and the SAE
buffer, an inverter of two fingers, turns its fall into the rise of SAE. Each
dummy leg is an NMOS as wide as a column's literal leg (0.60 um by 0.13 um)
with its gate at VSS, which adds the junction and overlap capacitance of one leg
to rbl. This study measures how
the REF to SAE delay grows with the number of dummy legs, and whether it grows
in equal steps.

Method
------

The variants have 1 to 8 dummy legs. ``python -m clsense.satim variants``
writes the schematic of each one from cl_satim_1's own, with its dummy legs
written N times, and draws it with cl_satim_1's placement plan, which counts
the dummy legs in the schematic. The variants are therefore never read back
from a layout, and the variant with three legs is cl_satim_1 itself. ``signoff
extract`` extracts them on a configuration that the same command writes into
build/satim.

``python -m clsense.satim run`` drives all eight extracted variants from one
REF ramp in one ngspice run at each of the four corners below. REF rises at
the first slew of the corner's index, 18.6 ps (20 to 80 %) and 96.6 ps at
slow_0p693V_m40C, so that the step of each leg is the replica's own and not
the time that the leg takes to turn on along a slow ramp. Each SAE drives 46.8 fF, the stated fanout of eight amplifiers at about
6 fF of gate and wire each. The delay is taken between the 50 % points of REF
and SAE, and a least-squares line is fitted to the eight delays of each
corner. We call the delay linear in the leg count when no delay lies further
from the line than a quarter of the delay per leg, so that the delays of
neighbouring counts can never overlap. The settings are in
studies/satim/study.toml.

``make`` runs the study into build/satim, together with its plot
(build/satim/legs.svg, delay against legs at each corner with the fitted
line), and ``signoff`` compares the two results with the committed ones.
``make satim`` copies studies/satim/result.toml and studies/satim/legs.rst over
the committed ones.

Results
-------

The tables below are studies/satim/legs.rst as ``make satim`` wrote it at
commit 60718f7. It is included here unchanged.

.. include:: ../../studies/satim/legs.rst

.. figure:: ../../build/satim/legs.svg

   REF to SAE delay against dummy legs at each corner, with the fitted line.
   ``make`` draws it into build/satim, and it is not committed.

The delay is linear at every corner, with the largest residual at 0.20 to 0.22
of the delay per leg. The steps alternate between a long and a short one (3.1
and 1.6 ps at typ_1p20V_25C). The legs share their diffusion regions in one
strip, so a leg that brings the count to an even number adds a new drain region
on rbl, while the next one shares that region and adds only its overlap and
its side of the region. The line through both kinds of step is what the
residual measures.

The step per leg grows from 2.4 ps at typ_1p20V_25C to 39 ps at
slow_0p693V_m40C, sixteen times as much, while the whole delay grows eleven
times. Both follow the leg's current, which is what the replica is there to
track.

Hand calculation
----------------

At typ_1p20V_25C the step per leg is compared with the time that one leg's
charge takes to leave rbl at the leg's current, between the variants with 1
and 8 legs. Three figures come from short runs of the extracted variants with
rbl held by a voltage source and REF at VDD:

- the detector threshold, where the SAE buffer's output equals its input in a
  DC sweep of rbl,
- the charge that one dummy leg adds, from rbl pulled from VDD to the threshold
  in 100 ps, as the difference between the two variants over 7 legs (the leg's
  own current and the buffer's gate are the same in both, so they cancel),
- the leg's current over the swing from VDD to the threshold, as the harmonic
  mean of the DC sweep, which is the current at which a constant capacitance
  takes the same time to cross the swing.

The step is then the capacitance of one leg times the swing over the current,
0.484 fF times 588 mV over 218.9 uA, or 1.30 ps. This models the fall of rbl to
the detector threshold, and the study measures that fall in the same runs as
the delays. Its step is 1.30 ps, so the two agree within 1 %.

The step of SAE is 1.83 times the step of rbl at the threshold. The SAE buffer
drives its full load from a slowly falling input, so SAE reaches 50 % only
after rbl has fallen well below the DC threshold, where the leg carries less
current. Each leg's charge therefore costs SAE more time than it costs rbl at
the threshold. The SAE delays themselves are compared with a second simulation
in the unit tests. At every corner, the study's delay with three legs agrees
within 1 % with the REF to SAE delay that the characteriser wrote into the
committed Liberty file at the same slew and load.

Choice of N
-----------

Each dummy leg widens the cell by one column of 0.51 um. The variants need
6 sites with one leg, 7 with two, 8 with three and 9 with four, and
sg13g2_dlygate4sd3_1 has 9 sites (16.330 um2). cl_satim_1 therefore has three
dummy legs, the most that leave it smaller than its kit pair, so that SAE comes
as late as that area allows. The sense bench will decide whether the
differential of the slowest column has passed the sense voltage by then at
every corner, with the heaviest and the lightest SAE load. Until it does, the
count is provisional and signoff/pending says so.
