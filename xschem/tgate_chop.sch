v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_chop.sch    Low-threshold switch of the averager input chopper} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p_a lab=a}
C {iopin.sym} -400 -280 0 0 {name=p_b lab=b}
C {ipin.sym} -400 -260 0 0 {name=p_en lab=en}
C {ipin.sym} -400 -240 0 0 {name=p_en_b lab=en_b}
C {iopin.sym} -400 -220 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lM1d lab=a}
C {lab_pin.sym} -20 0 0 0 {name=lM1g lab=en}
C {lab_pin.sym} 20 30 0 1 {name=lM1s lab=b}
C {lab_pin.sym} 20 0 0 1 {name=lM1b lab=vss}
T {as wide as the mid-rail NMOS, so the OTA loop keeps its margin at slow_cold} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=lM2d lab=a}
C {lab_pin.sym} -20 200 0 0 {name=lM2g lab=en_b}
C {lab_pin.sym} 20 170 0 1 {name=lM2s lab=b}
C {lab_pin.sym} 20 200 0 1 {name=lM2b lab=vdd}
T {a quarter of the mid-rail PMOS, whose channel charge about cancels the NMOS charge at VDD/2} 60 190 0 0 0.2 0.2 {}
