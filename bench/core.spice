core: settling of the extracted core at the end of a chop half-period
*******************************************************************************
* core.spice    Core settling error, 40 mT input, averager sampling load
*******************************************************************************
* The core is the only cell of the channel in this deck. The plate source,
* the bias generator and the drivers are bench sources with the output
* impedance of the cells they stand for, and the switches around the core
* are kit devices of the leaf cells' sizes. The spin matrix is reduced to
* the switches of state 0 and the averager to its sampling network into
* vcm_avg, because these are all that the core sees in a half-period.

.include $ROOT/bench/hall_plate.spice

.param bfield = 0.04
.param th     = 16u
.param tstart = 20u

* The figure moves by about 0.01 % between reltol 1e-3 and 1e-5 at
* slow_hot, so the deck runs at 1e-4. Bypass stays off, because it breaks
* charge conservation on the virtual grounds.
.option bypass=0 reltol=1e-4

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------

vdd vdd 0 {vdd}

* plate source, a cascoded PMOS mirror with 21 MOhm and 57 fF
iplate vdd  bias 100u
rplate vdd  bias 21meg
cplate bias 0    57f

* core bias, sunk by an L = 16 um NMOS mirror
iibias ibias 0 10u
ribias ibias 0 400meg

* Common-mode references, each from a tap of the kit resistor ladder
* (39 kOhm and 48 kOhm Thevenin) with its 30 um x 30 um MIM decoupling.
vvcm_gain vcm_gain_tap 0        {vdd * 5 / 18}
rvcm_gain vcm_gain_tap vcm_gain 39k
xvcm_gain vcm_gain     0        sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
vvcm_avg  vcm_avg_tap  0        {vdd / 2}
rvcm_avg  vcm_avg_tap  vcm_avg  48k
xvcm_avg  vcm_avg      0        sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

*------------------------------------------------------------------------------
* Plate in state 0
*------------------------------------------------------------------------------

vbf bfield 0 {bfield}
xplate c0 c1 c2 c3 c4 c5 c6 c7 bfield 0 hall_plate

* bias in, low threshold
xbias_in_p bias plate_on_b c0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8 nrd=0.00402777777777778 nrs=0.00402777777777778 sa=0 sb=0 sd=0
xbias_in_n bias plate_on   c0 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4  nf=2  ad=0.58  as=1.16 pd=4.58  ps=9.16 nrd=0.0725              nrs=0.0725              sa=0 sb=0 sd=0

* bias out
xbias_out_n c4 plate_on   0 0   sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0
xbias_out_p c4 plate_on_b 0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* Sense roles: sense_p on c2 in h = 0 and on c6 in h = 1, and both sense
* lines on c2 during reset, so the core leaves reset at zero input.
xsense_p_c2_n c2 h0            sense_p 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.0725  nrs=0.0725  sa=0 sb=0 sd=0
xsense_p_c2_p c2 h0_b          sense_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xsense_n_c6_n c6 h0            sense_n 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.0725  nrs=0.0725  sa=0 sb=0 sd=0
xsense_n_c6_p c6 h0_b          sense_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xsense_p_c6_n c6 h1            sense_p 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.0725  nrs=0.0725  sa=0 sb=0 sd=0
xsense_p_c6_p c6 h1_b          sense_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xsense_n_c2_n c2 h1            sense_n 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.0725  nrs=0.0725  sa=0 sb=0 sd=0
xsense_n_c2_p c2 h1_b          sense_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xsense_p_rs_n c2 sense_reset   sense_p 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.0725  nrs=0.0725  sa=0 sb=0 sd=0
xsense_p_rs_p c2 sense_reset_b sense_p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xsense_n_rs_n c2 sense_reset   sense_n 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  nrd=0.0725  nrs=0.0725  sa=0 sb=0 sd=0
xsense_n_rs_p c2 sense_reset_b sense_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* estimated wiring of the spin matrix
cw_bias   bias    0 60f
cw_sensep sense_p 0 150f
cw_sensen sense_n 0 150f

*------------------------------------------------------------------------------
* Core and sampling load
*------------------------------------------------------------------------------

xdut sense_p sense_n outp outn chop_s chop_s_b chop_x chop_x_b reset reset_b
+ bridge1 bridge1_b bridge2 bridge2_b ibias vcm_gain vdd 0 ccia

* estimated wiring from the core to the averager
cw_outp outp 0 80f
cw_outn outn 0 80f

* Cs, 4 units a side, bottom plates on sap and san
xcs_p1 tap sap sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcs_p2 tap sap sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcs_p3 tap sap sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcs_p4 tap sap sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcs_n1 tan san sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcs_n2 tan san sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcs_n3 tan san sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcs_n4 tan san sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* sampling, bottom plates
xs1_p_n outp s1   sap 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0
xs1_p_p outp s1_b sap vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xs1_n_n outn s1   san 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145  nrs=0.145  sa=0 sb=0 sd=0
xs1_n_p outn s1_b san vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* sampling, top plates
xs1e_p_n tap s1e    vcm_avg 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
xs1e_p_p tap s1e_b  vcm_avg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
xs1e_n_n tan s1e    vcm_avg 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
xs1e_n_p tan s1e_b  vcm_avg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
xs1ed_n  tap s1ed   tan     0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
xs1ed_p  tap s1ed_b tan     vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0

* transfer: bottom plates shorted, top plates into vcm_avg
xs2_s_n sap s2   san     0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.145            nrs=0.145            sa=0 sb=0 sd=0
xs2_s_p sap s2_b san     vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4    nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 nrd=0.0725           nrs=0.0725           sa=0 sb=0 sd=0
xs2_p_n tap s2   vcm_avg 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
xs2_p_p tap s2_b vcm_avg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
xs2_n_n tan s2   vcm_avg 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0
xs2_n_p tan s2_b vcm_avg vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0

