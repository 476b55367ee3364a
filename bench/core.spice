core: settling of the extracted core at the end of a chop half-period
*******************************************************************************
* core.spice    Core settling error, 40 mT input, averager sampling load
*******************************************************************************
* The plate is the eight-contact bench model in state 0, biased by the
* channel's own plate source and sensed through spin-matrix switches, so the
* core sees the real 8 kOhm source, the contact capacitance and the switch
* charge at every chop edge.

.include $ROOT/bench/hall_plate.spice

.param bfield = 0.04
.param th     = 16u
.param tstart = 20u

* The figure moves by about 0.01 % between reltol 1e-3 and 1e-5 at
* slow_hot, so the deck runs at 1e-4. Bypass stays off, because it breaks
* charge conservation on the virtual grounds.
.option bypass=0 reltol=1e-4

*------------------------------------------------------------------------------
* Supply, reference and bias
*------------------------------------------------------------------------------

vdd  vdd  0 {vdd}
iref vdd  iref 10u
rref vdd  iref 10meg

xbias iref vbp_plate vbpc_plate ib_gain ib_avg vcm_gain vcm_avg vdd 0 bias_gen
xsrc  vbp_plate vbpc_plate bias vdd plate_source

*------------------------------------------------------------------------------
* Plate in state 0
*------------------------------------------------------------------------------

vbf bfield 0 {bfield}
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate

xbias_in  bias c0 gon gon_b vdd 0 tgate_bias
xbias_out c4 0 gon gon_b vdd 0 tgate

* sense roles: sense_p on c2 in h = 0 and on c6 in h = 1, and both sense
* lines on c2 during reset, so the core leaves reset at zero input
xsp_c2 c2 sense_p gh0 gh0_b vdd 0 tgate_sense
xsn_c6 c6 sense_n gh0 gh0_b vdd 0 tgate_sense
xsp_c6 c6 sense_p gh1 gh1_b vdd 0 tgate_sense
xsn_c2 c2 sense_n gh1 gh1_b vdd 0 tgate_sense
xsp_r  c2 sense_p grs grs_b vdd 0 tgate_sense
xsn_r  c2 sense_n grs grs_b vdd 0 tgate_sense

*------------------------------------------------------------------------------
* Core and sampling load
*------------------------------------------------------------------------------

xdut sense_p sense_n outp outn gchop_s gchop_s_b gchop_x gchop_x_b greset greset_b
+ gbridge1 gbridge1_b gbridge2 gbridge2_b ib_gain vcm_gain vdd 0 ccia

* estimated wiring from the core to the averager
cw_outp outp 0 80f
cw_outn outn 0 80f

* averager input: Cs of 4 units a side, bottom-plate sampled, and the
* transfer switches into the averager's virtual grounds at vcm_avg
xs1p  outp sap gs1 gs1_b vdd 0 tgate_mid
xs1n  outn san gs1 gs1_b vdd 0 tgate_mid
xcsp  tap sap sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
xcsn  tan san sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
xs1ep tap vcm_avg gs1e gs1e_b vdd 0 tgate_sample
xs1en tan vcm_avg gs1e gs1e_b vdd 0 tgate_sample
xs2s  sap san gs2 gs2_b vdd 0 tgate_mid
xs2p  tap vcm_avg gs2 gs2_b vdd 0 tgate_sample
xs2n  tan vcm_avg gs2 gs2_b vdd 0 tgate_sample

*------------------------------------------------------------------------------
* Control lines, one driver each
*------------------------------------------------------------------------------

* Half-period k starts at tstart + k*th. The first one has h = 1. Within
* it, s1e opens at 0, s1 and the sense roles at 1 us, the new sense roles,
* the output chopper and s2 close at 2 us, s2 opens at 3 us and s1 and s1e
* close at 4 us. Reset ends at 1 us, with both sense lines on c2.
vrst  rst  0 pulse({vdd} 0 {tstart + 1u} 2n 2n 1 2)
vh1   h1   0 pulse(0 {vdd} {tstart + 2u} 2n 2n {th - 1u} {2 * th})
vh0   h0   0 pulse(0 {vdd} {tstart + th + 2u} 2n 2n {th - 1u} {2 * th})
vchop chop 0 pulse(0 {vdd} {tstart + 2u} 2n 2n {th - 4n} {2 * th})
vs1   s1   0 pulse({vdd} 0 {tstart + 1u} 2n 2n 3u {th})
vs1e  s1e  0 pulse({vdd} 0 {tstart} 2n 2n 4u {th})
vs2   s2   0 pulse(0 {vdd} {tstart + 2u} 2n 2n 1u {th})
von   on   0 {vdd}
voff  off  0 0

xd_on      on   gon      gon_b      vdd 0 driver
xd_h0      h0   gh0      gh0_b      vdd 0 driver
xd_h1      h1   gh1      gh1_b      vdd 0 driver
xd_rs      rst  grs      grs_b      vdd 0 driver
xd_reset   rst  greset   greset_b   vdd 0 driver
xd_bridge1 off  gbridge1 gbridge1_b vdd 0 driver
xd_bridge2 on   gbridge2 gbridge2_b vdd 0 driver
xd_s1      s1   gs1      gs1_b      vdd 0 driver
xd_s1e     s1e  gs1e     gs1e_b     vdd 0 driver
xd_s2      s2   gs2      gs2_b      vdd 0 driver

* two-phase output chopper: each phase has its own driver
xi_chop    chop chop_n vdd 0 inverter
xd_chop_x  chop   gchop_x gchop_x_b vdd 0 driver
xd_chop_s  chop_n gchop_s gchop_s_b vdd 0 driver

*------------------------------------------------------------------------------
* Runs
*------------------------------------------------------------------------------

.save v(xdut.core_p) v(xdut.core_n)

* The step of the core output across the chop edge of half-period 6 is
* compared with the step of a run whose half-period is ten times longer.
* The long run's level at 16 us is extrapolated back from 60 us and 150 us
* into its half-period, which removes the pseudo-resistor droop (R Cf down
* to 5 ms when hot) that would otherwise read as a settling error.
.control
set noaskquit
option num_threads=1

let tstart = 20u
let th_short = 16u
let th_long = 160u

alterparam th = 16u
reset
tran 20n 150u 0 0.2u
let core = v(xdut.core_p) - v(xdut.core_n)
let t0 = tstart + 6 * th_short
let ta = t0 + 1.9u
let tb = t0 + th_short
meas tran short_before find core at=$&ta
meas tran short_after find core at=$&tb
let short_step = short_after - short_before
print short_step
set short_step = "$&short_step"

alterparam th = 160u
reset
tran 20n 530u 0 0.5u
let core = v(xdut.core_p) - v(xdut.core_n)
let t0 = tstart + 2 * th_long
let ta = t0 + 1.9u
let tc = t0 + 60u
let td = t0 + 150u
meas tran long_before find core at=$&ta
meas tran long_60 find core at=$&tc
meas tran long_150 find core at=$&td
let long_16 = long_60 - (long_150 - long_60) * (44 / 90)
let long_step = long_16 - long_before
print long_step

let settling_error_pct = 100 * abs($short_step - long_step) / abs(long_step)
print settling_error_pct
.endc

.end
