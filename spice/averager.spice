* averager.spice
*******************************************************************************
* averager.spice    Switched-capacitor averager over 64 samples
*******************************************************************************
* Cs is 4 MIM units and Ci 65, so a cycle of 64 transfers gives 3.94 times
* the mean. The 65th unit centres the channel at 11.2 V/T, because the
* plate current, the plate's sensitivity and the drawn core's Cin:Cf
* (202.9 on its extraction) put the chain about 2 % high with 64.

.subckt averager inp inn outp outn s1e s1e_b s1ed s1ed_b s1 s1_b s2 s2_b achop_s
+ achop_s_b achop_x achop_x_b dump dump_b hold hold_b ibias vcm vdd vss

* sampling, bottom plate opened first by s1e
xs1p inp sap s1 s1_b vdd vss tgate_mid
xs1n inn san s1 s1_b vdd vss tgate_mid
xcsp tap sap sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4 $ 212 fF, kT/C under the plate noise
xcsn tan san sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=4 m=4 $ 212 fF, kT/C under the plate noise
* The switches on the top plates are the smallest, because the mismatch of
* their charge is integrated 64 times a cycle. The two to vcm open first,
* while the switch across the top plates still joins them, so their charge
* lands as common mode; s1ed opens 10 ns later and splits its own charge
* evenly between the two equal plates.
xs1ep tap vcm s1e s1e_b vdd vss tgate_sample
xs1en tan vcm s1e s1e_b vdd vss tgate_sample
xs1ed tap tan s1ed s1ed_b vdd vss tgate_sample

* Transfer: input plates shorted, top plates onto the virtual grounds. The
* top-plate switches are NMOS alone, because the mismatch of the charge
* they leave on the virtual grounds reaches Ci at every transfer and no
* chopper reverses it; the PMOS half of a tgate carried most of it. The
* virtual grounds sit at VDD/2, which leaves an LVT NMOS 0.25 V of
* overdrive at slow_cold.
xs2s sap san s2 s2_b vdd vss tgate_mid
xs2p tap s2 vgp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0 mult=1 m=1
xs2n tan s2 vgn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69047619047619 nrs=0.69047619047619 sa=0 sb=0 sd=0 mult=1 m=1

* integrating capacitors
xcip vgp yp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65 $ 16.25 Cs
xcin vgn yn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=65 m=65 $ 16.25 Cs

* OTA with its chopper, toggled once a spin state. The straight and crossed
* pairs have drivers of their own, so they never short the two sides.
* The input switches are balanced for little channel charge, because the
* charge that one leaves on an OTA gate crosses to the other side at the
* next toggle in proportion to the output. The smallest switch rang at
* slow_cold.
xcip1 vgp ia_p achop_s achop_s_b vdd vss tgate_chop
xcin1 vgn ia_n achop_s achop_s_b vdd vss tgate_chop
xcix1 vgp ia_n achop_x achop_x_b vdd vss tgate_chop
xcix2 vgn ia_p achop_x achop_x_b vdd vss tgate_chop
xota ia_p ia_n oa_p oa_n vcm ibias s1 s1_b s2 s2_b vdd vss ota_avg
xcop1 oa_n outp achop_s achop_s_b vdd vss tgate_mid
xcon1 oa_p outn achop_s achop_s_b vdd vss tgate_mid
xcox1 oa_p outp achop_x achop_x_b vdd vss tgate_mid
xcox2 oa_n outn achop_x achop_x_b vdd vss tgate_mid

* dump: OTA in unity feedback, output plates of Ci on vcm, offset stored
xdyp yp outp hold hold_b vdd vss tgate_mid
xdyn yn outn hold hold_b vdd vss tgate_mid
xdvp yp vcm dump dump_b vdd vss tgate_mid
xdvn yn vcm dump dump_b vdd vss tgate_mid
xdfp outp vgp dump dump_b vdd vss tgate_mid
xdfn outn vgn dump dump_b vdd vss tgate_mid
.ends averager
