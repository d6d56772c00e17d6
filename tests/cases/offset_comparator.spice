* Ideal clocked comparator in the place of cl_sa_or2_1, with its flip point set apart for each previous Y
.param flip_high=0 flip_low=0
.subckt cl_sa_or2_1 A B_N CLK REF SAE Y VDD VSS
rbl BL VSS 1g
rbln BL_N VSS 1g

* Y before SAE rose, copied through a buffer so that Y is not loaded
b_copy copy VSS v = v(Y)
s_track before copy VSS SAE sae_low
c_before before VSS 10f

* Decision, passed to Y only while SAE is high
b_decide decision VSS v = (v(BL_N) - v(BL) > (v(before) > v(VDD)/2 ? flip_high : flip_low)) ? v(VDD) : 0
s_follow Y decision SAE VSS sae_high
c_y Y VSS 10f

* The hold opens well before Y follows, so that Y never feeds back within one pulse.
.model sae_low sw vt={-vdd/4} vh=0 ron=100 roff=1e12
.model sae_high sw vt={3*vdd/4} vh=0 ron=100 roff=1e12
.ends cl_sa_or2_1
