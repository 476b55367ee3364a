stability_avg: loop gain of the averager OTA in hold and dump
*******************************************************************************
* stability_avg.spice    Averager OTA loop gain, CMFB in hold
*******************************************************************************

.option num_threads=1

*==============================================================================
* Supplies, reference and held clocks
*==============================================================================

* x1 has its own supply so that idd_ua is one OTA alone.
vdd1   vdd1   0  {vdd}
vdd    vdd    0  {vdd}
vcm    vcm    0  {vdd/2}
vs1    s1     0  0
vs1b   s1_b   0  {vdd}
vs2    s2     0  0
vs2b   s2_b   0  {vdd}

*==============================================================================
* x1  hold, differential loop
*==============================================================================

x1     g1p g1n o1p o1n vcm ib1 s1 s1_b s2 s2_b vdd1 0 ota_avg
ib1    ib1    0  10u
rb1    ib1    0  10Meg

* channel load and wiring
cl1p   o1p    0  2.1p
cl1n   o1n    0  2.1p
cp1p   f1p    0  50f
cp1n   f1n    0  50f

* output chopper, closed
xc1pn  o1p vdd1 c1p 0    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1pp  o1p 0    c1p vdd1 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1nn  o1n vdd1 c1n 0    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1np  o1n 0    c1n vdd1 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cs is left on the virtual grounds as in the transfer, which gives the
* worst feedback factor, about 0.9.
xci1p  f1n c1p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xci1n  f1p c1n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xcs1p  f1p 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
xcs1n  f1n 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4

* The held integrator has no DC path, so each virtual ground is tied to its
* own output through 1 TH, which leaves the loop untouched above 1 Hz.
ld1p   f1n o1p 1T
ld1n   f1p o1n 1T

* input chopper, closed, and injection at the OTA gates
xi1p   f1p j1p vdd 0 vdd 0 tgate_chop
xi1n   f1n j1n vdd 0 vdd 0 tgate_chop
vi1p   g1p j1p dc 0 ac 0.5 180
vi1n   g1n j1n dc 0 ac 0.5

*==============================================================================
* x2  dump, unity feedback
*==============================================================================

x2     g2p g2n o2p o2n vcm ib2 s1 s1_b s2 s2_b vdd 0 ota_avg
ib2    ib2    0  10u
rb2    ib2    0  10Meg

* channel load and wiring
cl2p   o2p    0  2.1p
cl2n   o2n    0  2.1p
cp2p   f2p    0  50f
cp2n   f2n    0  50f

* dump switches, output to its own inverting input
xd2pn  o2p vdd f2n 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2pp  o2p 0   f2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2nn  o2n vdd f2p 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2np  o2n 0   f2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ci output plates on vcm
xci2p  f2n c2p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xci2n  f2p c2n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xv2pn  c2p vdd vcm 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv2pp  c2p 0   vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv2nn  c2n vdd vcm 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv2np  c2n 0   vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xi2p   f2p j2p vdd 0 vdd 0 tgate_chop
xi2n   f2n j2n vdd 0 vdd 0 tgate_chop
vi2p   g2p j2p dc 0 ac 0.5 180
vi2n   g2n j2n dc 0 ac 0.5

*==============================================================================
* x3 and x4  hold, common-mode loop
*==============================================================================

* The CM loop is opened at vctrl: x3 drives vctrl and gives the output CM,
* x4 drives the output CM and gives vctrl. The product is the loop gain.

x3     f3p f3n o3p o3n vcm ib3 s1 s1_b s2 s2_b vdd 0 ota_avg
ib3    ib3    0  10u
rb3    ib3    0  10Meg
cl3p   o3p    0  2.1p
cl3n   o3n    0  2.1p
cp3p   f3p    0  50f
cp3n   f3n    0  50f
xc3pn  o3p vdd c3p 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3pp  o3p 0   c3p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3nn  o3n vdd c3n 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3np  o3n 0   c3n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci3p  f3n c3p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xci3n  f3p c3n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xcs3p  f3p 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
xcs3n  f3n 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
ld3p   f3n o3p 1T
ld3n   f3p o3n 1T
cf3    x3.vctrl cmi 1
vcmi   cmi    0  dc 0 ac 1

x4     f4p f4n o4p o4n vcm ib4 s1 s1_b s2 s2_b vdd 0 ota_avg
ib4    ib4    0  10u
rb4    ib4    0  10Meg
cl4p   o4p    0  2.1p
cl4n   o4n    0  2.1p
cp4p   f4p    0  50f
cp4n   f4n    0  50f
xc4pn  o4p vdd c4p 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4pp  o4p 0   c4p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4nn  o4n vdd c4n 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4np  o4n 0   c4n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci4p  f4n c4p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xci4n  f4p c4n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xcs4p  f4p 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
xcs4n  f4n 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
ld4p   f4n o4p 1T
ld4n   f4p o4n 1T
cf4p   o4p    cmo 1
cf4n   o4n    cmo 1
vcmo   cmo    0  dc 0 ac 1

*==============================================================================
* x5  hold at +-0.23 V a side
*==============================================================================

