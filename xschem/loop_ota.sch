v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_ota.sch    NMOS-input folded cascode of the plate loop} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -260 0 0 {name=p_out lab=out}
C {ipin.sym} -400 -240 0 0 {name=p_vbn_ref lab=vbn_ref}
C {ipin.sym} -400 -220 0 0 {name=p_vbp_u lab=vbp_u}
C {ipin.sym} -400 -200 0 0 {name=p_vcf lab=vcf}
C {iopin.sym} -400 -180 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
T {Input pair and tail} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT L=20 W=3.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMNTd lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=lMNTg lab=vbn_ref}
C {lab_pin.sym} 20 30 0 1 {name=lMNTs lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=lMNTb lab=vss}
T {0.9 uA} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNA L=1 W=10 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=lMNAd lab=fa}
C {lab_pin.sym} 480 0 0 0 {name=lMNAg lab=inp}
C {lab_pin.sym} 520 30 0 1 {name=lMNAs lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=lMNAb lab=vss}
T {weak inversion for gm} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNB L=1 W=10 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lMNBd lab=fb}
C {lab_pin.sym} 980 0 0 0 {name=lMNBg lab=inn}
C {lab_pin.sym} 1020 30 0 1 {name=lMNBs lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=lMNBb lab=vss}
T {same as MNA} 1060 -10 0 0 0.2 0.2 {}
T {Folding sources, two units a side} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPFA1 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=lMPFA1d lab=fa}
C {lab_pin.sym} -20 400 0 0 {name=lMPFA1g lab=vbp_u}
C {lab_pin.sym} 20 370 0 1 {name=lMPFA1s lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=lMPFA1b lab=vdd}
T {unit of 0.3 uA} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MPFA2 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=lMPFA2d lab=fa}
C {lab_pin.sym} 480 400 0 0 {name=lMPFA2g lab=vbp_u}
C {lab_pin.sym} 520 370 0 1 {name=lMPFA2s lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=lMPFA2b lab=vdd}
T {unit of 0.3 uA} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MPFB1 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=lMPFB1d lab=fb}
C {lab_pin.sym} 980 400 0 0 {name=lMPFB1g lab=vbp_u}
C {lab_pin.sym} 1020 370 0 1 {name=lMPFB1s lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=lMPFB1b lab=vdd}
T {unit of 0.3 uA} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MPFB2 L=8 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=lMPFB2d lab=fb}
C {lab_pin.sym} 1480 400 0 0 {name=lMPFB2g lab=vbp_u}
C {lab_pin.sym} 1520 370 0 1 {name=lMPFB2s lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=lMPFB2b lab=vdd}
T {unit of 0.3 uA} 1560 390 0 0 0.2 0.2 {}
T {Cascodes and mirror} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPCA L=2 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=lMPCAd lab=na}
C {lab_pin.sym} -20 800 0 0 {name=lMPCAg lab=vcf}
C {lab_pin.sym} 20 770 0 1 {name=lMPCAs lab=fa}
C {lab_pin.sym} 20 800 0 1 {name=lMPCAb lab=vdd}
T {0.15 uA, long against DIBL} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=MPCB L=2 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=lMPCBd lab=out}
C {lab_pin.sym} 480 800 0 0 {name=lMPCBg lab=vcf}
C {lab_pin.sym} 520 770 0 1 {name=lMPCBs lab=fb}
C {lab_pin.sym} 520 800 0 1 {name=lMPCBb lab=vdd}
T {same as MPCA} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNMA L=16 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=lMNMAd lab=na}
C {lab_pin.sym} 980 800 0 0 {name=lMNMAg lab=na}
C {lab_pin.sym} 1020 830 0 1 {name=lMNMAs lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=lMNMAb lab=vss}
T {mirror diode} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MNMB L=16 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=lMNMBd lab=out}
C {lab_pin.sym} 1480 800 0 0 {name=lMNMBg lab=na}
C {lab_pin.sym} 1520 830 0 1 {name=lMNMBs lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=lMNMBb lab=vss}
T {same as MNMA} 1560 790 0 0 0.2 0.2 {}
