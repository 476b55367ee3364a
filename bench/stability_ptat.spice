stability_ptat: loop gains of the dVBE amplifier and the integrator amplifier
*******************************************************************************
* stability_ptat.spice    Phase margins of the continuous loops of ptat_ref
*******************************************************************************

.option num_threads=1
.csparam vdd_v = {vdd}

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------

vdd  vdd   0 {vdd}
ib1  ibias1 0 10u
ib2  ibias2 0 10u

*------------------------------------------------------------------------------
* Reference instance, preset state
*------------------------------------------------------------------------------

* The cell itself, held in preset with C_fly filling, gives the operating
* point that the open copy below must reproduce.
vrfill    rfill    0 {vdd}
vrfill_b  rfill_b  0 0
vroff     roff     0 0
vroff_b   roff_b   0 {vdd}

xcell ibias1 roff roff_b rfill rfill_b roff roff_b rfill rfill_b iu1 vdd 0 ptat_ref
xload1 iu1 iu1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

*------------------------------------------------------------------------------
* Open copy and loop breaks
*------------------------------------------------------------------------------

* Switch states are set per configuration in the analyses.
vpump     pump     0 0
vpump_b   pump_b   0 {vdd}
vfill     fill     0 {vdd}
vfill_b   fill_b   0 0
vhold     hold     0 0
vhold_b   hold_b   0 {vdd}
vpreset   preset   0 0
vpreset_b preset_b 0 {vdd}

xopen ibias2 pump pump_b fill fill_b hold hold_b preset preset_b iu2 vdd 0
+ core_amp gate_core int_amp out_int sum ptat_ref_open
xload2 iu2 iu2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Series voltage and shunt current injection at each amplifier output
* (Middlebrook), the load side on the positive terminal.
vbcore gate_core core_amp dc 0 ac 0
ibcore 0         gate_core dc 0 ac 0
vbint  out_int   int_amp  dc 0 ac 0
ibint  0         out_int  dc 0 ac 0

* The integrator has no DC path outside preset, so out_int is tied to the
* summing node through 1 TH, which carries the return current and leaves
* the loop untouched above 1 Hz.
lint out_int sum 1T

* ptat_ref with the outputs of MA2, MA4 and CK cut from gate_core and those
* of MI6, MI7, MI10, MI11 and CC cut from out_int, made from the cell's netlist by make
* netlists. The reference instance checks it at the operating point.
.include $ROOT/build/xschem/ptat_ref_open.spice

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------

.control
set noaskquit
set failed = 0

* operating point of the copy in preset against the cell
alter vfill dc = $&vdd_v
alter vfill_b dc = 0
alter vpreset dc = $&vdd_v
alter vpreset_b dc = 0
op
let error_core = abs(v(gate_core) - v(xcell.gate_core))
let error_int = abs(v(sum) - v(xcell.sum))
let error_ptat = abs(v(xopen.ptat) - v(xcell.ptat))
let copy_error_mv = 1000*max(max(error_core, error_int), error_ptat)
print copy_error_mv error_core error_int error_ptat
if copy_error_mv > 0.1
  set failed = 1
end

* Each loop takes a voltage and a current injection. A margin that finds no
* crossover stays at its sentinel of -1000 and voids the run. Configurations:
* 0 dVBE loop, integrator in 1 fill, 2 hold, 3 pump and 4 preset.
foreach config 0 1 2 3 4

  * switch states
  alter vfill dc = $&vdd_v
  alter vfill_b dc = 0
  alter vpump dc = 0
  alter vpump_b dc = $&vdd_v
  alter vhold dc = 0
  alter vhold_b dc = $&vdd_v
  alter vpreset dc = 0
  alter vpreset_b dc = $&vdd_v
  if $config = 2
    alter vhold dc = $&vdd_v
    alter vhold_b dc = 0
  end
  if $config = 3
    alter vfill dc = 0
    alter vfill_b dc = $&vdd_v
    alter vpump dc = $&vdd_v
    alter vpump_b dc = 0
  end
  if $config = 4
    alter vpreset dc = $&vdd_v
    alter vpreset_b dc = 0
  end

  * voltage injection
  if $config = 0
    alter vbcore acmag = 1
  else
    alter vbint acmag = 1
  end
  ac dec 40 1 1g
  if $config = 0
    let tv = -v(core_amp)/v(gate_core)
  else
    let tv = -v(int_amp)/v(out_int)
  end
  set voltage_plot = $curplot
  alter vbcore acmag = 0
  alter vbint acmag = 0

  * current injection
  if $config = 0
    alter ibcore acmag = 1
  else
    alter ibint acmag = 1
  end
  ac dec 40 1 1g
  if $config = 0
    let iret = -i(vbcore)
  else
    let iret = -i(vbint)
  end
  alter ibcore acmag = 0
  alter ibint acmag = 0
  let ti = -iret/(iret + 1)
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_deg = ph(t)*180/pi
  let phase = -1000
  meas ac phase find t_deg when t_db=0 fall=1
  if phase eq -1000
    let pm = -1000
  else
    let pm = (phase le 0)*(180 + phase) + (phase gt 0)*(phase - 180)
  end
  if pm < -999
    set failed = 1
  end
  if $config = 0
    set pm_dvbe = "$&pm"
  end
  if $config = 1
    set pm_fill = "$&pm"
  end
  if $config = 2
    set pm_hold = "$&pm"
  end
  if $config = 3
    set pm_pump = "$&pm"
  end
  if $config = 4
    set pm_preset = "$&pm"
  end
end

if $failed = 1
  echo "stability_ptat: copy differs from the cell or a loop has no crossover, no figure"
  quit 1
end
* the margins were kept as strings, since each ac analysis opens a plot
let pm_dvbe_deg = $pm_dvbe
let pm_fill_deg = $pm_fill
let pm_hold_deg = $pm_hold
let pm_pump_deg = $pm_pump
let pm_preset_deg = $pm_preset
print pm_dvbe_deg pm_fill_deg pm_hold_deg pm_pump_deg pm_preset_deg
.endc

.end
