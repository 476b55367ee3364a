* hall_plate.spice
*******************************************************************************
* hall_plate.spice    Bench model of the eight-contact Hall plate
*******************************************************************************
* The Hall term in lead k is (S*B/4)*(I(k-2) - I(k+2)), with I(k) the current
* that contact k drives into the plate. It appears only across a sense pair
* and is anti-reciprocal. r01 is raised by 2.8 Ohm so that state 0 reads
* 5 mT of raw offset at 100 uA. In a mismatch run (MC_MM_SWITCH = 1) every
* ring resistor takes its own seeded error of 0.025 %, a 5 mT spread.
*
* real = 1 is a plate of the kit's n-well resistor (sky130_fd_pr__res_generic_nw,
* which the combined models call rnwell), so the ring follows the kit's
* resistor corners and temperature law, and its sensitivity falls by a1 per
* kelvin from 27 C. Both rings are always present: the one not selected is
* a million times the other's resistance, which moves no contact by more
* than a microvolt. The n-well sizes are in microns without a suffix,
* because the kit's models set scale=1u and take the width correction in
* microns too.

.subckt hall_plate c0 c1 c2 c3 c4 c5 c6 c7 bfield vss
+ sens=140 rring=4k roffset=2.8 sigma=2.5e-4 real=0 a1=-400e-6
+ wnw=10 lnw=23.5294
.param sens_t = {sens * (1 + real * a1 * (temper - 27))}
.param ideal  = {real > 0.5 ? 1e6 : 1}
.param well   = {real > 0.5 ? 1 : 1e6}

* contact leads, current sense
vi0 c0 h0 0
vi1 c1 h1 0
vi2 c2 h2 0
vi3 c3 h3 0
vi4 c4 h4 0
vi5 c5 h5 0
vi6 c6 h6 0
vi7 c7 h7 0

* Hall sources
bh0 h0 n0 v = {sens_t/4} * v(bfield, vss) * (i(vi6) - i(vi2))
bh1 h1 n1 v = {sens_t/4} * v(bfield, vss) * (i(vi7) - i(vi3))
bh2 h2 n2 v = {sens_t/4} * v(bfield, vss) * (i(vi0) - i(vi4))
bh3 h3 n3 v = {sens_t/4} * v(bfield, vss) * (i(vi1) - i(vi5))
bh4 h4 n4 v = {sens_t/4} * v(bfield, vss) * (i(vi2) - i(vi6))
bh5 h5 n5 v = {sens_t/4} * v(bfield, vss) * (i(vi3) - i(vi7))
bh6 h6 n6 v = {sens_t/4} * v(bfield, vss) * (i(vi4) - i(vi0))
bh7 h7 n7 v = {sens_t/4} * v(bfield, vss) * (i(vi5) - i(vi1))

* ring, specification plate
r01 n0 n1 r = {ideal * (rring + roffset) * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
r12 n1 n2 r = {ideal * rring * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
r23 n2 n3 r = {ideal * rring * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
r34 n3 n4 r = {ideal * rring * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
r45 n4 n5 r = {ideal * rring * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
r56 n5 n6 r = {ideal * rring * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
r67 n6 n7 r = {ideal * rring * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
r70 n7 n0 r = {ideal * rring * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}

* ring, real plate
rw01 n0 n1 rnwell w = {wnw} l = {well * lnw * (1 + roffset/rring) * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
rw12 n1 n2 rnwell w = {wnw} l = {well * lnw * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
rw23 n2 n3 rnwell w = {wnw} l = {well * lnw * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
rw34 n3 n4 rnwell w = {wnw} l = {well * lnw * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
rw45 n4 n5 rnwell w = {wnw} l = {well * lnw * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
rw56 n5 n6 rnwell w = {wnw} l = {well * lnw * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
rw67 n6 n7 rnwell w = {wnw} l = {well * lnw * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}
rw70 n7 n0 rnwell w = {wnw} l = {well * lnw * (1 + MC_MM_SWITCH * agauss(0, sigma, 1))}

* contact capacitance
cc0 c0 vss 0.2p
cc1 c1 vss 0.2p
cc2 c2 vss 0.2p
cc3 c3 vss 0.2p
cc4 c4 vss 0.2p
cc5 c5 vss 0.2p
cc6 c6 vss 0.2p
cc7 c7 vss 0.2p
.ends hall_plate
