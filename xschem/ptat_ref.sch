v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_ref.sch    PTAT current from a switched-capacitor loop} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 -280 0 0 {name=p_pump lab=pump}
C {ipin.sym} -400 -260 0 0 {name=p_pump_b lab=pump_b}
C {ipin.sym} -400 -240 0 0 {name=p_fill lab=fill}
C {ipin.sym} -400 -220 0 0 {name=p_fill_b lab=fill_b}
C {ipin.sym} -400 -200 0 0 {name=p_hold lab=hold}
C {ipin.sym} -400 -180 0 0 {name=p_hold_b lab=hold_b}
C {ipin.sym} -400 -160 0 0 {name=p_preset lab=preset}
C {ipin.sym} -400 -140 0 0 {name=p_preset_b lab=preset_b}
C {opin.sym} -400 -120 0 0 {name=p_iu lab=iu}
C {iopin.sym} -400 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
T {Bias from the ibias pin} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 L=4 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMB0d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=lMB0g lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=lMB0s lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lMB0b lab=vdd}
T {diode on the 10 uA sink, W/L of 4} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB1 L=4 W=1.26 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=lMB1d lab=bias_n}
C {lab_pin.sym} -20 200 0 0 {name=lMB1g lab=ibias}
C {lab_pin.sym} 20 170 0 1 {name=lMB1s lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=lMB1b lab=vdd}
T {1 uA into the NMOS diode} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lMB2d lab=bias_n}
C {lab_pin.sym} -20 400 0 0 {name=lMB2g lab=bias_n}
C {lab_pin.sym} 20 430 0 1 {name=lMB2s lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=lMB2b lab=vss}
T {NMOS diode, 1 uA} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MB3 L=2.75 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=lMB3d lab=ref}
C {lab_pin.sym} -20 600 0 0 {name=lMB3g lab=ibias}
C {lab_pin.sym} 20 570 0 1 {name=lMB3s lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=lMB3b lab=vdd}
T {800 nA, four times the 27 C current of the held device} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MB4 L=4 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lMB4d lab=casc_p}
C {lab_pin.sym} -20 800 0 0 {name=lMB4g lab=bias_n}
C {lab_pin.sym} 20 830 0 1 {name=lMB4s lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=lMB4b lab=vss}
T {0.5 uA for the cascode bias} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=RB L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=lRBp lab=vdd}
C {lab_pin.sym} 0 1030 0 1 {name=lRBm lab=casc_top}
C {lab_pin.sym} -20 1000 0 0 {name=lRBb lab=vss}
T {0.25 V across the core sources} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MB5 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=lMB5d lab=casc_p}
C {lab_pin.sym} -20 1200 0 0 {name=lMB5g lab=casc_p}
C {lab_pin.sym} 20 1170 0 1 {name=lMB5s lab=casc_top}
C {lab_pin.sym} 20 1200 0 1 {name=lMB5b lab=vdd}
T {a cascode at its current} 60 1190 0 0 0.2 0.2 {}
T {PTAT core, 0.5 uA a branch at 27 C} 760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=lMP1d lab=source1}
C {lab_pin.sym} 780 0 0 0 {name=lMP1g lab=gate_core}
C {lab_pin.sym} 820 -30 0 1 {name=lMP1s lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=lMP1b lab=vdd}
T {branch of the single emitter} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=lMP2d lab=source2}
C {lab_pin.sym} 780 200 0 0 {name=lMP2g lab=gate_core}
C {lab_pin.sym} 820 170 0 1 {name=lMP2s lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=lMP2b lab=vdd}
T {branch of the eight emitters} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=lMP3d lab=source3}
C {lab_pin.sym} 780 400 0 0 {name=lMP3g lab=gate_core}
C {lab_pin.sym} 820 370 0 1 {name=lMP3s lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=lMP3b lab=vdd}
T {two copies into the ratio resistor} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=lMP4d lab=source4}
C {lab_pin.sym} 780 600 0 0 {name=lMP4g lab=gate_core}
C {lab_pin.sym} 820 570 0 1 {name=lMP4s lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=lMP4b lab=vdd}
T {second copy, halves the fill time constant} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MC1 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=lMC1d lab=shift_small}
C {lab_pin.sym} 780 800 0 0 {name=lMC1g lab=casc_p}
C {lab_pin.sym} 820 770 0 1 {name=lMC1s lab=source1}
C {lab_pin.sym} 820 800 0 1 {name=lMC1b lab=vdd}
T {cascode, keeps 0.25 V across MP1} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MC2 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=lMC2d lab=shift_large}
C {lab_pin.sym} 780 1000 0 0 {name=lMC2g lab=casc_p}
C {lab_pin.sym} 820 970 0 1 {name=lMC2s lab=source2}
C {lab_pin.sym} 820 1000 0 1 {name=lMC2b lab=vdd}
T {same as MC1} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MC3 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=lMC3d lab=ptat}
C {lab_pin.sym} 780 1200 0 0 {name=lMC3g lab=casc_p}
C {lab_pin.sym} 820 1170 0 1 {name=lMC3s lab=source3}
C {lab_pin.sym} 820 1200 0 1 {name=lMC3b lab=vdd}
T {same as MC1} 860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=MC4 L=1 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1430 0 1 {name=lMC4d lab=ptat}
C {lab_pin.sym} 780 1400 0 0 {name=lMC4g lab=casc_p}
C {lab_pin.sym} 820 1370 0 1 {name=lMC4s lab=source4}
C {lab_pin.sym} 820 1400 0 1 {name=lMC4b lab=vdd}
T {same as MC1} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=lCKa lab=vdd}
C {lab_pin.sym} 800 1630 0 1 {name=lCKb lab=gate_core}
T {1 pF, dominant pole of the core loop} 840 1590 0 0 0.2 0.2 {}
T {PNP pair 1:8, centre unit and ring} 1560 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 0 0 0 {name=QC model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=lQCc lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=lQCb lab=vss}
C {lab_pin.sym} 1620 -30 0 1 {name=lQCe lab=e_small}
T {centre unit} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=lQ1c lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=lQ1b lab=vss}
C {lab_pin.sym} 1620 170 0 1 {name=lQ1e lab=e_large}
T {ring unit, one of eight} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 400 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=lQ2c lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=lQ2b lab=vss}
C {lab_pin.sym} 1620 370 0 1 {name=lQ2e lab=e_large}
T {ring unit, one of eight} 1660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 600 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=lQ3c lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=lQ3b lab=vss}
C {lab_pin.sym} 1620 570 0 1 {name=lQ3e lab=e_large}
T {ring unit, one of eight} 1660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 800 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=lQ4c lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=lQ4b lab=vss}
C {lab_pin.sym} 1620 770 0 1 {name=lQ4e lab=e_large}
T {ring unit, one of eight} 1660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 1000 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=lQ5c lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=lQ5b lab=vss}
C {lab_pin.sym} 1620 970 0 1 {name=lQ5e lab=e_large}
T {ring unit, one of eight} 1660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 1200 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=lQ6c lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=lQ6b lab=vss}
C {lab_pin.sym} 1620 1170 0 1 {name=lQ6e lab=e_large}
T {ring unit, one of eight} 1660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 1400 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=lQ7c lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=lQ7b lab=vss}
C {lab_pin.sym} 1620 1370 0 1 {name=lQ7e lab=e_large}
T {ring unit, one of eight} 1660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 1600 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 1 {name=lQ8c lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=lQ8b lab=vss}
C {lab_pin.sym} 1620 1570 0 1 {name=lQ8e lab=e_large}
T {ring unit, one of eight} 1660 1590 0 0 0.2 0.2 {}
T {Resistors, 110 kOhm units} 2160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 0 0 0 {name=R1 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 1 {name=lR1p lab=sense}
C {lab_pin.sym} 2200 30 0 1 {name=lR1m lab=e_large}
C {lab_pin.sym} 2180 0 0 0 {name=lR1b lab=vss}
T {one unit carries dVBE} 2240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 200 0 0 {name=RS1 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 1 {name=lRS1p lab=shift_small}
C {lab_pin.sym} 2200 230 0 1 {name=lRS1m lab=mid_small}
C {lab_pin.sym} 2180 200 0 0 {name=lRS1b lab=vss}
T {level shift, two units in each branch} 2240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 400 0 0 {name=RS2 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 1 {name=lRS2p lab=mid_small}
C {lab_pin.sym} 2200 430 0 1 {name=lRS2m lab=e_small}
C {lab_pin.sym} 2180 400 0 0 {name=lRS2b lab=vss}
T {lifts the inputs 0.11 V at 27 C} 2240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 600 0 0 {name=RS3 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 570 0 1 {name=lRS3p lab=shift_large}
C {lab_pin.sym} 2200 630 0 1 {name=lRS3m lab=mid_large}
C {lab_pin.sym} 2180 600 0 0 {name=lRS3b lab=vss}
T {same as RS1} 2240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 800 0 0 {name=RS4 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 770 0 1 {name=lRS4p lab=mid_large}
C {lab_pin.sym} 2200 830 0 1 {name=lRS4m lab=sense}
C {lab_pin.sym} 2180 800 0 0 {name=lRS4b lab=vss}
T {same as RS2} 2240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 1000 0 0 {name=R2a L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 970 0 1 {name=lR2ap lab=ptat}
C {lab_pin.sym} 2200 1030 0 1 {name=lR2am lab=ratio1}
C {lab_pin.sym} 2180 1000 0 0 {name=lR2ab lab=vss}
T {seven pairs on twice the current, V_PTAT = 7 dVBE} 2240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 1200 0 0 {name=R2b L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1170 0 1 {name=lR2bp lab=ptat}
C {lab_pin.sym} 2200 1230 0 1 {name=lR2bm lab=ratio1}
C {lab_pin.sym} 2180 1200 0 0 {name=lR2bb lab=vss}
T {parallel unit} 2240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 1400 0 0 {name=R3a L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1370 0 1 {name=lR3ap lab=ratio1}
C {lab_pin.sym} 2200 1430 0 1 {name=lR3am lab=ratio2}
C {lab_pin.sym} 2180 1400 0 0 {name=lR3ab lab=vss}
T {ratio unit} 2240 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 1600 0 0 {name=R3b L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1570 0 1 {name=lR3bp lab=ratio1}
C {lab_pin.sym} 2200 1630 0 1 {name=lR3bm lab=ratio2}
C {lab_pin.sym} 2180 1600 0 0 {name=lR3bb lab=vss}
T {parallel unit} 2240 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 1800 0 0 {name=R4a L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1770 0 1 {name=lR4ap lab=ratio2}
C {lab_pin.sym} 2200 1830 0 1 {name=lR4am lab=ratio3}
C {lab_pin.sym} 2180 1800 0 0 {name=lR4ab lab=vss}
T {ratio unit} 2240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 2000 0 0 {name=R4b L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1970 0 1 {name=lR4bp lab=ratio2}
C {lab_pin.sym} 2200 2030 0 1 {name=lR4bm lab=ratio3}
C {lab_pin.sym} 2180 2000 0 0 {name=lR4bb lab=vss}
T {parallel unit} 2240 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 2200 0 0 {name=R5a L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2170 0 1 {name=lR5ap lab=ratio3}
C {lab_pin.sym} 2200 2230 0 1 {name=lR5am lab=ratio4}
C {lab_pin.sym} 2180 2200 0 0 {name=lR5ab lab=vss}
T {ratio unit} 2240 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 2400 0 0 {name=R5b L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2370 0 1 {name=lR5bp lab=ratio3}
C {lab_pin.sym} 2200 2430 0 1 {name=lR5bm lab=ratio4}
C {lab_pin.sym} 2180 2400 0 0 {name=lR5bb lab=vss}
T {parallel unit} 2240 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 2600 0 0 {name=R6a L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2570 0 1 {name=lR6ap lab=ratio4}
C {lab_pin.sym} 2200 2630 0 1 {name=lR6am lab=ratio5}
C {lab_pin.sym} 2180 2600 0 0 {name=lR6ab lab=vss}
T {ratio unit} 2240 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 2800 0 0 {name=R6b L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2770 0 1 {name=lR6bp lab=ratio4}
C {lab_pin.sym} 2200 2830 0 1 {name=lR6bm lab=ratio5}
C {lab_pin.sym} 2180 2800 0 0 {name=lR6bb lab=vss}
T {parallel unit} 2240 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 3000 0 0 {name=R7a L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2970 0 1 {name=lR7ap lab=ratio5}
C {lab_pin.sym} 2200 3030 0 1 {name=lR7am lab=ratio6}
C {lab_pin.sym} 2180 3000 0 0 {name=lR7ab lab=vss}
T {ratio unit} 2240 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 3200 0 0 {name=R7b L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 3170 0 1 {name=lR7bp lab=ratio5}
C {lab_pin.sym} 2200 3230 0 1 {name=lR7bm lab=ratio6}
C {lab_pin.sym} 2180 3200 0 0 {name=lR7bb lab=vss}
T {parallel unit} 2240 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 3400 0 0 {name=R8a L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 3370 0 1 {name=lR8ap lab=ratio6}
C {lab_pin.sym} 2200 3430 0 1 {name=lR8am lab=vss}
C {lab_pin.sym} 2180 3400 0 0 {name=lR8ab lab=vss}
T {ratio unit} 2240 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 3600 0 0 {name=R8b L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 3570 0 1 {name=lR8bp lab=ratio6}
C {lab_pin.sym} 2200 3630 0 1 {name=lR8bm lab=vss}
C {lab_pin.sym} 2180 3600 0 0 {name=lR8bb lab=vss}
T {parallel unit} 2240 3590 0 0 0.2 0.2 {}
T {dVBE amplifier} 2760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MA1 L=4 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMA1d lab=mirror_core}
C {lab_pin.sym} 2780 0 0 0 {name=lMA1g lab=shift_large}
C {lab_pin.sym} 2820 30 0 1 {name=lMA1s lab=tail_core}
C {lab_pin.sym} 2820 0 0 1 {name=lMA1b lab=vss}
T {LVT in weak inversion, inputs near VBE + 0.11 V} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 200 0 0 {name=MA2 L=4 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=lMA2d lab=gate_core}
C {lab_pin.sym} 2780 200 0 0 {name=lMA2g lab=shift_small}
C {lab_pin.sym} 2820 230 0 1 {name=lMA2s lab=tail_core}
C {lab_pin.sym} 2820 200 0 1 {name=lMA2b lab=vss}
T {same as MA1} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 400 0 0 {name=MA3 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=lMA3d lab=mirror_core}
C {lab_pin.sym} 2780 400 0 0 {name=lMA3g lab=mirror_core}
C {lab_pin.sym} 2820 370 0 1 {name=lMA3s lab=vdd}
C {lab_pin.sym} 2820 400 0 1 {name=lMA3b lab=vdd}
T {same size and current as MP1, no systematic offset} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 600 0 0 {name=MA4 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=lMA4d lab=gate_core}
C {lab_pin.sym} 2780 600 0 0 {name=lMA4g lab=mirror_core}
C {lab_pin.sym} 2820 570 0 1 {name=lMA4s lab=vdd}
C {lab_pin.sym} 2820 600 0 1 {name=lMA4b lab=vdd}
T {same as MA3} 2860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MA5 L=4 W=2 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=lMA5d lab=tail_core}
C {lab_pin.sym} 2780 800 0 0 {name=lMA5g lab=tail_bias}
C {lab_pin.sym} 2820 830 0 1 {name=lMA5s lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=lMA5b lab=vss}
T {tail of two branch currents, so MA3 matches MP1 at every temperature} 2860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1000 0 0 {name=MA6 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 1 {name=lMA6d lab=tail_bias}
C {lab_pin.sym} 2780 1000 0 0 {name=lMA6g lab=gate_core}
C {lab_pin.sym} 2820 970 0 1 {name=lMA6s lab=vdd}
C {lab_pin.sym} 2820 1000 0 1 {name=lMA6b lab=vdd}
T {copy of a branch} 2860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MA7 L=4 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=lMA7d lab=tail_bias}
C {lab_pin.sym} 2780 1200 0 0 {name=lMA7g lab=tail_bias}
C {lab_pin.sym} 2820 1230 0 1 {name=lMA7s lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=lMA7b lab=vss}
T {half of MA5} 2860 1190 0 0 0.2 0.2 {}
T {Start-up} 3360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 0 0 0 {name=MS1 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=lMS1d lab=start}
C {lab_pin.sym} 3380 0 0 0 {name=lMS1g lab=gate_core}
C {lab_pin.sym} 3420 -30 0 1 {name=lMS1s lab=vdd}
C {lab_pin.sym} 3420 0 0 1 {name=lMS1b lab=vdd}
T {senses the core current} 3460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=lMS2d lab=start}
C {lab_pin.sym} 3380 200 0 0 {name=lMS2g lab=bias_n}
C {lab_pin.sym} 3420 230 0 1 {name=lMS2s lab=vss}
C {lab_pin.sym} 3420 200 0 1 {name=lMS2b lab=vss}
T {0.2 uA, below the 0.5 uA of a running core} 3460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 400 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 430 0 1 {name=lMS3d lab=vss}
C {lab_pin.sym} 3380 400 0 0 {name=lMS3g lab=start}
C {lab_pin.sym} 3420 370 0 1 {name=lMS3s lab=gate_core}
C {lab_pin.sym} 3420 400 0 1 {name=lMS3b lab=vdd}
T {pulls gate_core down while the core is off} 3460 390 0 0 0.2 0.2 {}
T {Integrator amplifier} 3960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 0 0 0 {name=MI1 L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=lMI1d lab=mirror_int}
C {lab_pin.sym} 3980 0 0 0 {name=lMI1g lab=sum}
C {lab_pin.sym} 4020 30 0 1 {name=lMI1s lab=tail_int}
C {lab_pin.sym} 4020 0 0 1 {name=lMI1b lab=vss}
T {LVT pair in weak inversion, inverting input} 4060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 200 0 0 {name=MI2 L=1 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=lMI2d lab=stage1}
C {lab_pin.sym} 3980 200 0 0 {name=lMI2g lab=ref}
C {lab_pin.sym} 4020 230 0 1 {name=lMI2s lab=tail_int}
C {lab_pin.sym} 4020 200 0 1 {name=lMI2b lab=vss}
T {same as MI1} 4060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 400 0 0 {name=MI3 L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 430 0 1 {name=lMI3d lab=mirror_int}
C {lab_pin.sym} 3980 400 0 0 {name=lMI3g lab=mirror_int}
C {lab_pin.sym} 4020 370 0 1 {name=lMI3s lab=vdd}
C {lab_pin.sym} 4020 400 0 1 {name=lMI3b lab=vdd}
T {mirror load, L = 2 for gain} 4060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 600 0 0 {name=MI4 L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 630 0 1 {name=lMI4d lab=stage1}
C {lab_pin.sym} 3980 600 0 0 {name=lMI4g lab=mirror_int}
C {lab_pin.sym} 4020 570 0 1 {name=lMI4s lab=vdd}
C {lab_pin.sym} 4020 600 0 1 {name=lMI4b lab=vdd}
T {same as MI3} 4060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=MI5 L=4 W=2 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 770 0 1 {name=lMI5d lab=tail_int}
C {lab_pin.sym} 3980 800 0 0 {name=lMI5g lab=int_bias}
C {lab_pin.sym} 4020 830 0 1 {name=lMI5s lab=vss}
C {lab_pin.sym} 4020 800 0 1 {name=lMI5b lab=vss}
T {PTAT tail, so the ramp error at sum scales with I_ret} 4060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1000 0 0 {name=MI8 L=4 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 1030 0 1 {name=lMI8d lab=int_bias}
C {lab_pin.sym} 3980 1000 0 0 {name=lMI8g lab=gate_core}
C {lab_pin.sym} 4020 970 0 1 {name=lMI8s lab=vdd}
C {lab_pin.sym} 4020 1000 0 1 {name=lMI8b lab=vdd}
T {copy of a core branch} 4060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=MI9 L=4 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=lMI9d lab=int_bias}
C {lab_pin.sym} 3980 1200 0 0 {name=lMI9g lab=int_bias}
C {lab_pin.sym} 4020 1230 0 1 {name=lMI9s lab=vss}
C {lab_pin.sym} 4020 1200 0 1 {name=lMI9b lab=vss}
T {half of MI5} 4060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1400 0 0 {name=MI6 L=2 W=12 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 1430 0 1 {name=lMI6d lab=out_int}
C {lab_pin.sym} 3980 1400 0 0 {name=lMI6g lab=stage1}
C {lab_pin.sym} 4020 1370 0 1 {name=lMI6s lab=vdd}
C {lab_pin.sym} 4020 1400 0 1 {name=lMI6b lab=vdd}
T {six times MI3 at six times its current} 4060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1600 0 0 {name=MI7 L=4 W=6 nf=6 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1570 0 1 {name=lMI7d lab=out_int}
C {lab_pin.sym} 3980 1600 0 0 {name=lMI7g lab=int_bias}
C {lab_pin.sym} 4020 1630 0 1 {name=lMI7s lab=vss}
C {lab_pin.sym} 4020 1600 0 1 {name=lMI7b lab=vss}
T {3 uA sink, six times MI9} 4060 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 2200 0 0 {name=RZ L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 2170 0 1 {name=lRZp lab=stage1}
C {lab_pin.sym} 4000 2230 0 1 {name=lRZm lab=miller}
C {lab_pin.sym} 3980 2200 0 0 {name=lRZb lab=vss}
T {40 kOhm, zero ahead of the output pole with the hold load} 4040 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 2400 0 0 {name=CC model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 2370 0 1 {name=lCCa lab=miller}
C {lab_pin.sym} 4000 2430 0 1 {name=lCCb lab=out_int}
T {Miller capacitor} 4040 2390 0 0 0.2 0.2 {}
T {Flying and integrating capacitors} 4760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 0 0 0 {name=CF model=cap_mim_m3_1 W=32.2 L=32.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 1 {name=lCFa lab=plate_top}
C {lab_pin.sym} 4800 30 0 1 {name=lCFb lab=plate_bottom}
T {C_fly, 2.09 pF, bottom plate on the switched side} 4840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 200 0 0 {name=CI model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 170 0 1 {name=lCIa lab=sum}
C {lab_pin.sym} 4800 230 0 1 {name=lCIb lab=out_int}
T {C_int, per-period loop gain about 0.85} 4840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 400 0 0 {name=CR model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 370 0 1 {name=lCRa lab=ref}
C {lab_pin.sym} 4800 430 0 1 {name=lCRb lab=vss}
T {takes the fill charge, recovers in 1 us} 4840 390 0 0 0.2 0.2 {}
T {Charge and transfer switches} 5360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 0 0 0 {name=SFA L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=lSFAd lab=plate_bottom}
C {lab_pin.sym} 5380 0 0 0 {name=lSFAg lab=fill}
C {lab_pin.sym} 5420 30 0 1 {name=lSFAs lab=ptat}
C {lab_pin.sym} 5420 0 0 1 {name=lSFAb lab=vss}
T {NMOS alone below 0.5 V} 5460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 200 0 0 {name=SFBN L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=lSFBNd lab=plate_top}
C {lab_pin.sym} 5380 200 0 0 {name=lSFBNg lab=fill}
C {lab_pin.sym} 5420 230 0 1 {name=lSFBNs lab=ref}
C {lab_pin.sym} 5420 200 0 1 {name=lSFBNb lab=vss}
T {top plate on ref while filling} 5460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 400 0 0 {name=SFBP L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 430 0 1 {name=lSFBPd lab=plate_top}
C {lab_pin.sym} 5380 400 0 0 {name=lSFBPg lab=fill_b}
C {lab_pin.sym} 5420 370 0 1 {name=lSFBPs lab=ref}
C {lab_pin.sym} 5420 400 0 1 {name=lSFBPb lab=vdd}
T {LVT PMOS conducts near 1 V at slow_cold} 5460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 600 0 0 {name=SPA L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 570 0 1 {name=lSPAd lab=plate_bottom}
C {lab_pin.sym} 5380 600 0 0 {name=lSPAg lab=pump}
C {lab_pin.sym} 5420 630 0 1 {name=lSPAs lab=vss}
C {lab_pin.sym} 5420 600 0 1 {name=lSPAb lab=vss}
T {bottom plate to vss} 5460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 800 0 0 {name=SPBN L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 770 0 1 {name=lSPBNd lab=plate_top}
C {lab_pin.sym} 5380 800 0 0 {name=lSPBNg lab=pump}
C {lab_pin.sym} 5420 830 0 1 {name=lSPBNs lab=sum}
C {lab_pin.sym} 5420 800 0 1 {name=lSPBNb lab=vss}
T {top plate on the summing node} 5460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 1000 0 0 {name=SPBP L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 1030 0 1 {name=lSPBPd lab=plate_top}
C {lab_pin.sym} 5380 1000 0 0 {name=lSPBPg lab=pump_b}
C {lab_pin.sym} 5420 970 0 1 {name=lSPBPs lab=sum}
C {lab_pin.sym} 5420 1000 0 1 {name=lSPBPb lab=vdd}
T {LVT PMOS conducts near 1 V at slow_cold} 5460 990 0 0 0.2 0.2 {}
T {Preset, hold and output track} 5960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 0 0 0 {name=SRN L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=lSRNd lab=sum}
C {lab_pin.sym} 5980 0 0 0 {name=lSRNg lab=preset}
C {lab_pin.sym} 6020 30 0 1 {name=lSRNs lab=out_int}
C {lab_pin.sym} 6020 0 0 1 {name=lSRNb lab=vss}
T {integrator reset, out_int = ref} 6060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 200 0 0 {name=SRP L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 230 0 1 {name=lSRPd lab=sum}
C {lab_pin.sym} 5980 200 0 0 {name=lSRPg lab=preset_b}
C {lab_pin.sym} 6020 170 0 1 {name=lSRPs lab=out_int}
C {lab_pin.sym} 6020 200 0 1 {name=lSRPb lab=vdd}
T {LVT PMOS conducts near 1 V at slow_cold} 6060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 400 0 0 {name=SQN L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 370 0 1 {name=lSQNd lab=held}
C {lab_pin.sym} 5980 400 0 0 {name=lSQNg lab=preset}
C {lab_pin.sym} 6020 430 0 1 {name=lSQNs lab=ref}
C {lab_pin.sym} 6020 400 0 1 {name=lSQNb lab=vss}
T {held gate at its 27 C value} 6060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 600 0 0 {name=SQP L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 630 0 1 {name=lSQPd lab=held}
C {lab_pin.sym} 5980 600 0 0 {name=lSQPg lab=preset_b}
C {lab_pin.sym} 6020 570 0 1 {name=lSQPs lab=ref}
C {lab_pin.sym} 6020 600 0 1 {name=lSQPb lab=vdd}
T {LVT PMOS conducts near 1 V at slow_cold} 6060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 800 0 0 {name=SHN L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 770 0 1 {name=lSHNd lab=out_int}
C {lab_pin.sym} 5980 800 0 0 {name=lSHNg lab=hold}
C {lab_pin.sym} 6020 830 0 1 {name=lSHNs lab=held}
C {lab_pin.sym} 6020 800 0 1 {name=lSHNb lab=vss}
T {sample, t = 4 to 5 us} 6060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 1000 0 0 {name=SHP L=0.35 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 1030 0 1 {name=lSHPd lab=out_int}
C {lab_pin.sym} 5980 1000 0 0 {name=lSHPg lab=hold_b}
C {lab_pin.sym} 6020 970 0 1 {name=lSHPs lab=held}
C {lab_pin.sym} 6020 1000 0 1 {name=lSHPb lab=vdd}
T {LVT PMOS conducts near 1 V at slow_cold} 6060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1200 0 0 {name=STN L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1170 0 1 {name=lSTNd lab=gate_unit}
C {lab_pin.sym} 5980 1200 0 0 {name=lSTNg lab=hold_b}
C {lab_pin.sym} 6020 1230 0 1 {name=lSTNs lab=gate_out}
C {lab_pin.sym} 6020 1200 0 1 {name=lSTNb lab=vss}
T {output gates frozen while held moves} 6060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 1400 0 0 {name=STP L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1430 0 1 {name=lSTPd lab=gate_unit}
C {lab_pin.sym} 5980 1400 0 0 {name=lSTPg lab=hold}
C {lab_pin.sym} 6020 1370 0 1 {name=lSTPs lab=gate_out}
C {lab_pin.sym} 6020 1400 0 1 {name=lSTPb lab=vdd}
T {PMOS side, minimum size} 6060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 1600 0 0 {name=CH model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 1570 0 1 {name=lCHa lab=held}
C {lab_pin.sym} 6000 1630 0 1 {name=lCHb lab=vss}
T {0.5 pF hold capacitor} 6040 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 1800 0 0 {name=CO model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 1770 0 1 {name=lCOa lab=vdd}
C {lab_pin.sym} 6000 1830 0 1 {name=lCOb lab=gate_out}
T {1 pF on the output gates} 6040 1790 0 0 0.2 0.2 {}
T {Held current and preset replica} 6560 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 0 0 0 {name=MH1 L=20 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 1 {name=lMH1d lab=gate_unit}
C {lab_pin.sym} 6580 0 0 0 {name=lMH1g lab=held}
C {lab_pin.sym} 6620 30 0 1 {name=lMH1s lab=held_mid}
C {lab_pin.sym} 6620 0 0 1 {name=lMH1b lab=vss}
T {held device, 200 nA, 40 um long for a low gm} 6660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 200 0 0 {name=MH2 L=20 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6620 170 0 1 {name=lMH2d lab=held_mid}
C {lab_pin.sym} 6580 200 0 0 {name=lMH2g lab=held}
C {lab_pin.sym} 6620 230 0 1 {name=lMH2s lab=vss}
C {lab_pin.sym} 6620 200 0 1 {name=lMH2b lab=vss}
T {second half of the stack} 6660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 400 0 0 {name=MRa L=20 W=1.68 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6620 370 0 1 {name=lMRad lab=ref}
C {lab_pin.sym} 6580 400 0 0 {name=lMRag lab=ref}
C {lab_pin.sym} 6620 430 0 1 {name=lMRas lab=ref_mid1}
C {lab_pin.sym} 6620 400 0 1 {name=lMRab lab=vss}
T {held stack four times wide at its 27 C current, 200 kOhm on ref} 6660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 600 0 0 {name=MRb L=20 W=1.68 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6620 570 0 1 {name=lMRbd lab=ref_mid1}
C {lab_pin.sym} 6580 600 0 0 {name=lMRbg lab=ref}
C {lab_pin.sym} 6620 630 0 1 {name=lMRbs lab=vss}
C {lab_pin.sym} 6620 600 0 1 {name=lMRbb lab=vss}
T {lower half} 6660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 0 0 0 {name=UD L=8 W=1.68 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 30 0 1 {name=lUDd lab=gate_unit}
C {lab_pin.sym} 7180 0 0 0 {name=lUDg lab=gate_unit}
C {lab_pin.sym} 7220 -30 0 1 {name=lUDs lab=vdd}
C {lab_pin.sym} 7220 0 0 1 {name=lUDb lab=vdd}
T {four diode units of 50 nA, strong inversion} 7260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 800 0 0 {name=UR L=8 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 830 0 1 {name=lURd lab=sum}
C {lab_pin.sym} 7180 800 0 0 {name=lURg lab=gate_unit}
C {lab_pin.sym} 7220 770 0 1 {name=lURs lab=vdd}
C {lab_pin.sym} 7220 800 0 1 {name=lURb lab=vdd}
T {return unit, I_ret = C_fly V_PTAT / 16 us} 7260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 1000 0 0 {name=UO L=8 W=2.52 nf=6 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 1030 0 1 {name=lUOd lab=iu}
C {lab_pin.sym} 7180 1000 0 0 {name=lUOg lab=gate_out}
C {lab_pin.sym} 7220 970 0 1 {name=lUOs lab=vdd}
C {lab_pin.sym} 7220 1000 0 1 {name=lUOb lab=vdd}
T {six output units of 50 nA, so I_u is six times UR} 7260 990 0 0 0.2 0.2 {}
