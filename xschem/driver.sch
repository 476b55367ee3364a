v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch    Break-before-make gate drive for a transmission gate} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p_in lab=in}
C {opin.sym} -400 -280 0 0 {name=p_out lab=out}
C {opin.sym} -400 -260 0 0 {name=p_out_b lab=out_b}
C {iopin.sym} -400 -240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p_vss lab=vss}
T {Turn-on delay} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lM1d lab=slow_b}
C {lab_pin.sym} -20 0 0 0 {name=lM1g lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=lM1s lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lM1b lab=vdd}
T {recharges C1 in under 1 ns, so turn-off is not delayed} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lM2d lab=slow_b}
C {lab_pin.sym} -20 200 0 0 {name=lM2g lab=in}
C {lab_pin.sym} 20 230 0 1 {name=lM2s lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=lM2b lab=vss}
T {8 um long, a few uA out of C1: about 10 ns at tt} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=lC1a lab=slow_b}
C {lab_pin.sym} 0 430 0 1 {name=lC1b lab=vss}
T {about 55 fF} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=lM3d lab=late}
C {lab_pin.sym} 480 0 0 0 {name=lM3g lab=slow_b}
C {lab_pin.sym} 520 -30 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=lM3b lab=vdd}
T {squares the ramp on C1} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=lM4d lab=late}
C {lab_pin.sym} 480 200 0 0 {name=lM4g lab=slow_b}
C {lab_pin.sym} 520 230 0 1 {name=lM4s lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=lM4b lab=vss}
T {minimum size} 560 190 0 0 0.2 0.2 {}
T {NAND: out_b falls late and rises at once} 960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.15 W=1.8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=lM5d lab=out_b}
C {lab_pin.sym} 980 0 0 0 {name=lM5g lab=in}
C {lab_pin.sym} 1020 -30 0 1 {name=lM5s lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=lM5b lab=vdd}
T {150 fF of bias-in gate in about 1 ns} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=1.8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=lM6d lab=out_b}
C {lab_pin.sym} 1480 0 0 0 {name=lM6g lab=late}
C {lab_pin.sym} 1520 -30 0 1 {name=lM6s lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=lM6b lab=vdd}
T {same as M5} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=lM7d lab=out_b}
C {lab_pin.sym} 980 200 0 0 {name=lM7g lab=late}
C {lab_pin.sym} 1020 230 0 1 {name=lM7s lab=stack}
C {lab_pin.sym} 1020 200 0 1 {name=lM7b lab=vss}
T {two in series, twice the single width} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=lM8d lab=stack}
C {lab_pin.sym} 980 400 0 0 {name=lM8g lab=in}
C {lab_pin.sym} 1020 430 0 1 {name=lM8s lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=lM8b lab=vss}
T {same as M7} 1060 390 0 0 0.2 0.2 {}
T {True output} 1960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=lM9d lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=lM9g lab=out_b}
C {lab_pin.sym} 2020 -30 0 1 {name=lM9s lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=lM9b lab=vdd}
T {30 fF of NMOS gate, one gate delay behind out_b} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=lM10d lab=out}
C {lab_pin.sym} 1980 200 0 0 {name=lM10g lab=out_b}
C {lab_pin.sym} 2020 230 0 1 {name=lM10s lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=lM10b lab=vss}
T {minimum size} 2060 190 0 0 0.2 0.2 {}
