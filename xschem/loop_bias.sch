v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_bias.sch    Level shift, unit and cascode biases} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p_vbn_ref lab=vbn_ref}
C {iopin.sym} -400 -280 0 0 {name=p_iu lab=iu}
C {opin.sym} -400 -260 0 0 {name=p_vcr lab=vcr}
C {opin.sym} -400 -240 0 0 {name=p_vbp_u lab=vbp_u}
C {opin.sym} -400 -220 0 0 {name=p_vbn_c lab=vbn_c}
C {opin.sym} -400 -200 0 0 {name=p_vcf lab=vcf}
C {iopin.sym} -400 -180 0 0 {name=p_dump lab=dump}
C {iopin.sym} -400 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p_vss lab=vss}
T {Level shift of the PMOS cascodes} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MLS L=4 W=13 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMLSd lab=vcr}
C {lab_pin.sym} -20 0 0 0 {name=lMLSg lab=vcr}
C {lab_pin.sym} 20 -30 0 1 {name=lMLSs lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lMLSb lab=vdd}
T {sets V_SD of MR near 0.12 V, shared between MM and MC at 1.62 V and 105 C} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNLS L=20 W=3.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=lMNLSd lab=vcr}
C {lab_pin.sym} 480 0 0 0 {name=lMNLSg lab=vbn_ref}
C {lab_pin.sym} 520 30 0 1 {name=lMNLSs lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=lMNLSb lab=vss}
T {0.9 uA from the reference} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MLF L=4 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=lMLFd lab=vcf}
C {lab_pin.sym} 980 0 0 0 {name=lMLFg lab=vcf}
C {lab_pin.sym} 1020 -30 0 1 {name=lMLFs lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=lMLFb lab=vdd}
T {six times denser than MLS: 0.3 V under the OTA folding sources} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNLF L=20 W=3.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=lMNLFd lab=vcf}
C {lab_pin.sym} 1480 0 0 0 {name=lMNLFg lab=vbn_ref}
C {lab_pin.sym} 1520 30 0 1 {name=lMNLFs lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=lMNLFb lab=vss}
T {same as MNLS} 1560 -10 0 0 0.2 0.2 {}
T {Diode of the PMOS units, six units} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPD1 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=lMPD1d lab=pd}
C {lab_pin.sym} -20 400 0 0 {name=lMPD1g lab=vbp_u}
C {lab_pin.sym} 20 370 0 1 {name=lMPD1s lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=lMPD1b lab=vdd}
T {unit of 0.3 uA, same as MPU of loop_unit} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MPD2 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=lMPD2d lab=pd}
C {lab_pin.sym} 480 400 0 0 {name=lMPD2g lab=vbp_u}
C {lab_pin.sym} 520 370 0 1 {name=lMPD2s lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=lMPD2b lab=vdd}
T {unit of 0.3 uA, same as MPU of loop_unit} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MPD3 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=lMPD3d lab=pd}
C {lab_pin.sym} 980 400 0 0 {name=lMPD3g lab=vbp_u}
C {lab_pin.sym} 1020 370 0 1 {name=lMPD3s lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=lMPD3b lab=vdd}
T {unit of 0.3 uA, same as MPU of loop_unit} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MPD4 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=lMPD4d lab=pd}
C {lab_pin.sym} 1480 400 0 0 {name=lMPD4g lab=vbp_u}
C {lab_pin.sym} 1520 370 0 1 {name=lMPD4s lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=lMPD4b lab=vdd}
T {unit of 0.3 uA, same as MPU of loop_unit} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=MPD5 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=lMPD5d lab=pd}
C {lab_pin.sym} 1980 400 0 0 {name=lMPD5g lab=vbp_u}
C {lab_pin.sym} 2020 370 0 1 {name=lMPD5s lab=vdd}
C {lab_pin.sym} 2020 400 0 1 {name=lMPD5b lab=vdd}
T {unit of 0.3 uA, same as MPU of loop_unit} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 400 0 0 {name=MPD6 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 430 0 1 {name=lMPD6d lab=pd}
C {lab_pin.sym} 2480 400 0 0 {name=lMPD6g lab=vbp_u}
C {lab_pin.sym} 2520 370 0 1 {name=lMPD6s lab=vdd}
C {lab_pin.sym} 2520 400 0 1 {name=lMPD6b lab=vdd}
T {unit of 0.3 uA, same as MPU of loop_unit} 2560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 400 0 0 {name=MPDC L=2 W=72 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 430 0 1 {name=lMPDCd lab=vbp_u}
C {lab_pin.sym} 2980 400 0 0 {name=lMPDCg lab=vcr}
C {lab_pin.sym} 3020 370 0 1 {name=lMPDCs lab=pd}
C {lab_pin.sym} 3020 400 0 1 {name=lMPDCb lab=vdd}
T {W/L of MRC, long so its drain voltage moves pd as little as the units' pu} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=MNF L=20 W=7.27 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=lMNFd lab=nf}
C {lab_pin.sym} 3480 400 0 0 {name=lMNFg lab=vbn_ref}
C {lab_pin.sym} 3520 430 0 1 {name=lMNFs lab=vss}
C {lab_pin.sym} 3520 400 0 1 {name=lMNFb lab=vss}
T {1.8 uA, 0.18 of the reference W/L plus 1 % that centres the units over the corners} 3560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MNFC L=2 W=5.8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=lMNFCd lab=vbp_u}
C {lab_pin.sym} 3980 400 0 0 {name=lMNFCg lab=vbn_c}
C {lab_pin.sym} 4020 430 0 1 {name=lMNFCs lab=nf}
C {lab_pin.sym} 4020 400 0 1 {name=lMNFCb lab=vss}
T {cascode at the density of MNBC, so MNF sits at the diode's V_DS} 4060 390 0 0 0.2 0.2 {}
T {NMOS cascode bias} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPE L=4 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=lMPEd lab=vbn_c}
C {lab_pin.sym} -20 800 0 0 {name=lMPEg lab=vcr}
C {lab_pin.sym} 20 770 0 1 {name=lMPEs lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=lMPEb lab=vdd}
T {a third of MLS, 0.3 uA; fed from vcr so that vbn_c needs no vbp_u to start} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MND2 L=2 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=lMND2d lab=vbn_c}
C {lab_pin.sym} 480 800 0 0 {name=lMND2g lab=vbn_c}
C {lab_pin.sym} 520 830 0 1 {name=lMND2s lab=nd}
C {lab_pin.sym} 520 800 0 1 {name=lMND2b lab=vss}
T {density of MNBC and MNUC} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MND1 L=16 W=1.15 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=lMND1d lab=nd}
C {lab_pin.sym} 980 800 0 0 {name=lMND1g lab=nd}
C {lab_pin.sym} 1020 830 0 1 {name=lMND1s lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=lMND1b lab=vss}
T {density of the reference diode, so nb sits near its V_GS} 1060 790 0 0 0.2 0.2 {}
T {Dump of the unused I_u copies} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MDP L=4 W=60 nf=3 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=lMDPd lab=dump}
C {lab_pin.sym} -20 1200 0 0 {name=lMDPg lab=dump}
C {lab_pin.sym} 20 1170 0 1 {name=lMDPs lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=lMDPb lab=vdd}
T {density of MR, so dump sits near ref and the off switches see no V_SD} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MNDB L=20 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=lMNDBd lab=dump}
C {lab_pin.sym} 480 1200 0 0 {name=lMNDBg lab=iu}
C {lab_pin.sym} 520 1230 0 1 {name=lMNDBs lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=lMNDBb lab=vss}
T {keeps 0.3 uA in MDP at code 7, so the off switches stay reverse biased} 560 1190 0 0 0.2 0.2 {}
T {PTAT current input} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNU0 L=20 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=lMNU0d lab=iu}
C {lab_pin.sym} -20 1600 0 0 {name=lMNU0g lab=iu}
C {lab_pin.sym} 20 1630 0 1 {name=lMNU0s lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=lMNU0b lab=vss}
T {diode of I_u, same as MNU of loop_unit} 60 1590 0 0 0.2 0.2 {}
