averager_gain: gain of the averager over one cycle, +-112 mV input
*******************************************************************************
* averager_gain.spice    Averager gain error, one cycle each sign
*******************************************************************************
* The averager is the only cell of the channel in this deck. The core, the
* bias generator and the drivers are bench sources with the impedance of
* the cells they stand for.

.param th     = 16u
.param tfirst = 2u
.param tstart = {tfirst + 12 * th}
.param tcycle = {64 * th}
.param vin    = 0.112
.param tflip  = {tstart + tcycle + 1.5u}
.param tstop  = {tstart + 2 * tcycle + 14u}

* At the default reltol of 1e-3 the two windows differ by 0.12 mV more
* than at 1e-4, which would read as an offset, and the gain moves by 0.01 %
* between the two. Bypass stays off, because it breaks charge conservation
* on the virtual grounds and on the CMFB capacitors.
.option bypass=0 reltol=1e-4 num_threads=1

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------

vdd vdd 0 {vdd}

* OTA bias, sunk by an L = 16 um NMOS mirror of the bias generator
iibias ibias 0 10u
ribias ibias 0 400meg

* vcm_avg from its tap of the kit resistor ladder (48 kOhm Thevenin) with
* its 30 um x 30 um MIM decoupling
vvcm_avg vcm_avg_tap 0       {vdd / 2}
rvcm_avg vcm_avg_tap vcm_avg 48k
xvcm_avg vcm_avg     0       sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

*------------------------------------------------------------------------------
* Core output
*------------------------------------------------------------------------------

* The core output is a closed-loop OTA behind its output chopper. The
* chopper's tgate (nfet_01v8 W = 2, pfet_01v8 W = 4, L = 0.15) measures
* 0.68 kOhm at tt, 0.89 kOhm at slow_cold and 1.19 kOhm at slow_hot at the
* 5/18 VDD common mode, so the source has 1 kOhm. The input flips 1.5 us
* into the second cycle, while the sampling switches are open.
.param rcore  = 1k
.param edge   = 0.4n
vinp core_p_src 0 pwl(0 {vdd * 5 / 18 + vin / 2} {tflip} {vdd * 5 / 18 + vin / 2}
+ {tflip + edge} {vdd * 5 / 18 - vin / 2})
vinn core_n_src 0 pwl(0 {vdd * 5 / 18 - vin / 2} {tflip} {vdd * 5 / 18 - vin / 2}
+ {tflip + edge} {vdd * 5 / 18 + vin / 2})
rinp core_p_src core_p {rcore}
rinn core_n_src core_n {rcore}

* estimated wiring from the core to the averager
cw_corep core_p 0 80f
cw_coren core_n 0 80f

*------------------------------------------------------------------------------
* Averager and channel load
*------------------------------------------------------------------------------

xdut core_p core_n outp outn s1e s1e_b s1ed s1ed_b s1 s1_b s2 s2_b achop_s
+ achop_s_b achop_x achop_x_b dump dump_b hold hold_b ibias vcm_avg vdd 0
+ averager

cloadp outp 0 2p
cloadn outn 0 2p

*------------------------------------------------------------------------------
* Control lines
*------------------------------------------------------------------------------

* Every line comes through the 2.2 kOhm of a driver output with 0.4 ns
* source edges. The drivers' 10 ns turn-on delay is kept for s1ed after s1e
* and between the two phases of the OTA chopper and of dump and hold.
.param rdrive = 2.2k
.param dead   = 10n