*------------------------------------------------------------------------------
* Control lines
*------------------------------------------------------------------------------

* Every line comes through 2.2 kOhm, the linear-region resistance of the
* driver's W = 1.8 um PMOS at full drive. With 0.4 ns source edges it gives
* the 0.3 ns to 0.5 ns edges that the driver makes into the bias switch.
.param rdrive = 2.2k
.param edge   = 0.4n

* The drivers' 10 ns turn-on delay is kept only where two switches swap
* the same nodes (the output chopper, and s1ed after s1e). Elsewhere the
* phases are a microsecond apart, so it would not move the figure.
.param dead   = 10n

* static lines
rplate_on    vdd plate_on    {rdrive}
rplate_on_b  0   plate_on_b  {rdrive}
rbridge1     0   bridge1     {rdrive}
rbridge1_b   vdd bridge1_b   {rdrive}
rbridge2     vdd bridge2     {rdrive}
rbridge2_b   0   bridge2_b   {rdrive}

* Half-period k starts at tstart + k*th. The first one has h = 1. Within
* it, s1e opens at 0, s1 and the sense roles at 1 us, the new sense roles,
* the output chopper and s2 close at 2 us, s2 opens at 3 us and s1 and s1e
* close at 4 us. Reset ends at 1 us, with both sense lines on c2.
vreset          reset_in          0 pulse({vdd} 0 {tstart + 1u} {edge} {edge} 1 2)
vreset_b        reset_b_in        0 pulse(0 {vdd} {tstart + 1u} {edge} {edge} 1 2)
vsense_reset    sense_reset_in    0 pulse({vdd} 0 {tstart + 1u} {edge} {edge} 1 2)
vsense_reset_b  sense_reset_b_in  0 pulse(0 {vdd} {tstart + 1u} {edge} {edge} 1 2)
vh1             h1_in             0 pulse(0 {vdd} {tstart + 2u} {edge} {edge} {th - 1u - edge} {2 * th})
vh1_b           h1_b_in           0 pulse({vdd} 0 {tstart + 2u} {edge} {edge} {th - 1u - edge} {2 * th})
vh0             h0_in             0 pulse(0 {vdd} {tstart + th + 2u} {edge} {edge} {th - 1u - edge} {2 * th})
vh0_b           h0_b_in           0 pulse({vdd} 0 {tstart + th + 2u} {edge} {edge} {th - 1u - edge} {2 * th})
vchop_x         chop_x_in         0 pulse(0 {vdd} {tstart + 2u + dead} {edge} {edge} {th - dead - edge} {2 * th})
vchop_x_b       chop_x_b_in       0 pulse({vdd} 0 {tstart + 2u + dead} {edge} {edge} {th - dead - edge} {2 * th})
vchop_s         chop_s_in         0 pulse({vdd} 0 {tstart + 2u} {edge} {edge} {th + dead - edge} {2 * th})
vchop_s_b       chop_s_b_in       0 pulse(0 {vdd} {tstart + 2u} {edge} {edge} {th + dead - edge} {2 * th})
vs1             s1_in             0 pulse({vdd} 0 {tstart + 1u} {edge} {edge} {3u - edge} {th})
vs1_b           s1_b_in           0 pulse(0 {vdd} {tstart + 1u} {edge} {edge} {3u - edge} {th})
vs1e            s1e_in            0 pulse({vdd} 0 {tstart} {edge} {edge} {4u - edge} {th})
vs1e_b          s1e_b_in          0 pulse(0 {vdd} {tstart} {edge} {edge} {4u - edge} {th})
vs1ed           s1ed_in           0 pulse({vdd} 0 {tstart + dead} {edge} {edge} {4u - dead - edge} {th})
vs1ed_b         s1ed_b_in         0 pulse(0 {vdd} {tstart + dead} {edge} {edge} {4u - dead - edge} {th})
vs2             s2_in             0 pulse(0 {vdd} {tstart + 2u} {edge} {edge} {1u - edge} {th})
vs2_b           s2_b_in           0 pulse({vdd} 0 {tstart + 2u} {edge} {edge} {1u - edge} {th})

rreset          reset_in          reset          {rdrive}
rreset_b        reset_b_in        reset_b        {rdrive}
rsense_reset    sense_reset_in    sense_reset    {rdrive}
rsense_reset_b  sense_reset_b_in  sense_reset_b  {rdrive}
rh1             h1_in             h1             {rdrive}
rh1_b           h1_b_in           h1_b           {rdrive}
rh0             h0_in             h0             {rdrive}
rh0_b           h0_b_in           h0_b           {rdrive}
rchop_x         chop_x_in         chop_x         {rdrive}
rchop_x_b       chop_x_b_in       chop_x_b       {rdrive}
rchop_s         chop_s_in         chop_s         {rdrive}
rchop_s_b       chop_s_b_in       chop_s_b       {rdrive}
rs1             s1_in             s1             {rdrive}
rs1_b           s1_b_in           s1_b           {rdrive}
rs1e            s1e_in            s1e            {rdrive}
rs1e_b          s1e_b_in          s1e_b          {rdrive}
rs1ed           s1ed_in           s1ed           {rdrive}
rs1ed_b         s1ed_b_in         s1ed_b         {rdrive}
rs2             s2_in             s2             {rdrive}
rs2_b           s2_b_in           s2_b           {rdrive}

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
