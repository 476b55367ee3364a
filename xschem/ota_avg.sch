v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_avg.sch    Averager OTA, folded cascode with SC CMFB} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -260 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -240 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -400 -200 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 -180 0 0 {name=p_s1 lab=s1}
C {ipin.sym} -400 -160 0 0 {name=p_s1_b lab=s1_b}
C {ipin.sym} -400 -140 0 0 {name=p_s2 lab=s2}
C {ipin.sym} -400 -120 0 0 {name=p_s2_b lab=s2_b}
C {iopin.sym} -400 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=64 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMB1d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=lMB1g lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=lMB1s lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lMB1b lab=vdd}
T {diode on the 10 uA reference, eight PMOS units of 8/1. Every branch runs at a
quarter of the reference, which puts the loop crossover near 5 MHz, below
the poles of the switches in the averager's loop} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB2 L=1 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=lMB2d lab=vbn}
C {lab_pin.sym} -20 200 0 0 {name=lMB2g lab=ibias}
C {lab_pin.sym} 20 170 0 1 {name=lMB2s lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=lMB2b lab=vdd}
T {four units, 5 uA into the NMOS reference} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB3 L=1 W=8 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lMB3d lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=lMB3g lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=lMB3s lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=lMB3b lab=vss}
T {four NMOS units at 5 uA, also the CMFB reference: its mismatch sets the output CM} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MB4 L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=lMB4d lab=vbnc}
C {lab_pin.sym} -20 600 0 0 {name=lMB4g lab=ibias}
C {lab_pin.sym} 20 570 0 1 {name=lMB4s lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=lMB4b lab=vdd}
T {1.25 uA for the NMOS cascode bias} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB5 L=2 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lMB5d lab=vbnc}
C {lab_pin.sym} -20 800 0 0 {name=lMB5g lab=vbnc}
C {lab_pin.sym} 20 830 0 1 {name=lMB5s lab=nbc}
C {lab_pin.sym} 20 800 0 1 {name=lMB5b lab=vss}
T {half of M7 at half its current} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=RB1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=lRB1p lab=nbc}
C {lab_pin.sym} 0 1030 0 1 {name=lRB1m lab=nb1}
C {lab_pin.sym} -20 1000 0 0 {name=lRB1b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1000 0 0 {name=RB3 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 0 1 {name=lRB3p lab=nb1}
C {lab_pin.sym} 200 1030 0 1 {name=lRB3m lab=nb2}
C {lab_pin.sym} 180 1000 0 0 {name=lRB3b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1000 0 0 {name=RB4 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 1 {name=lRB4p lab=nb2}
C {lab_pin.sym} 400 1030 0 1 {name=lRB4m lab=nb3}
C {lab_pin.sym} 380 1000 0 0 {name=lRB4b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1000 0 0 {name=RB5 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 1 {name=lRB5p lab=nb3}
C {lab_pin.sym} 600 1030 0 1 {name=lRB5m lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=lRB5b lab=vss}
T {1.25 uA through four R puts about 0.25 V across the sinks} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MB6 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=lMB6d lab=vbpc}
C {lab_pin.sym} -20 1200 0 0 {name=lMB6g lab=vbn}
C {lab_pin.sym} 20 1230 0 1 {name=lMB6s lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=lMB6b lab=vss}
T {1.25 uA for the PMOS cascode bias} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MB7 L=2 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=lMB7d lab=vbpc}
C {lab_pin.sym} -20 1400 0 0 {name=lMB7g lab=vbpc}
C {lab_pin.sym} 20 1370 0 1 {name=lMB7s lab=pbc}
C {lab_pin.sym} 20 1400 0 1 {name=lMB7b lab=vdd}
T {half of M5 at half its current} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1600 0 0 {name=RB2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=lRB2p lab=vdd}
C {lab_pin.sym} 0 1630 0 1 {name=lRB2m lab=pb1}
C {lab_pin.sym} -20 1600 0 0 {name=lRB2b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1600 0 0 {name=RB6 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 1 {name=lRB6p lab=pb1}
C {lab_pin.sym} 200 1630 0 1 {name=lRB6m lab=pb2}
C {lab_pin.sym} 180 1600 0 0 {name=lRB6b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=RB7 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1570 0 1 {name=lRB7p lab=pb2}
C {lab_pin.sym} 400 1630 0 1 {name=lRB7m lab=pb3}
C {lab_pin.sym} 380 1600 0 0 {name=lRB7b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1600 0 0 {name=RB8 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1570 0 1 {name=lRB8p lab=pb3}
C {lab_pin.sym} 600 1630 0 1 {name=lRB8m lab=pbc}
C {lab_pin.sym} 580 1600 0 0 {name=lRB8b lab=vss}
T {same drop across the top sources} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M0 L=1 W=12 nf=6 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lM0d lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=lM0g lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=lM0s lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=lM0b lab=vss}
T {six NMOS units, 7.5 uA} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M1 L=1 W=40 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=lM1d lab=fold_n}
C {lab_pin.sym} 580 200 0 0 {name=lM1g lab=inp}
C {lab_pin.sym} 620 230 0 1 {name=lM1s lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=lM1b lab=vss}
T {LVT in weak inversion, 0.23 V across the tail at slow_cold} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M2 L=1 W=40 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=lM2d lab=fold_p}
C {lab_pin.sym} 580 400 0 0 {name=lM2g lab=inn}
C {lab_pin.sym} 620 430 0 1 {name=lM2s lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=lM2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=1 W=40 nf=5 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=lM3d lab=fold_p}
C {lab_pin.sym} 1180 0 0 0 {name=lM3g lab=ibias}
C {lab_pin.sym} 1220 -30 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=lM3b lab=vdd}
T {five PMOS units, 6.25 uA: 3.75 uA to the pair, 2.5 uA to the output} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M4 L=1 W=40 nf=5 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=lM4d lab=fold_n}
C {lab_pin.sym} 1180 200 0 0 {name=lM4g lab=ibias}
C {lab_pin.sym} 1220 170 0 1 {name=lM4s lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=lM4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M5 L=2 W=32 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=lM5d lab=outp}
C {lab_pin.sym} 1180 400 0 0 {name=lM5g lab=vbpc}
C {lab_pin.sym} 1220 370 0 1 {name=lM5s lab=fold_p}
C {lab_pin.sym} 1220 400 0 1 {name=lM5b lab=vdd}
T {L = 2 keeps 70 dB at 0.23 V swing} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M6 L=2 W=32 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=lM6d lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=lM6g lab=vbpc}
C {lab_pin.sym} 1220 570 0 1 {name=lM6s lab=fold_n}
C {lab_pin.sym} 1220 600 0 1 {name=lM6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M7 L=2 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=lM7d lab=outp}
C {lab_pin.sym} 1180 800 0 0 {name=lM7g lab=vbnc}
C {lab_pin.sym} 1220 830 0 1 {name=lM7s lab=sink_p}
C {lab_pin.sym} 1220 800 0 1 {name=lM7b lab=vss}
T {L = 2 keeps 70 dB at 0.23 V swing} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M8 L=2 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=lM8d lab=outn}
C {lab_pin.sym} 1180 1000 0 0 {name=lM8g lab=vbnc}
C {lab_pin.sym} 1220 1030 0 1 {name=lM8s lab=sink_n}
C {lab_pin.sym} 1220 1000 0 1 {name=lM8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M9 L=1 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=lM9d lab=sink_p}
C {lab_pin.sym} 1180 1200 0 0 {name=lM9g lab=vctrl}
C {lab_pin.sym} 1220 1230 0 1 {name=lM9s lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=lM9b lab=vss}
T {two NMOS units at 2.5 uA, so vctrl = vbn at balance} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M10 L=1 W=4 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=lM10d lab=sink_n}
C {lab_pin.sym} 1180 1400 0 0 {name=lM10g lab=vctrl}
C {lab_pin.sym} 1220 1430 0 1 {name=lM10s lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=lM10b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=lC1a lab=vctrl}
C {lab_pin.sym} 1800 30 0 1 {name=lC1b lab=outp}
T {sensing capacitors, 100 fF a side, bottom plates on the outputs} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=lC2a lab=vctrl}
C {lab_pin.sym} 1800 230 0 1 {name=lC2b lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=lC3a lab=cap_ctrl_p}
C {lab_pin.sym} 1800 430 0 1 {name=lC3b lab=cap_out_p}
T {equal to the sensing capacitors, the CM error halves every cycle} 1840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=lC4a lab=cap_ctrl_n}
C {lab_pin.sym} 1800 630 0 1 {name=lC4b lab=cap_out_n}
T {Phase choice: the switched capacitors are precharged to vcm - vbn during s2
and put across the sensing capacitors during s1. The outputs then carry only the
sensing capacitors through the 1 us transfer, and the charge-sharing step of the
CMFB falls in the 13 us of s1, where it settles long before the next transfer.} 1800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMS1d lab=vcm}
C {lab_pin.sym} 2380 0 0 0 {name=lMS1g lab=s2}
C {lab_pin.sym} 2420 30 0 1 {name=lMS1s lab=cap_out_p}
C {lab_pin.sym} 2420 0 0 1 {name=lMS1b lab=vss}
T {LVT at mid-rail, minimum size for little injected charge} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=MS2 L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=lMS2d lab=vcm}
C {lab_pin.sym} 2380 200 0 0 {name=lMS2g lab=s2_b}
C {lab_pin.sym} 2420 170 0 1 {name=lMS2s lab=cap_out_p}
C {lab_pin.sym} 2420 200 0 1 {name=lMS2b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=lMS3d lab=vcm}
C {lab_pin.sym} 2380 400 0 0 {name=lMS3g lab=s2}
C {lab_pin.sym} 2420 430 0 1 {name=lMS3s lab=cap_out_n}
C {lab_pin.sym} 2420 400 0 1 {name=lMS3b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MS4 L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=lMS4d lab=vcm}
C {lab_pin.sym} 2380 600 0 0 {name=lMS4g lab=s2_b}
C {lab_pin.sym} 2420 570 0 1 {name=lMS4s lab=cap_out_n}
C {lab_pin.sym} 2420 600 0 1 {name=lMS4b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 800 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=lMS5d lab=vbn}
C {lab_pin.sym} 2380 800 0 0 {name=lMS5g lab=s2}
C {lab_pin.sym} 2420 830 0 1 {name=lMS5s lab=cap_ctrl_p}
C {lab_pin.sym} 2420 800 0 1 {name=lMS5b lab=vss}
T {NMOS alone, vbn and vctrl sit near 0.7 V} 2460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=lMS6d lab=vbn}
C {lab_pin.sym} 2380 1000 0 0 {name=lMS6g lab=s2}
C {lab_pin.sym} 2420 1030 0 1 {name=lMS6s lab=cap_ctrl_n}
C {lab_pin.sym} 2420 1000 0 1 {name=lMS6b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MS7 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lMS7d lab=outp}
C {lab_pin.sym} 2980 0 0 0 {name=lMS7g lab=s1}
C {lab_pin.sym} 3020 30 0 1 {name=lMS7s lab=cap_out_p}
C {lab_pin.sym} 3020 0 0 1 {name=lMS7b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MS8 L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=lMS8d lab=outp}
C {lab_pin.sym} 2980 200 0 0 {name=lMS8g lab=s1_b}
C {lab_pin.sym} 3020 170 0 1 {name=lMS8s lab=cap_out_p}
C {lab_pin.sym} 3020 200 0 1 {name=lMS8b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=MS9 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=lMS9d lab=outn}
C {lab_pin.sym} 2980 400 0 0 {name=lMS9g lab=s1}
C {lab_pin.sym} 3020 430 0 1 {name=lMS9s lab=cap_out_n}
C {lab_pin.sym} 3020 400 0 1 {name=lMS9b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 600 0 0 {name=MS10 L=0.35 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=lMS10d lab=outn}
C {lab_pin.sym} 2980 600 0 0 {name=lMS10g lab=s1_b}
C {lab_pin.sym} 3020 570 0 1 {name=lMS10s lab=cap_out_n}
C {lab_pin.sym} 3020 600 0 1 {name=lMS10b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 800 0 0 {name=MS11 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=lMS11d lab=vctrl}
C {lab_pin.sym} 2980 800 0 0 {name=lMS11g lab=s1}
C {lab_pin.sym} 3020 830 0 1 {name=lMS11s lab=cap_ctrl_p}
C {lab_pin.sym} 3020 800 0 1 {name=lMS11b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1000 0 0 {name=MS12 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=lMS12d lab=vctrl}
C {lab_pin.sym} 2980 1000 0 0 {name=lMS12g lab=s1}
C {lab_pin.sym} 3020 1030 0 1 {name=lMS12s lab=cap_ctrl_n}
C {lab_pin.sym} 3020 1000 0 1 {name=lMS12b lab=vss}