* Half-period k of the first cycle starts at tstart + k*th. In each, s1e
* opens at 0, s1 at 1 us, s2 closes from 2 us to 3 us, s1 and s1e close at
* 4 us. achop rises at 4 us of half-period 0 and toggles every 8.
*
* The operating point leaves the CMFB capacitors empty and the outputs near
* VDD, so twelve half-periods of this pattern run ahead of the first cycle
* with dump closed, as in the settle phase after reset. The switched-
* capacitor CMFB halves the error in each. Dump opens at tstart + th, so
* the first cycle starts from a dumped averager.
vs1e       s1e_in       0 pulse({vdd} 0 {tfirst} {edge} {edge} {4u - edge} {th})
vs1e_b     s1e_b_in     0 pulse(0 {vdd} {tfirst} {edge} {edge} {4u - edge} {th})
vs1ed      s1ed_in      0 pulse({vdd} 0 {tfirst + dead} {edge} {edge} {4u - dead - edge} {th})
vs1ed_b    s1ed_b_in    0 pulse(0 {vdd} {tfirst + dead} {edge} {edge} {4u - dead - edge} {th})
vs1        s1_in        0 pulse({vdd} 0 {tfirst + 1u} {edge} {edge} {3u - edge} {th})
vs1_b      s1_b_in      0 pulse(0 {vdd} {tfirst + 1u} {edge} {edge} {3u - edge} {th})
vs2        s2_in        0 pulse(0 {vdd} {tfirst + 2u} {edge} {edge} {1u - edge} {th})
vs2_b      s2_b_in      0 pulse({vdd} 0 {tfirst + 2u} {edge} {edge} {1u - edge} {th})
vachop_x   achop_x_in   0 pulse(0 {vdd} {tstart + 4u + dead} {edge} {edge} {8 * th - dead - edge} {16 * th})
vachop_x_b achop_x_b_in 0 pulse({vdd} 0 {tstart + 4u + dead} {edge} {edge} {8 * th - dead - edge} {16 * th})
vachop_s   achop_s_in   0 pulse({vdd} 0 {tstart + 4u} {edge} {edge} {8 * th + dead - edge} {16 * th})
vachop_s_b achop_s_b_in 0 pulse(0 {vdd} {tstart + 4u} {edge} {edge} {8 * th + dead - edge} {16 * th})
vdump      dump_in      0 pulse({vdd} 0 {tstart + th} {edge} {edge} {63 * th + 14u + dead - edge} {tcycle})
vdump_b    dump_b_in    0 pulse(0 {vdd} {tstart + th} {edge} {edge} {63 * th + 14u + dead - edge} {tcycle})
vhold      hold_in      0 pulse(0 {vdd} {tstart + th + dead} {edge} {edge} {63 * th + 14u - dead - edge} {tcycle})
vhold_b    hold_b_in    0 pulse({vdd} 0 {tstart + th + dead} {edge} {edge} {63 * th + 14u - dead - edge} {tcycle})

rs1e       s1e_in       s1e       {rdrive}
rs1e_b     s1e_b_in     s1e_b     {rdrive}
rs1ed      s1ed_in      s1ed      {rdrive}
rs1ed_b    s1ed_b_in    s1ed_b    {rdrive}
rs1        s1_in        s1        {rdrive}
rs1_b      s1_b_in      s1_b      {rdrive}
rs2        s2_in        s2        {rdrive}
rs2_b      s2_b_in      s2_b      {rdrive}
rachop_x   achop_x_in   achop_x   {rdrive}
rachop_x_b achop_x_b_in achop_x_b {rdrive}
rachop_s   achop_s_in   achop_s   {rdrive}
rachop_s_b achop_s_b_in achop_s_b {rdrive}
rdump      dump_in      dump      {rdrive}
rdump_b    dump_b_in    dump_b    {rdrive}
rhold      hold_in      hold      {rdrive}
rhold_b    hold_b_in    hold_b    {rdrive}

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.csparam tstart = {tstart}
.csparam tcycle = {tcycle}
.csparam tstop  = {tstop}
.save v(outp) v(outn)
.tran 0.1u {tstop} 0 0.5u

.control
run
let vout = v(outp) - v(outn)
let vsum = v(outp) + v(outn)

* output windows, valid from 5 us to 14 us of half-period 0, read 1 us in
let a1 = tstart + tcycle + 6u
let b1 = tstart + tcycle + 13u
let a2 = tstart + 2 * tcycle + 6u
let b2 = tstart + 2 * tcycle + 13u

* An average past the end of the run reads 0 and a failed one keeps its
* old value, so the run must reach tstop and every measure must replace
* its sentinel.
let sentinel = -1e30
let vout_pos_v = sentinel
let vout_neg_v = sentinel
let vsum_v = sentinel
meas tran vout_pos_v avg vout from=$&a1 to=$&b1
meas tran vout_neg_v avg vout from=$&a2 to=$&b2
meas tran vsum_v avg vsum from=$&a1 to=$&b1
let tend = time[length(time) - 1]
let complete = tend gt (tstop - 1n)
if vout_pos_v = sentinel
  let complete = 0
end
if vout_neg_v = sentinel
  let complete = 0
end
if vsum_v = sentinel
  let complete = 0
end

if complete
  let ideal_v = 64 * 4 / 65 * 0.112
  let gain_error_pct = 100 * ((vout_pos_v - vout_neg_v) / 2 / ideal_v - 1)
  let output_cm_v = vsum_v / 2
  print vout_pos_v vout_neg_v gain_error_pct output_cm_v
else
  echo "averager_gain: run or measure incomplete, no figure"
  quit 1
end
.endc

.end
