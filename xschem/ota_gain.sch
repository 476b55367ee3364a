v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_gain.sch    Core OTA of the chopper amplifier} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -260 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -240 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -400 -200 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -400 -180 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
T {Bias from the 10 uA sunk out of ibias} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB1 L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMB1d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=lMB1g lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=lMB1s lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lMB1b lab=vdd}
T {10 uA reference diode, unit of every PMOS source} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MB2 L=1 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=lMB2d lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=lMB2g lab=ibias}
C {lab_pin.sym} 20 270 0 1 {name=lMB2s lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=lMB2b lab=vdd}
T {two units against mismatch, 20 uA into the sink reference} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB3 L=1 W=16 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=lMB3d lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=lMB3g lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=lMB3s lab=sink_reference}
C {lab_pin.sym} 20 600 0 1 {name=lMB3b lab=vss}
T {two sink units, 20 uA} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RB3 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=lRB3p lab=sink_reference}
C {lab_pin.sym} 0 930 0 1 {name=lRB3m lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=lRB3b lab=vss}
T {unit degeneration, 0.2 V at 10 uA} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=RB3_2 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=lRB3_2p lab=sink_reference}
C {lab_pin.sym} 0 1230 0 1 {name=lRB3_2m lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=lRB3_2b lab=vss}
T {second unit of the reference} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MB4 L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=lMB4d lab=vbnc}
C {lab_pin.sym} 480 0 0 0 {name=lMB4g lab=ibias}
C {lab_pin.sym} 520 -30 0 1 {name=lMB4s lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=lMB4b lab=vdd}
T {10 uA into the NMOS cascode bias} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MB5 L=2 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=lMB5d lab=vbnc}
C {lab_pin.sym} 480 300 0 0 {name=lMB5g lab=vbnc}
C {lab_pin.sym} 520 330 0 1 {name=lMB5s lab=cascode_n_reference}
C {lab_pin.sym} 520 300 0 1 {name=lMB5b lab=vss}
T {one eighth of the MC1 density} 560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 600 0 0 {name=RB5 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 1 {name=lRB5p lab=cascode_n_reference}
C {lab_pin.sym} 500 630 0 1 {name=lRB5m lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=lRB5b lab=vss}
T {unit, replica of the sink source voltage} 540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MB6 L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=lMB6d lab=vbpc}
C {lab_pin.sym} 980 300 0 0 {name=lMB6g lab=vbn}
C {lab_pin.sym} 1020 330 0 1 {name=lMB6s lab=sink_replica}
C {lab_pin.sym} 1020 300 0 1 {name=lMB6b lab=vss}
T {sink unit, 10 uA} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 600 0 0 {name=RB6 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 1 {name=lRB6p lab=sink_replica}
C {lab_pin.sym} 1000 630 0 1 {name=lRB6m lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=lRB6b lab=vss}
T {unit degeneration} 1040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MB7 L=1 W=16 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=lMB7d lab=vbpc}
C {lab_pin.sym} 980 0 0 0 {name=lMB7g lab=vbpc}
C {lab_pin.sym} 1020 -30 0 1 {name=lMB7s lab=cascode_p_reference}
C {lab_pin.sym} 1020 0 0 1 {name=lMB7b lab=vdd}
T {same density as the PMOS cascodes} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -300 0 0 {name=RB7 L=31.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 1 {name=lRB7p lab=vdd}
C {lab_pin.sym} 1000 -270 0 1 {name=lRB7m lab=cascode_p_reference}
C {lab_pin.sym} 980 -300 0 0 {name=lRB7b lab=vss}
T {30 k: 0.3 V across the PMOS loads} 1040 -310 0 0 0.2 0.2 {}
T {Folded cascode} 1500 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MT L=1 W=64 nf=16 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=lMTd lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=lMTg lab=ibias}
C {lab_pin.sym} 1520 -30 0 1 {name=lMTs lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=lMTb lab=vdd}
T {8 units, 80 uA} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MTS L=1 W=32 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=lMTSd lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=lMTSg lab=cmp}
C {lab_pin.sym} 2020 -30 0 1 {name=lMTSs lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=lMTSb lab=vdd}
T {4 units of MF9, 40 uA at balance} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M1 L=0.5 W=480 nf=96 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=lM1d lab=foldp}
C {lab_pin.sym} 1480 300 0 0 {name=lM1g lab=inp}
C {lab_pin.sym} 1520 270 0 1 {name=lM1s lab=tail}
C {lab_pin.sym} 1520 300 0 1 {name=lM1b lab=vdd}
T {gm near 0.9 mS hot, large area for offset, bulk on vdd to lift the tail} 1560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M2 L=0.5 W=480 nf=96 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=lM2d lab=foldn}
C {lab_pin.sym} 1980 300 0 0 {name=lM2g lab=inn}
C {lab_pin.sym} 2020 270 0 1 {name=lM2s lab=tail}
C {lab_pin.sym} 2020 300 0 1 {name=lM2b lab=vdd}
T {matched to M1} 2060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MS1 L=1 W=56 nf=7 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=lMS1d lab=foldp}
C {lab_pin.sym} 1480 600 0 0 {name=lMS1g lab=vbn}
C {lab_pin.sym} 1520 630 0 1 {name=lMS1s lab=sink_p}
C {lab_pin.sym} 1520 600 0 1 {name=lMS1b lab=vss}
T {7 sink units, 70 uA} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 900 0 0 {name=RS1_1 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 870 0 1 {name=lRS1_1p lab=sink_p}
C {lab_pin.sym} 1560 930 0 1 {name=lRS1_1m lab=vss}
C {lab_pin.sym} 1540 900 0 0 {name=lRS1_1b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 900 0 0 {name=RS1_2 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 870 0 1 {name=lRS1_2p lab=sink_p}
C {lab_pin.sym} 1620 930 0 1 {name=lRS1_2m lab=vss}
C {lab_pin.sym} 1600 900 0 0 {name=lRS1_2b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 900 0 0 {name=RS1_3 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 870 0 1 {name=lRS1_3p lab=sink_p}
C {lab_pin.sym} 1680 930 0 1 {name=lRS1_3m lab=vss}
C {lab_pin.sym} 1660 900 0 0 {name=lRS1_3b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 900 0 0 {name=RS1_4 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 870 0 1 {name=lRS1_4p lab=sink_p}
C {lab_pin.sym} 1740 930 0 1 {name=lRS1_4m lab=vss}
C {lab_pin.sym} 1720 900 0 0 {name=lRS1_4b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 900 0 0 {name=RS1_5 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 870 0 1 {name=lRS1_5p lab=sink_p}
C {lab_pin.sym} 1800 930 0 1 {name=lRS1_5m lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=lRS1_5b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 900 0 0 {name=RS1_6 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1860 870 0 1 {name=lRS1_6p lab=sink_p}
C {lab_pin.sym} 1860 930 0 1 {name=lRS1_6m lab=vss}
C {lab_pin.sym} 1840 900 0 0 {name=lRS1_6b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 900 0 0 {name=RS1_7 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 870 0 1 {name=lRS1_7p lab=sink_p}
C {lab_pin.sym} 1920 930 0 1 {name=lRS1_7m lab=vss}
C {lab_pin.sym} 1900 900 0 0 {name=lRS1_7b lab=vss}
T {7 unit resistors in parallel, mult is ignored by the model} 1500 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MS2 L=1 W=56 nf=7 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=lMS2d lab=foldn}
C {lab_pin.sym} 1980 600 0 0 {name=lMS2g lab=vbn}
C {lab_pin.sym} 2020 630 0 1 {name=lMS2s lab=sink_n}
C {lab_pin.sym} 2020 600 0 1 {name=lMS2b lab=vss}
T {7 sink units, 70 uA} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2060 1200 0 0 {name=RS2_1 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 1170 0 1 {name=lRS2_1p lab=sink_n}
C {lab_pin.sym} 2060 1230 0 1 {name=lRS2_1m lab=vss}
C {lab_pin.sym} 2040 1200 0 0 {name=lRS2_1b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 1200 0 0 {name=RS2_2 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2120 1170 0 1 {name=lRS2_2p lab=sink_n}
C {lab_pin.sym} 2120 1230 0 1 {name=lRS2_2m lab=vss}
C {lab_pin.sym} 2100 1200 0 0 {name=lRS2_2b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 1200 0 0 {name=RS2_3 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 1170 0 1 {name=lRS2_3p lab=sink_n}
C {lab_pin.sym} 2180 1230 0 1 {name=lRS2_3m lab=vss}
C {lab_pin.sym} 2160 1200 0 0 {name=lRS2_3b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2240 1200 0 0 {name=RS2_4 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 1170 0 1 {name=lRS2_4p lab=sink_n}
C {lab_pin.sym} 2240 1230 0 1 {name=lRS2_4m lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=lRS2_4b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 1200 0 0 {name=RS2_5 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1170 0 1 {name=lRS2_5p lab=sink_n}
C {lab_pin.sym} 2300 1230 0 1 {name=lRS2_5m lab=vss}
C {lab_pin.sym} 2280 1200 0 0 {name=lRS2_5b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 1200 0 0 {name=RS2_6 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 1170 0 1 {name=lRS2_6p lab=sink_n}
C {lab_pin.sym} 2360 1230 0 1 {name=lRS2_6m lab=vss}
C {lab_pin.sym} 2340 1200 0 0 {name=lRS2_6b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 1200 0 0 {name=RS2_7 L=20.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2420 1170 0 1 {name=lRS2_7p lab=sink_n}
C {lab_pin.sym} 2420 1230 0 1 {name=lRS2_7m lab=vss}
C {lab_pin.sym} 2400 1200 0 0 {name=lRS2_7b lab=vss}
T {7 unit resistors in parallel} 2000 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MC1 L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=lMC1d lab=gatep}
C {lab_pin.sym} 2480 300 0 0 {name=lMC1g lab=vbnc}
C {lab_pin.sym} 2520 330 0 1 {name=lMC1s lab=foldp}
C {lab_pin.sym} 2520 300 0 1 {name=lMC1b lab=vss}
T {10 uA cascode, low Vdsat at hot} 2560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MC2 L=1 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=lMC2d lab=gaten}
C {lab_pin.sym} 2980 300 0 0 {name=lMC2g lab=vbnc}
C {lab_pin.sym} 3020 330 0 1 {name=lMC2s lab=foldn}
C {lab_pin.sym} 3020 300 0 1 {name=lMC2b lab=vss}
T {matched to MC1} 3060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MPC1 L=1 W=16 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=lMPC1d lab=gatep}
C {lab_pin.sym} 2480 0 0 0 {name=lMPC1g lab=vbpc}
C {lab_pin.sym} 2520 -30 0 1 {name=lMPC1s lab=loadp}
C {lab_pin.sym} 2520 0 0 1 {name=lMPC1b lab=vdd}
T {10 uA cascode, same density as MB7} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MPC2 L=1 W=16 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=lMPC2d lab=gaten}
C {lab_pin.sym} 2980 0 0 0 {name=lMPC2g lab=vbpc}
C {lab_pin.sym} 3020 -30 0 1 {name=lMPC2s lab=loadn}
C {lab_pin.sym} 3020 0 0 1 {name=lMPC2b lab=vdd}
T {matched to MPC1} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -300 0 0 {name=ML1 L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -270 0 1 {name=lML1d lab=loadp}
C {lab_pin.sym} 2480 -300 0 0 {name=lML1g lab=cmp}
C {lab_pin.sym} 2520 -330 0 1 {name=lML1s lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=lML1b lab=vdd}
T {unit of MF9, 10 uA at balance} 2560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -300 0 0 {name=ML2 L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 1 {name=lML2d lab=loadn}
C {lab_pin.sym} 2980 -300 0 0 {name=lML2g lab=cmp}
C {lab_pin.sym} 3020 -330 0 1 {name=lML2s lab=vdd}
C {lab_pin.sym} 3020 -300 0 1 {name=lML2b lab=vdd}
T {matched to ML1} 3060 -310 0 0 0.2 0.2 {}
T {Output stages and compensation} 3500 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=MO1 L=1 W=20 nf=5 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=lMO1d lab=outp}
C {lab_pin.sym} 3480 0 0 0 {name=lMO1g lab=ibias}
C {lab_pin.sym} 3520 -30 0 1 {name=lMO1s lab=vdd}
C {lab_pin.sym} 3520 0 0 1 {name=lMO1b lab=vdd}
T {2.5 units, 25 uA} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MO2 L=1 W=10 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=lMO2d lab=outp}
C {lab_pin.sym} 3480 300 0 0 {name=lMO2g lab=gatep}
C {lab_pin.sym} 3520 330 0 1 {name=lMO2s lab=vss}
C {lab_pin.sym} 3520 300 0 1 {name=lMO2b lab=vss}
T {low saturation voltage for the 70 mV swing} 3560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MO3 L=1 W=20 nf=5 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=lMO3d lab=outn}
C {lab_pin.sym} 3980 0 0 0 {name=lMO3g lab=ibias}
C {lab_pin.sym} 4020 -30 0 1 {name=lMO3s lab=vdd}
C {lab_pin.sym} 4020 0 0 1 {name=lMO3b lab=vdd}
T {2.5 units, 25 uA} 4060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=MO4 L=1 W=10 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=lMO4d lab=outn}
C {lab_pin.sym} 3980 300 0 0 {name=lMO4g lab=gaten}
C {lab_pin.sym} 4020 330 0 1 {name=lMO4s lab=vss}
C {lab_pin.sym} 4020 300 0 1 {name=lMO4b lab=vss}
T {matched to MO2} 4060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4500 0 0 0 {name=RZ1 L=4.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4500 -30 0 1 {name=lRZ1p lab=gatep}
C {lab_pin.sym} 4500 30 0 1 {name=lRZ1m lab=miller_p}
C {lab_pin.sym} 4480 0 0 0 {name=lRZ1b lab=vss}
T {above 1/gm2: zero moved to the left half plane} 4540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 300 0 0 {name=CC1 model=cap_mim_m3_1 W=23.5 L=23.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 4500 270 0 1 {name=lCC1a lab=miller_p}
C {lab_pin.sym} 4500 330 0 1 {name=lCC1b lab=outp}
T {sets beta times GBW near 100 kHz at slow_hot} 4540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 0 0 0 {name=RZ2 L=4.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5000 -30 0 1 {name=lRZ2p lab=gaten}
C {lab_pin.sym} 5000 30 0 1 {name=lRZ2m lab=miller_n}
C {lab_pin.sym} 4980 0 0 0 {name=lRZ2b lab=vss}
T {matched to RZ1} 5040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 300 0 0 {name=CC2 model=cap_mim_m3_1 W=23.5 L=23.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 5000 270 0 1 {name=lCC2a lab=miller_n}
C {lab_pin.sym} 5000 330 0 1 {name=lCC2b lab=outn}
T {matched to CC1} 5040 290 0 0 0.2 0.2 {}
T {Common-mode feedback} 5500 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 0 0 0 {name=MF1 L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 30 0 1 {name=lMF1d lab=cmfb_a}
C {lab_pin.sym} 5480 0 0 0 {name=lMF1g lab=ibias}
C {lab_pin.sym} 5520 -30 0 1 {name=lMF1s lab=vdd}
C {lab_pin.sym} 5520 0 0 1 {name=lMF1b lab=vdd}
T {unit, 10 uA} 5560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 0 0 0 {name=MF2 L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 30 0 1 {name=lMF2d lab=cmfb_b}
C {lab_pin.sym} 5980 0 0 0 {name=lMF2g lab=ibias}
C {lab_pin.sym} 6020 -30 0 1 {name=lMF2s lab=vdd}
C {lab_pin.sym} 6020 0 0 1 {name=lMF2b lab=vdd}
T {unit, 10 uA} 6060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 300 0 0 {name=MF3 L=1 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 330 0 1 {name=lMF3d lab=vss}
C {lab_pin.sym} 5480 300 0 0 {name=lMF3g lab=outp}
C {lab_pin.sym} 5520 270 0 1 {name=lMF3s lab=cmfb_a}
C {lab_pin.sym} 5520 300 0 1 {name=lMF3b lab=cmfb_a}
T {sense side of pair a} 5560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 300 0 0 {name=MF4 L=1 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 330 0 1 {name=lMF4d lab=cmy}
C {lab_pin.sym} 5980 300 0 0 {name=lMF4g lab=vcm}
C {lab_pin.sym} 6020 270 0 1 {name=lMF4s lab=cmfb_a}
C {lab_pin.sym} 6020 300 0 1 {name=lMF4b lab=cmfb_a}
T {reference side of pair a} 6060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6500 300 0 0 {name=MF5 L=1 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6520 330 0 1 {name=lMF5d lab=vss}
C {lab_pin.sym} 6480 300 0 0 {name=lMF5g lab=outn}
C {lab_pin.sym} 6520 270 0 1 {name=lMF5s lab=cmfb_b}
C {lab_pin.sym} 6520 300 0 1 {name=lMF5b lab=cmfb_b}
T {sense side of pair b} 6560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7000 300 0 0 {name=MF6 L=1 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7020 330 0 1 {name=lMF6d lab=cmy}
C {lab_pin.sym} 6980 300 0 0 {name=lMF6g lab=vcm}
C {lab_pin.sym} 7020 270 0 1 {name=lMF6s lab=cmfb_b}
C {lab_pin.sym} 7020 300 0 1 {name=lMF6b lab=cmfb_b}
T {reference side of pair b} 7060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 600 0 0 {name=MF7 L=2 W=32 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 570 0 1 {name=lMF7d lab=cmy}
C {lab_pin.sym} 5480 600 0 0 {name=lMF7g lab=cmy}
C {lab_pin.sym} 5520 630 0 1 {name=lMF7s lab=vss}
C {lab_pin.sym} 5520 600 0 1 {name=lMF7b lab=vss}
T {low threshold keeps MF4 and MF6 saturated, large against offset} 5560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 600 0 0 {name=MF8 L=2 W=32 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 570 0 1 {name=lMF8d lab=cmp}
C {lab_pin.sym} 5980 600 0 0 {name=lMF8g lab=cmy}
C {lab_pin.sym} 6020 630 0 1 {name=lMF8s lab=vss}
C {lab_pin.sym} 6020 600 0 1 {name=lMF8b lab=vss}
T {1 to 1, 10 uA at balance} 6060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6500 -300 0 0 {name=MF9 L=1 W=8 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6520 -270 0 1 {name=lMF9d lab=cmp}
C {lab_pin.sym} 6480 -300 0 0 {name=lMF9g lab=cmp}
C {lab_pin.sym} 6520 -330 0 1 {name=lMF9s lab=vdd}
C {lab_pin.sym} 6520 -300 0 1 {name=lMF9b lab=vdd}
T {diode, unit of ML1, ML2 and MTS} 6560 -310 0 0 0.2 0.2 {}
T {The reference side drives the loads and a third of the tail. Through the tail the CMFB absorbs the mismatch of the 70 uA sinks against the pair, which the loads alone could correct only with a 50 mV error} 5500 800 0 0 0.2 0.2 {}
