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
T {Input inverter} -240 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=lM1d lab=in_b}
C {lab_pin.sym} -220 0 0 0 {name=lM1g lab=in}
C {lab_pin.sym} -180 -30 0 1 {name=lM1s lab=vdd}
C {lab_pin.sym} -180 0 0 1 {name=lM1b lab=vdd}
T {twice the NMOS width} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=lM2d lab=in_b}
C {lab_pin.sym} -220 200 0 0 {name=lM2g lab=in}
C {lab_pin.sym} -180 230 0 1 {name=lM2s lab=vss}
C {lab_pin.sym} -180 200 0 1 {name=lM2b lab=vss}
T {minimum size, one load} -140 190 0 0 0.2 0.2 {}
T {Turn-on delay} 360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=lM3d lab=slow}
C {lab_pin.sym} 380 0 0 0 {name=lM3g lab=in_b}
C {lab_pin.sym} 420 -30 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=lM3b lab=vdd}
T {long channel, about 5 uA into C1: 10 ns at tt, 18 ns at slow_cold, 7 ns at fast_hot} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=lM4d lab=slow}
C {lab_pin.sym} 380 200 0 0 {name=lM4g lab=in_b}
C {lab_pin.sym} 420 230 0 1 {name=lM4s lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=lM4b lab=vss}
T {empties C1 in well under 1 ns, so turn-off is not delayed} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=lC1a lab=slow}
C {lab_pin.sym} 400 430 0 1 {name=lC1b lab=vss}
T {about 55 fF} 440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=lM5d lab=slow_b}
C {lab_pin.sym} 980 0 0 0 {name=lM5g lab=slow}
C {lab_pin.sym} 1020 -30 0 1 {name=lM5s lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=lM5b lab=vdd}
T {squares the ramp on C1} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=lM6d lab=slow_b}
C {lab_pin.sym} 980 200 0 0 {name=lM6g lab=slow}
C {lab_pin.sym} 1020 230 0 1 {name=lM6s lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=lM6b lab=vss}
T {minimum size} 1060 190 0 0 0.2 0.2 {}
T {NOR: on rises late and falls at once} 1560 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M7 L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=lM7d lab=stack}
C {lab_pin.sym} 1580 0 0 0 {name=lM7g lab=in_b}
C {lab_pin.sym} 1620 -30 0 1 {name=lM7s lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=lM7b lab=vdd}
T {two in series, four times the NMOS width} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=lM8d lab=on}
C {lab_pin.sym} 1580 200 0 0 {name=lM8g lab=slow_b}
C {lab_pin.sym} 1620 170 0 1 {name=lM8s lab=stack}
C {lab_pin.sym} 1620 200 0 1 {name=lM8b lab=vdd}
T {late edge} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=lM9d lab=on}
C {lab_pin.sym} 1580 400 0 0 {name=lM9g lab=in_b}
C {lab_pin.sym} 1620 430 0 1 {name=lM9s lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=lM9b lab=vss}
T {early edge} 1660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=lM10d lab=on}
C {lab_pin.sym} 1580 600 0 0 {name=lM10g lab=slow_b}
C {lab_pin.sym} 1620 630 0 1 {name=lM10s lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=lM10b lab=vss}
T {minimum size} 1660 590 0 0 0.2 0.2 {}
T {Phase splitter} 2160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lM11d lab=on}
C {lab_pin.sym} 2180 0 0 0 {name=lM11g lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=lM11s lab=on_p}
C {lab_pin.sym} 2220 0 0 1 {name=lM11b lab=vss}
T {always on, matches the delay of M13 and M14} 2260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=lM12d lab=on_p}
C {lab_pin.sym} 2180 200 0 0 {name=lM12g lab=vss}
C {lab_pin.sym} 2220 170 0 1 {name=lM12s lab=on}
C {lab_pin.sym} 2220 200 0 1 {name=lM12b lab=vdd}
T {passes the high level} 2260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=lM13d lab=on_n}
C {lab_pin.sym} 2180 400 0 0 {name=lM13g lab=on}
C {lab_pin.sym} 2220 370 0 1 {name=lM13s lab=vdd}
C {lab_pin.sym} 2220 400 0 1 {name=lM13b lab=vdd}
T {twice the NMOS width} 2260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=lM14d lab=on_n}
C {lab_pin.sym} 2180 600 0 0 {name=lM14g lab=on}
C {lab_pin.sym} 2220 630 0 1 {name=lM14s lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=lM14b lab=vss}
T {minimum size} 2260 590 0 0 0.2 0.2 {}
T {Output stages} 2760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M15 L=0.15 W=1.8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=lM15d lab=out_b}
C {lab_pin.sym} 2780 0 0 0 {name=lM15g lab=on_p}
C {lab_pin.sym} 2820 -30 0 1 {name=lM15s lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=lM15b lab=vdd}
T {150 fF of bias-in gate in about 1 ns} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M16 L=0.15 W=0.75 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=lM16d lab=out_b}
C {lab_pin.sym} 2780 200 0 0 {name=lM16g lab=on_p}
C {lab_pin.sym} 2820 230 0 1 {name=lM16s lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=lM16b lab=vss}
T {150 fF in about 1 ns} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=lM17d lab=out}
C {lab_pin.sym} 2780 400 0 0 {name=lM17g lab=on_n}
C {lab_pin.sym} 2820 370 0 1 {name=lM17s lab=vdd}
C {lab_pin.sym} 2820 400 0 1 {name=lM17b lab=vdd}
T {minimum size for 30 fF} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=lM18d lab=out}
C {lab_pin.sym} 2780 600 0 0 {name=lM18g lab=on_n}
C {lab_pin.sym} 2820 630 0 1 {name=lM18s lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=lM18b lab=vss}
T {long channel delays the fall of out to meet the rise of out_b within 0.4 ns} 2860 590 0 0 0.2 0.2 {}
