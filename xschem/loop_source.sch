v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_source.sch    Regulated cascoded x10 PMOS plate source} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p_vbn_ref lab=vbn_ref}
C {ipin.sym} -400 -280 0 0 {name=p_vbn_c lab=vbn_c}
C {ipin.sym} -400 -260 0 0 {name=p_vcr lab=vcr}
C {ipin.sym} -400 -240 0 0 {name=p_vc lab=vc}
C {iopin.sym} -400 -220 0 0 {name=p_ref lab=ref}
C {opin.sym} -400 -200 0 0 {name=p_x lab=x}
C {opin.sym} -400 -180 0 0 {name=p_xr lab=xr}
C {opin.sym} -400 -160 0 0 {name=p_bias lab=bias}
C {iopin.sym} -400 -140 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p_vss lab=vss}
T {Reference device and its cascode} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MR L=4 W=600 nf=30 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMRd lab=xr}
C {lab_pin.sym} -20 0 0 0 {name=lMRg lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=lMRs lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lMRb lab=vdd}
T {unit of the x10 copy, Vdsat 70 mV at 105 C, low threshold for the NMOS stack below ref} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MRC L=0.5 W=100 nf=5 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=lMRCd lab=ref}
C {lab_pin.sym} 480 0 0 0 {name=lMRCg lab=vcr}
C {lab_pin.sym} 520 -30 0 1 {name=lMRCs lab=xr}
C {lab_pin.sym} 520 0 0 1 {name=lMRCb lab=vdd}
T {gate on vcr, so MR sits at the small V_SD of MM} 560 -10 0 0 0.2 0.2 {}
T {Main device, ten times MR} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MM L=4 W=6000 nf=300 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=lMMd lab=x}
C {lab_pin.sym} -20 400 0 0 {name=lMMg lab=ref}
C {lab_pin.sym} 20 370 0 1 {name=lMMs lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=lMMb lab=vdd}
T {300 fingers of the 20 um MR finger, so the x10 ratio is exact} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MC L=0.5 W=2000 nf=100 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=lMCd lab=bias}
C {lab_pin.sym} -20 800 0 0 {name=lMCg lab=vc}
C {lab_pin.sym} 20 770 0 1 {name=lMCs lab=x}
C {lab_pin.sym} 20 800 0 1 {name=lMCb lab=vdd}
T {Vdsat near 60 mV at 110 uA, full threshold so vc stays below the OTA ceiling} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNB L=16 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=lMNBd lab=nb}
C {lab_pin.sym} -20 1200 0 0 {name=lMNBg lab=vbn_ref}
C {lab_pin.sym} 20 1230 0 1 {name=lMNBs lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=lMNBb lab=vss}
T {same geometry as the bias_gen reference diode} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MNBC L=2 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=lMNBCd lab=ref}
C {lab_pin.sym} 480 1200 0 0 {name=lMNBCg lab=vbn_c}
C {lab_pin.sym} 520 1230 0 1 {name=lMNBCs lab=nb}
C {lab_pin.sym} 520 1200 0 1 {name=lMNBCb lab=vss}
T {cascode, holds MNB near the diode's own V_DS} 560 1190 0 0 0.2 0.2 {}
T {Compensation} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=lCCa lab=vc}
C {lab_pin.sym} 0 1630 0 1 {name=lCCb lab=vdd}
T {1.9 pF, dominant pole with the MC gates} 40 1590 0 0 0.2 0.2 {}
