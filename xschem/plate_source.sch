v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plate_source.sch    Cascoded PMOS source, 100 uA into the plate} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p_vbp_plate lab=vbp_plate}
C {iopin.sym} -400 -280 0 0 {name=p_vbpc_plate lab=vbpc_plate}
C {opin.sym} -400 -260 0 0 {name=p_bias lab=bias}
C {iopin.sym} -400 -240 0 0 {name=p_vdd lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=6 W=480 nf=80 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMP1d lab=x}
C {lab_pin.sym} -20 0 0 0 {name=lMP1g lab=vbp_plate}
C {lab_pin.sym} 20 -30 0 1 {name=lMP1s lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lMP1b lab=vdd}
T {ten units of the bias_gen reference} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP2 L=1 W=160 nf=20 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=lMP2d lab=bias}
C {lab_pin.sym} -20 200 0 0 {name=lMP2g lab=vbpc_plate}
C {lab_pin.sym} 20 170 0 1 {name=lMP2s lab=x}
C {lab_pin.sym} 20 200 0 1 {name=lMP2b lab=vdd}
T {cascode, ten units of the reference cascode} 60 190 0 0 0.2 0.2 {}
