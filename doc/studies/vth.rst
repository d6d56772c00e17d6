Threshold study
===============

The reduced supply of clsense starts from the thresholds of the two devices
that the cells use, sg13_lv_nmos and sg13_lv_pmos, at the kit's five process
corners and three temperatures. This study measures them, derives a
provisional reduced supply and its two corners from the highest, and decides
the temperature of the slow one.

Method
------

Each device is swept in ngspice with its source and bulk at 0 V and its drain
50 mV from the source, so that it works in the linear region. The gate runs
from 0 to 1.2 V in 1 mV steps. The threshold is the gate voltage at which the
drain current reaches 100 nA times W/L (the constant-current method), found by
interpolating the logarithm of the current between the two steps around it.
The study sweeps the 1 um by 0.13 um reference device and every size that the
cells' schematics use, at mos_tt, mos_ss, mos_ff, mos_sf and mos_fs of the
kit's cornerMOSlv.lib, and at -40, 25 and 125 C.

As a second method, the threshold of the reference NMOS at mos_tt and 25 C is
extrapolated from the peak of its transconductance: the gate voltage there,
less the current over the transconductance, less half the drain voltage.

To find the slower temperature, the study simulates the clock arcs of both
drivers on their extracted netlists at mos_ss and 0.9 times the supply, at -40
and 125 C, at the input slew and load where the Verilog models take their
delays.

``python -m clsense.threshold`` does all of this, and ``make vth`` runs it and
copies its two results, studies/vth/thresholds.rst and studies/vth/result.toml,
over the committed ones. ``make`` runs it again into build/vth, and ``signoff``
compares both files with the committed ones.

Results
-------

The tables below are studies/vth/thresholds.rst as ``make vth`` wrote it at
commit a0acfda. It is included here unchanged.

.. include:: ../../studies/vth/thresholds.rst

The highest threshold is that of the narrowest PMOS at mos_ss and -40 C. The
thresholds fall with temperature at every corner, and the narrow devices sit up
to about 10 mV above the wide ones.

The two methods do not measure the same thing. A current of 100 nA times W/L
lies in weak inversion, so the extrapolated strong-inversion threshold is the
higher one, by about 95 mV. The plan uses the constant-current threshold, and
the comparison shows only that it lies where it should against the second
method. A unit test holds the difference between 50 and 150 mV.

Reduced supply
--------------

The provisional reduced supply is the highest threshold plus a headroom of
200 mV, rounded up to 10 mV. We chose the headroom so that the slow
reduced-supply corner, at 0.9 times the supply, still gives the highest
threshold about 120 mV of gate drive. The plan's first review round (finding
8) found that a headroom of 100 mV, which leaves about 30 mV at the slow
corner, lets about 8 % of columns tie or invert in the one-leg case.

This supply is a floor, and it is provisional. The column mismatch bench will
set the supply as the lowest at which a whole column still decides correctly
at 4 sigma, and signoff/pending holds a row until it does.

The supply is stated once, as the two corners in signoff/clsense.toml. A unit
test checks that those corners are the ones in studies/vth/result.toml.

Slow corner temperature
-----------------------

Near threshold the cold end is the slow one. At mos_ss and 0.9 times the
supply, every clock arc of both drivers is about twice as slow at -40 C as at
125 C, so the slow reduced-supply corner is at -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Use
   * - typ_0p77V_25C
     - tt
     - the reduced supply
     - 25 C
     - typical
   * - slow_0p693V_m40C
     - ss
     - 0.9 times the reduced supply
     - -40 C
     - slow

Checks
------

The unit tests in tests/test_threshold.py cover the study's own code:

- threshold extraction on synthetic exponential currents, including one that
  just reaches the target current at the last step and one that stops just
  short of it, which must fail,
- a current already past the target at 0 V, which must fail,
- the extrapolation on a synthetic linear-region curve,
- garbled, short and missing sweep output, which must fail,
- the pick of the highest threshold and of the slower temperature, with unequal
  values in both orders, and the rounding of the supply just at and just past a
  10 mV step.

Two more tests read the committed results. One checks the reduced-supply
corners of the configuration against the study. The other compares the
study's clock delays at the slow temperature with the characteriser's Liberty
file of the slow reduced-supply corner at the same point, within 2 %, which
are two separate ngspice runs with different windows and time steps.
