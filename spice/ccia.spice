* ccia.spice
*******************************************************************************
* ccia.spice    Capacitively coupled chopper amplifier, gain 200
*******************************************************************************
* MIM units are 5 um x 5 um (53 fF). Top plates face the virtual grounds,
* bottom plates the sense lines and the outputs.

.subckt ccia sense_p sense_n outp outn chop_s chop_s_b chop_x chop_x_b reset
+ reset_b bridge1 bridge1_b bridge2 bridge2_b ibias vcm vdd vss

* input capacitors, 200 units a side
xcin_p vga sense_p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=200 m=200 $ gain 200 over Cf
xcin_n vgb sense_n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=200 m=200 $ gain 200 over Cf

* feedback capacitors, one unit a side
xcf_a vga core_n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1 $ one unit, 53 fF
xcf_b vgb core_p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1 $ one unit, 53 fF

* OTA
xota vga vgb core_p core_n vcm ibias vdd vss ota_gain

* pseudo-resistors, teraohms for the DC path across Cf: the smallest device,
* 1 um long, off at zero gate-source voltage
xpra1 vga pra pra pra sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xpra2 core_n pra pra pra sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xprb1 vgb prb prb prb sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xprb2 core_p prb prb prb sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1

* reset: virtual grounds on vcm and outputs shorted, no loop closed. The
* outputs are not tied to vcm, because the CMFB would then see its own
* reference and the OTA could pull vcm_gain to a rail.
xrva vga vcm reset reset_b vdd vss tgate_small
xrvb vgb vcm reset reset_b vdd vss tgate_small
xros core_p core_n reset reset_b vdd vss tgate_small

* offset-storing bridge after reset, one unit a side. During bridge1 it
* lies across Cf, and during bridge2 both plates go to vcm, so each
* half-period it removes half of the output's error, and it is about
* 300 MOhm across Cf at the 62.5 kHz sample rate. Its top plate only ever
* meets the virtual ground or vcm, so the parasitics of its wiring carry no
* charge into the loop. A unit that is charged from the output and dumped
* into the virtual ground is deadbeat only while its wiring adds nothing,
* and the drawn wiring made that loop diverge.
xbra1 core_n bra_bottom bridge1 bridge1_b vdd vss tgate_small
xbra2 bra vga bridge1 bridge1_b vdd vss tgate_small
xbra3 bra_bottom vcm bridge2 bridge2_b vdd vss tgate_small
xbra4 bra vcm bridge2 bridge2_b vdd vss tgate_small
xcbra bra bra_bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1 $ equal to Cf
xbrb1 core_p brb_bottom bridge1 bridge1_b vdd vss tgate_small
xbrb2 brb vgb bridge1 bridge1_b vdd vss tgate_small
xbrb3 brb_bottom vcm bridge2 bridge2_b vdd vss tgate_small
xbrb4 brb vcm bridge2 bridge2_b vdd vss tgate_small
xcbrb brb brb_bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1 $ equal to Cf

* output chopper, straight and crossed pairs on drivers of their own
* that never overlap
xchs1 core_p outp chop_s chop_s_b vdd vss tgate
xchs2 core_n outn chop_s chop_s_b vdd vss tgate
xchx1 core_p outn chop_x chop_x_b vdd vss tgate
xchx2 core_n outp chop_x chop_x_b vdd vss tgate

.ends ccia
