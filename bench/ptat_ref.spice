ptat_ref: PTAT unit current from a supply ramp, at the corner and at 27 C
*******************************************************************************
* ptat_ref.spice    Settled value, PTAT law, settling and ripple of I_u
*******************************************************************************

.option num_threads=1

.param th    = 16u
.param tpre  = 40u
.param edge  = 2n
.param rdrive = 1k

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

* The drivers have their own supply, so idd is the cell's current alone.
vdd   vdd   0 pwl(0 0 20u {vdd})
vdrv  vdrv  0 pwl(0 0 20u {vdd})
ib    ibias 0 pwl(0 0 20u 10u)

*------------------------------------------------------------------------------
* Control lines
*------------------------------------------------------------------------------

* Pump and sample start in the first half-period after preset falls, the
* sample from t = 0 to 1 us and the pump from t = 2 to 3 us of every 16 us
* half-period, as the sequencer drives them.
vpump_l   pump_src   0 pulse(0 {vdd} {3*th + 2u - edge/2} {edge} {edge} {1u - edge} {th})
vhold_l   hold_src   0 pulse(0 {vdd} {3*th - edge/2} {edge} {edge} {1u - edge} {th})
vpreset_l preset_src 0 pwl(0 0 20u {vdd} {tpre - edge/2} {vdd} {tpre + edge/2} 0)
bfill_l   fill_src   0 v = v(vdrv) - v(pump_src)

rpump   pump_src   pump_in   {rdrive}
rfill   fill_src   fill_in   {rdrive}
rhold   hold_src   hold_in   {rdrive}
rpreset preset_src preset_in {rdrive}

xdpump   pump_in   pump   pump_b   vdrv 0 driver
xdfill   fill_in   fill   fill_b   vdrv 0 driver
xdhold   hold_in   hold   hold_b   vdrv 0 driver
xdpreset preset_in preset preset_b vdrv 0 driver

*------------------------------------------------------------------------------
* Cell and load
*------------------------------------------------------------------------------

xptat ibias pump pump_b fill fill_b hold hold_b preset preset_b iu vdd 0 ptat_ref

* NMOS diode of the next block
xload  iu iu 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* temperature of the run, in degrees C
btemp tsense 0 v = temper

*------------------------------------------------------------------------------
* Runs
*------------------------------------------------------------------------------

.control
set noaskquit
save @m.xload.msky130_fd_pr__nfet_01v8[id] i(vdd) v(tsense)

* I_u is the channel current of the load diode. The current in a series
* source rings under trapezoidal integration at every switch edge, with
* nanosecond spikes that no copying mirror would see.

* settled value over the half-period from 176 us, settling at 104 us (four
* pumps after preset) against the same phase at 184 us

* corner temperature
tran 20n 200u
let iload = @m.xload.msky130_fd_pr__nfet_01v8[id]
let sentinel = -1e30
let iu_avg = sentinel
let iu_max = sentinel
let iu_min = sentinel
let iu_early = sentinel
let iu_late = sentinel
let idd_avg = sentinel
let celsius = sentinel
meas tran iu_avg avg iload from=176u to=192u
meas tran iu_max max iload from=176u to=192u
meas tran iu_min min iload from=176u to=192u
meas tran iu_early find iload at=104u
meas tran iu_late find iload at=184u
meas tran idd_avg avg i(vdd) from=176u to=192u
meas tran celsius find v(tsense) at=100u
let tend = time[length(time) - 1]
let complete = tend gt 199.9u
let complete = complete and (iu_avg ne sentinel) and (iu_max ne sentinel)
let complete = complete and (iu_min ne sentinel) and (iu_early ne sentinel)
let complete = complete and (iu_late ne sentinel) and (idd_avg ne sentinel)
let complete = complete and (celsius ne sentinel)
let iu_ua = iu_avg*1e6
let iu_settle_error_pct = 100*(iu_early/iu_late - 1)
let iu_ripple_pct = 100*(iu_max - iu_min)/iu_avg
let idd_ua = -idd_avg*1e6

* The next run opens a new plot, so this one is read back by its name.
set corner = $curplot

* 27 C, same process, supply, res and cap
option temp=27
tran 20n 200u
let iload = @m.xload.msky130_fd_pr__nfet_01v8[id]
let sentinel = -1e30
let iu_avg = sentinel
meas tran iu_avg avg iload from=176u to=192u
let tend = time[length(time) - 1]
let complete = {$corner}.complete and (tend gt 199.9u) and (iu_avg ne sentinel)

* At 27 C both runs are the same deck, so the PTAT error is 0 by construction.
if complete
  let iu_ua = {$corner}.iu_ua
  let iu_27_ua = iu_avg*1e6
  let iu_ptat_error_pct = 100*((iu_ua/iu_27_ua)/(({$corner}.celsius + 273.15)/300.15) - 1)
  let iu_settle_error_pct = {$corner}.iu_settle_error_pct
  let iu_ripple_pct = {$corner}.iu_ripple_pct
  let idd_ua = {$corner}.idd_ua
  print iu_ua iu_27_ua iu_ptat_error_pct iu_settle_error_pct iu_ripple_pct idd_ua
else
  echo "ptat_ref: run or measure incomplete, no figure"
  quit 1
end
.endc

.end
