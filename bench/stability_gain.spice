stability_gain: loop gain of ota_gain in the core feedback network
*******************************************************************************
* stability_gain.spice    Start-up, loop margins, A0 and f_c of ota_gain
*******************************************************************************

.param vcm  = {0.2778*vdd}
.param vsense = 0.4

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm} ac 0
ib    ibias 0 10u
rib   ibias 0 10meg

*------------------------------------------------------------------------------
* OTA and loop break
*------------------------------------------------------------------------------

x1 inp inn ampp ampn vcm ibias vdd 0 ota_gain

* Series voltage and shunt current injection at each output (Middlebrook).
vbreakp outp ampp dc 0 ac 0
vbreakn outn ampn dc 0 ac 0
iinjp   0    outp dc 0 ac 0
iinjn   0    outn dc 0 ac 0

*------------------------------------------------------------------------------
* Feedback network, plate and load
*------------------------------------------------------------------------------

* Cin 200 units and Cf one unit, top plates on the virtual grounds. Each
* virtual ground is fed back from the opposite output, because
* outp - outn = +A (inp - inn).
xcinp inp sensep sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=200 m=200
xcinn inn sensen sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=200 m=200
xcfp  inp outn   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcfn  inn outp   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

* The pseudo-resistors are replaced by 1 T to a DC fixture that follows the
* opposite output differentially but holds the input common mode at vcm.
* With both ends on the outputs, op can land in a state with inputs and
* outputs near a rail, which core reset keeps away on chip.
vcmdc    vcmdc 0 {vcm}
bfixp    fixp  0 v = v(vcmdc) + (v(outn) - v(outp))/2
bfixn    fixn  0 v = v(vcmdc) + (v(outp) - v(outn))/2
rpseudop inp   fixp 1e12
rpseudon inn   fixn 1e12

* wiring estimate at the virtual grounds
cwirep inp 0 0.3p
cwiren inn 0 0.3p

* sense switch, half of the plate, contact capacitance
rswitchp sensep contactp 300
rswitchn sensen contactn 300
rplatep  contactp plate 4k
rplaten  contactn plate 4k
ccontactp contactp 0 0.2p
ccontactn contactn 0 0.2p
vplate plate 0 {vsense}

* output chopper, sampling capacitor and wiring
cloadp outp 0 300f
cloadn outn 0 300f

*------------------------------------------------------------------------------
* Start-up copy, core network in reset
*------------------------------------------------------------------------------

* x2 comes up from a supply ramp with the reset of the core: virtual grounds
* on vcm and outputs shorted, so the CMFB alone sets the output level. Reset
* opens at 40 us and the pseudo-resistors then hold the virtual grounds.
vdd2   vdd2   0 pwl 0 0 20u {vdd}
vcm2   vcm2   0 pwl 0 0 20u {vcm}
ib2    ibias2 0 pwl 0 0 20u 10u
rib2   ibias2 0 10meg
vrst   rst    0 pwl 0 0 20u {vdd} 40u {vdd} 40.005u 0
brstb  rstn   0 v = v(vdd2) - v(rst)
vplate2 plate2 0 pwl 0 0 20u {vsense}

x2 vga vgb corep coren vcm2 ibias2 vdd2 0 ota_gain

* Cin and Cf
xcin2p vga sense2p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=200 m=200
xcin2n vgb sense2n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=200 m=200
xcf2a  vga coren   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcf2b  vgb corep   sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
* switch and half of the plate, output load
rsw2p  sense2p plate2 4.3k
rsw2n  sense2n plate2 4.3k
cl2p   corep 0 300f
cl2n   coren 0 300f

* pseudo-resistors as in the core
xpra1 vga   pra pra pra sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpra2 coren pra pra pra sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprb1 vgb   prb prb prb sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprb2 corep prb prb prb sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset switches
xrva  vga   vcm2  rst rstn vdd2 0 tgate_small
xrvb  vgb   vcm2  rst rstn vdd2 0 tgate_small
xros  corep coren rst rstn vdd2 0 tgate_small

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------

.control
set noaskquit

* start-up, read at the end of reset and 20 us after it
tran 50n 60u
meas tran ocm_reset   find v(corep) at=39u
meas tran vcm_reset   find v(vcm2) at=39u
meas tran outp_run    find v(corep) at=60u
meas tran outn_run    find v(coren) at=60u
meas tran vcm_run     find v(vcm2) at=60u
let startup_ocm_error_mv = 1000*abs(ocm_reset - vcm_reset)
let startup_run_ocm_error_mv = 1000*abs((outp_run + outn_run)/2 - vcm_run)
let startup_run_diff_mv = 1000*(outp_run - outn_run)
print startup_ocm_error_mv startup_run_ocm_error_mv startup_run_diff_mv

* operating point
op
let idd = -i(vdd)*1e6
let cmerr = 1000*((v(ampp) + v(ampn))/2 - v(vcm))

* differential loop, voltage injection
alter vbreakp acmag = 1
alter vbreakn acmag = 1
alter vbreakn acphase = 180
ac dec 40 1 1g
let tv = -(v(ampp) - v(ampn))/(v(outp) - v(outn))
let adm_db = db((v(ampp) - v(ampn))/(v(inp) - v(inn)))
meas ac gain_low find adm_db at=1

* differential loop, current injection
alter vbreakp acmag = 0
alter vbreakn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
alter iinjn acphase = 180
ac dec 40 1 1g
let iret = -(i(vbreakp) - i(vbreakn))
let ti = -iret/(iret + 2)
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_deg = ph(tdm)*180/pi
meas ac fc_dm when tdm_db=0 fall=1
meas ac phase_dm find tdm_deg when tdm_db=0 fall=1

* common-mode loop, opened at the CMFB reference input
* The sense and reference gates of the CMFB pairs see the same error, so
* vcm enters the loop where the output common mode does. The estimate
* vocm/(vcm - vocm) is exact near the crossover but loses its sign where the
* loop gain exceeds the pairs' common-mode rejection, so the margin is read
* from the wrapped phase at the crossover.
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vcm acmag = 1
ac dec 40 1 1g
let vocm = (v(ampp) + v(ampn))/2
let tcm = vocm/(v(vcm) - vocm)
let tcm_db = db(tcm)
let tcm_deg = ph(tcm)*180/pi
meas ac fc_cm when tcm_db=0 fall=1
meas ac phase_cm find tcm_deg when tcm_db=0 fall=1

* figures
let pm_dm_deg = (ac2.phase_dm le 0)*(180 + ac2.phase_dm) + (ac2.phase_dm gt 0)*(ac2.phase_dm - 180)
let pm_cm_deg = (phase_cm le 0)*(180 + phase_cm) + (phase_cm gt 0)*(phase_cm - 180)
let a0_db     = ac1.gain_low
let fc_khz    = ac2.fc_dm/1e3
let idd_ua    = op1.idd
let cm_error_mv = op1.cmerr
print pm_dm_deg
print pm_cm_deg
print a0_db
print fc_khz
print idd_ua
print cm_error_mv
.endc

.end
