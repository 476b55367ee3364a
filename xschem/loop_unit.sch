v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_unit.sch    One code unit, I_u in and 0.3 uA out} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p_iu lab=iu}
C {ipin.sym} -400 -280 0 0 {name=p_vbn_c lab=vbn_c}
C {ipin.sym} -400 -260 0 0 {name=p_vbp_u lab=vbp_u}
C {ipin.sym} -400 -240 0 0 {name=p_vcr lab=vcr}
C {ipin.sym} -400 -220 0 0 {name=p_tc lab=tc}
C {ipin.sym} -400 -200 0 0 {name=p_tc_b lab=tc_b}
C {iopin.sym} -400 -180 0 0 {name=p_ref lab=ref}
C {iopin.sym} -400 -160 0 0 {name=p_dump lab=dump}
C {iopin.sym} -400 -140 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p_vss lab=vss}
T {Copy of I_u} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNU L=20 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMNUd lab=nu}
C {lab_pin.sym} -20 0 0 0 {name=lMNUg lab=iu}
C {lab_pin.sym} 20 30 0 1 {name=lMNUs lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=lMNUb lab=vss}
T {same as the I_u diode} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNUC L=2 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=lMNUCd lab=tu}
C {lab_pin.sym} 480 0 0 0 {name=lMNUCg lab=vbn_c}
C {lab_pin.sym} 520 30 0 1 {name=lMNUCs lab=nu}
C {lab_pin.sym} 520 0 0 1 {name=lMNUCb lab=vss}
T {cascode, density of MNBC} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MSA L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=lMSAd lab=tu}
C {lab_pin.sym} 980 0 0 0 {name=lMSAg lab=tc_b}
C {lab_pin.sym} 1020 -30 0 1 {name=lMSAs lab=ref}
C {lab_pin.sym} 1020 0 0 1 {name=lMSAb lab=vdd}
T {to the reference branch} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MSB L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=lMSBd lab=tu}
C {lab_pin.sym} 1480 0 0 0 {name=lMSBg lab=tc}
C {lab_pin.sym} 1520 -30 0 1 {name=lMSBs lab=dump}
C {lab_pin.sym} 1520 0 0 1 {name=lMSBb lab=vdd}
T {to the dump diode} 1560 -10 0 0 0.2 0.2 {}
T {Unit of 0.3 uA} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPU L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=lMPUd lab=pu}
C {lab_pin.sym} -20 400 0 0 {name=lMPUg lab=vbp_u}
C {lab_pin.sym} 20 370 0 1 {name=lMPUs lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=lMPUb lab=vdd}
T {one sixth of the diode} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MPUC L=2 W=12 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=lMPUCd lab=tp}
C {lab_pin.sym} 480 400 0 0 {name=lMPUCg lab=vcr}
C {lab_pin.sym} 520 370 0 1 {name=lMPUCs lab=pu}
C {lab_pin.sym} 520 400 0 1 {name=lMPUCb lab=vdd}
T {cascode, same as a sixth of MPDC} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MSC L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=lMSCd lab=ref}
C {lab_pin.sym} 980 400 0 0 {name=lMSCg lab=tc_b}
C {lab_pin.sym} 1020 370 0 1 {name=lMSCs lab=tp}
C {lab_pin.sym} 1020 400 0 1 {name=lMSCb lab=vdd}
T {into the reference branch} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MSD L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=lMSDd lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=lMSDg lab=tc}
C {lab_pin.sym} 1520 370 0 1 {name=lMSDs lab=tp}
C {lab_pin.sym} 1520 400 0 1 {name=lMSDb lab=vdd}
T {dump to vss} 1560 390 0 0 0.2 0.2 {}