x5     g5p g5n o5p o5n vcm ib5 s1 s1_b s2 s2_b vdd 0 ota_avg
ib5    ib5    0  10u
rb5    ib5    0  10Meg
cl5p   o5p    0  2.1p
cl5n   o5n    0  2.1p
cp5p   f5p    0  50f
cp5n   f5n    0  50f
xci5p  f5n o5p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xci5n  f5p o5n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65
xcs5p  f5p 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4
xcs5n  f5n 0   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4

* Ci holds 0.23 V a side, as at the end of a full-scale cycle.
vsh5p  o5p    h5p  0.23
vsh5n  h5n    o5n  0.23
ld5p   f5n h5p 1T
ld5n   f5p h5n 1T
xi5p   f5p j5p vdd 0 vdd 0 tgate_chop
xi5n   f5n j5n vdd 0 vdd 0 tgate_chop
vi5p   g5p j5p dc 0 ac 0.5 180
vi5n   g5n j5n dc 0 ac 0.5

*==============================================================================
* CMFB charge
*==============================================================================

* With every switch open vctrl has no DC path. Each one is tied through 1 TH
* to the level that the clocked CMFB settles to, vbn + (output CM - vcm).
* The 0.3 V floor keeps the solver out of a false state in which vctrl goes
* negative and turns the CMFB switches on.
bk1    k1 0 v = max(0.3, v(x1.vbn) + 0.5*(v(o1p) + v(o1n)) - v(vcm))
bk2    k2 0 v = max(0.3, v(x2.vbn) + 0.5*(v(o2p) + v(o2n)) - v(vcm))
bk3    k3 0 v = max(0.3, v(x3.vbn) + 0.5*(v(o3p) + v(o3n)) - v(vcm))
bk4    k4 0 v = max(0.3, v(x4.vbn) + 0.5*(v(o4p) + v(o4n)) - v(vcm))
bk5    k5 0 v = max(0.3, v(x5.vbn) + 0.5*(v(o5p) + v(o5n)) - v(vcm))
lk1    x1.vctrl k1 1T
lk2    x2.vctrl k2 1T
lk3    x3.vctrl k3 1T
lk4    x4.vctrl k4 1T
lk5    x5.vctrl k5 1T

*==============================================================================
* Analysis
*==============================================================================

.control
save i(vdd1) v(x1.tail) v(o1p) v(o1n) v(o5p) v(o5n) v(o3p) v(o3n) v(x4.vctrl)
+ v(g1p) v(g1n) v(j1p) v(j1n) v(g2p) v(g2n) v(j2p) v(j2n) v(g5p) v(g5n)

* operating point
op
let idd_ua  = -i(vdd1)*1e6
let tail_v  = v(x1.tail)
let ocm_v   = 0.5*(v(o1p) + v(o1n))
let swing_v = v(o5p) - v(o5n)
print idd_ua tail_v ocm_v swing_v

ac dec 50 10 1G

* loop gains
let t_hold = -(v(j1p) - v(j1n))/(v(g1p) - v(g1n))
let t_dump = -(v(j2p) - v(j2n))/(v(g2p) - v(g2n))
let t_cm   = -0.5*(v(o3p) + v(o3n))*v(x4.vctrl)
let mag_hold   = db(t_hold)
let mag_dump   = db(t_dump)
let mag_cm     = db(t_cm)
let arg_hold = 180/pi*cph(t_hold)
let arg_dump = 180/pi*cph(t_dump)
let arg_cm   = 180/pi*cph(t_cm)
let gain_mid   = db((v(o1p) - v(o1n))/(v(g1p) - v(g1n)))
let gain_swing = db((v(o5p) - v(o5n))/(v(g5p) - v(g5n)))

* Above about 100 MHz the switch resistance on the feedback side spoils the
* voltage-injection reading, so only the first unity crossing is used.
meas ac ugf_hold_hz when mag_hold=0 fall=1
meas ac ugf_dump_hz when mag_dump=0 fall=1
meas ac ugf_cm_hz   when mag_cm=0 fall=1
meas ac phase_hold_deg find arg_hold at=ugf_hold_hz
meas ac phase_dump_deg find arg_dump at=ugf_dump_hz
meas ac phase_cm_deg   find arg_cm at=ugf_cm_hz
meas ac a0_db       find gain_mid at=10
meas ac a0_swing_db find gain_swing at=10

* figures
let pm_dm_hold_deg = 180 + phase_hold_deg
let pm_dm_dump_deg = 180 + phase_dump_deg
let pm_cm_deg      = 180 + phase_cm_deg
let pm_dm_deg      = pm_dm_hold_deg
if pm_dm_dump_deg < pm_dm_hold_deg
  let pm_dm_deg = pm_dm_dump_deg
end
let ugf_mhz      = ugf_hold_hz/1e6
let ugf_dump_mhz = ugf_dump_hz/1e6
let ugf_cm_mhz   = ugf_cm_hz/1e6
print pm_dm_deg pm_cm_deg pm_dm_hold_deg pm_dm_dump_deg
print ugf_mhz ugf_dump_mhz ugf_cm_mhz
.endc

.end
