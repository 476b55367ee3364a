* noise.spice
*******************************************************************************
* noise.spice    Front-end noise in one static phase, DR estimate
*******************************************************************************
* ngspice has no periodic noise analysis, so the noise of one averaged
* output is an estimate: the input-referred white density at the chop
* frequency times the noise bandwidth of the core, aliased into each of the
* 64 independent samples, plus the kT/C of Cs, then averaged.

.include $ROOT/bench/hall_plate.spice
.include $ROOT/spice/spin_matrix.spice
.include $ROOT/spice/ccia.spice
.include $ROOT/spice/averager.spice
.include $ROOT/spice/pudspin.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
vbf bfield 0 dc 0 ac 1

* state 0, chop 0, averager sampling
von on 0 {vdd}
voff off 0 0
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate
xdut vdd 0 iref c0 c1 c2 c3 c4 c5 c6 c7 outp outn
+ on off off off off off off off  off off off off on off off off
+ off off on off off off off off  off off off off off off on off
+ off off on on on off off pudspin
cloadp outp 0 2p
cloadn outn 0 2p

.control
op
ac dec 40 100 100meg
let gain = mag(v(xdut.core_p, xdut.core_n))
meas ac gain_mid find gain at=31.25k
let gain_rel2 = (gain / gain_mid)^2
let enbw = integ(gain_rel2)
let enbw_khz = enbw[length(enbw) - 1] / 1000
meas ac fc_hz when gain=0.7071*gain_mid fall=last

noise v(xdut.core_p, xdut.core_n) vbf dec 20 1k 10meg
setplot noise1
meas noise density_t find inoise_spectrum at=31.25k
let sample_front_t = density_t * sqrt(enbw_khz * 1000)
* kT/C of Cs, 4 units of 53 fF a side, differential, referred to the field
let boltzmann = 1.380649e-23
let kelvin = 273.15 + 105
let sample_ktc_t = sqrt(2 * boltzmann * kelvin / 212f) / 200 / 14m
let sample_t = sqrt(sample_front_t^2 + sample_ktc_t^2)
let averaged_t = sample_t / 8
let noise_averaged_ut = 1e6 * averaged_t
let dynamic_range_db = 20 * log10(0.04 / sqrt(2) / averaged_t)
let density_nt = 1e9 * density_t
let front_sample_ut = 1e6 * sample_front_t
let ktc_sample_ut = 1e6 * sample_ktc_t
let gain_v_per_t = gain_mid
echo "estimate: white density times noise bandwidth, 64 samples, plus kT/C"
print gain_v_per_t enbw_khz density_nt front_sample_ut ktc_sample_ut noise_averaged_ut dynamic_range_db
.endc
.end
