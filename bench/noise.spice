* noise.spice
*******************************************************************************
* noise.spice    Front-end noise in one static phase, DR estimate
*******************************************************************************
* ngspice has no periodic noise analysis, so the noise of one averaged
* output is an estimate. The deck writes the field-to-core gain curve, the
* core output noise spectrum from 10 Hz up and the integrated noise of every
* contributor. The post script tools/noise_estimate.tcl takes the white part
* of it and the flicker part above half the chop frequency (chopping removes
* the flicker noise below), refers it by the settled gain, adds the kT/C of
* Cs and averages 64 samples.

.include $ROOT/bench/hall_plate.spice
.include $ROOT/spice/spin_matrix.spice
.include $ROOT/spice/ccia.spice
.include $ROOT/spice/averager.spice
.include $ROOT/spice/plate_loop.spice
.include $ROOT/spice/loop_drive.spice
.include $ROOT/spice/pudspin.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
vbf bfield 0 dc 0 ac 1
btk tk 0 v = temper

* state 0, chop 0, averager sampling, loop code 0 and its integrator preset
von on 0 {vdd}
voff off 0 0
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate
xdut vdd 0 iref c0 c1 c2 c3 c4 c5 c6 c7 outp outn
+ on off off off off off off off  off off off off on off off off
+ off off on off off off off off  off off off off off off on off
+ off off on on off off off off on off off off off off on on pudspin
cloadp outp 0 2p
cloadn outn 0 2p

* DC hold of the virtual grounds, standing in for the reset that sets them
* on the chip. Without it the operating point can take the state with the
* inputs near the rail, which only reset rules out. The resistors are
* noiseless and far above the Cin impedance at the chop frequency.
rhold_a xdut.xccia.vga xdut.vcm_gain 1g noisy=0
rhold_b xdut.xccia.vgb xdut.vcm_gain 1g noisy=0

.control
op
let kelvin = 273.15 + v(tk)
print kelvin

ac dec 40 10 100meg
let gain = mag(v(xdut.core_p, xdut.core_n))
meas ac gain_31k_v_per_t find gain at=31.25k
meas ac gain_flat find gain at=2k
meas ac fc_hz when gain=0.7071*gain_flat fall=last
wrdata noise_gain.txt gain

* White noise is sampled from DC up, so the band starts well below the
* 62.5 kHz sample rate. Per-contributor totals need one point a summary.
* This analysis runs first, so that its plots are noise1 and noise2.
noise v(xdut.core_p, xdut.core_n) vbf dec 20 10 100meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_contributors.txt
let onoise_total_v = onoise_total
print onoise_total_v

* flicker noise above half the chop frequency is not cancelled between
* neighbouring samples
noise v(xdut.core_p, xdut.core_n) vbf dec 20 15.625k 100meg 1
setplot noise4
print all > noise_contributors_high.txt

noise v(xdut.core_p, xdut.core_n) vbf lin 1 31.25k 31.25k
let density_nt = 1e9 * inoise_spectrum
print density_nt
.endc
.end
