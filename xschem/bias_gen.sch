v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch    Reference mirrors and common-mode levels} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 -300 0 0 {name=p_iref lab=iref}
C {iopin.sym} -600 -240 0 0 {name=p_ib_gain lab=ib_gain}
C {iopin.sym} -600 -220 0 0 {name=p_ib_avg lab=ib_avg}
C {opin.sym} -600 -200 0 0 {name=p_vcm_gain lab=vcm_gain}
C {opin.sym} -600 -180 0 0 {name=p_vcm_avg lab=vcm_avg}
C {iopin.sym} -600 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p_vss lab=vss}
C {opin.sym} -600 -120 0 0 {name=p_vbn_ref lab=vbn_ref}
C {iopin.sym} -600 -100 0 0 {name=p_ib_ptat lab=ib_ptat}
T {NMOS mirrors of the 10 uA reference} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=16 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMN0d lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=lMN0g lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=lMN0s lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=lMN0b lab=vss}
T {reference diode, 512 um2 against mismatch, W/L of 2 for a low Vdsat} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=16 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMN2d lab=ib_gain}
C {lab_pin.sym} 580 0 0 0 {name=lMN2g lab=iref}
C {lab_pin.sym} 620 30 0 1 {name=lMN2s lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=lMN2b lab=vss}
T {10 uA bias of ota_gain} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN3 L=16 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=lMN3d lab=ib_avg}
C {lab_pin.sym} 880 0 0 0 {name=lMN3g lab=iref}
C {lab_pin.sym} 920 30 0 1 {name=lMN3s lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=lMN3b lab=vss}
T {10 uA bias of ota_avg} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN1 L=16 W=32 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=lMN1d lab=ib_ptat}
C {lab_pin.sym} 1480 0 0 0 {name=lMN1g lab=iref}
C {lab_pin.sym} 1520 30 0 1 {name=lMN1s lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=lMN1b lab=vss}
T {10 uA bias of ptat_ref} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1800 0 0 0 {name=RL W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=lRLp lab=iref}
C {lab_pin.sym} 1800 30 0 1 {name=lRLm lab=vbn_ref}
T {metal link, so the diode gate leaves on its own pin for plate_loop} 1840 -10 0 0 0.2 0.2 {}
T {Common-mode levels, 18 units of 10 kOhm: 0.5 V and VDD/2} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 800 0 0 {name=R1 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 770 0 1 {name=lR1p lab=vdd}
C {lab_pin.sym} 120 830 0 1 {name=lR1m lab=r1}
C {lab_pin.sym} 100 800 0 0 {name=lR1b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 800 0 0 {name=R2 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 770 0 1 {name=lR2p lab=r1}
C {lab_pin.sym} 240 830 0 1 {name=lR2m lab=r2}
C {lab_pin.sym} 220 800 0 0 {name=lR2b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 800 0 0 {name=R3 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 770 0 1 {name=lR3p lab=r2}
C {lab_pin.sym} 360 830 0 1 {name=lR3m lab=r3}
C {lab_pin.sym} 340 800 0 0 {name=lR3b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 800 0 0 {name=R4 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 770 0 1 {name=lR4p lab=r3}
C {lab_pin.sym} 480 830 0 1 {name=lR4m lab=r4}
C {lab_pin.sym} 460 800 0 0 {name=lR4b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 800 0 0 {name=R5 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 1 {name=lR5p lab=r4}
C {lab_pin.sym} 600 830 0 1 {name=lR5m lab=r5}
C {lab_pin.sym} 580 800 0 0 {name=lR5b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 800 0 0 {name=R6 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 770 0 1 {name=lR6p lab=r5}
C {lab_pin.sym} 720 830 0 1 {name=lR6m lab=r6}
C {lab_pin.sym} 700 800 0 0 {name=lR6b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 800 0 0 {name=R7 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 770 0 1 {name=lR7p lab=r6}
C {lab_pin.sym} 840 830 0 1 {name=lR7m lab=r7}
C {lab_pin.sym} 820 800 0 0 {name=lR7b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 800 0 0 {name=R8 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 770 0 1 {name=lR8p lab=r7}
C {lab_pin.sym} 960 830 0 1 {name=lR8m lab=r8}
C {lab_pin.sym} 940 800 0 0 {name=lR8b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 800 0 0 {name=R9 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 770 0 1 {name=lR9p lab=r8}
C {lab_pin.sym} 1080 830 0 1 {name=lR9m lab=vcm_avg}
C {lab_pin.sym} 1060 800 0 0 {name=lR9b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 800 0 0 {name=R10 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 1 {name=lR10p lab=vcm_avg}
C {lab_pin.sym} 1200 830 0 1 {name=lR10m lab=r10}
C {lab_pin.sym} 1180 800 0 0 {name=lR10b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 800 0 0 {name=R11 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 770 0 1 {name=lR11p lab=r10}
C {lab_pin.sym} 1320 830 0 1 {name=lR11m lab=r11}
C {lab_pin.sym} 1300 800 0 0 {name=lR11b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 800 0 0 {name=R12 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 770 0 1 {name=lR12p lab=r11}
C {lab_pin.sym} 1440 830 0 1 {name=lR12m lab=r12}
C {lab_pin.sym} 1420 800 0 0 {name=lR12b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 800 0 0 {name=R13 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 770 0 1 {name=lR13p lab=r12}
C {lab_pin.sym} 1560 830 0 1 {name=lR13m lab=vcm_gain}
C {lab_pin.sym} 1540 800 0 0 {name=lR13b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 800 0 0 {name=R14 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 770 0 1 {name=lR14p lab=vcm_gain}
C {lab_pin.sym} 1680 830 0 1 {name=lR14m lab=r14}
C {lab_pin.sym} 1660 800 0 0 {name=lR14b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 800 0 0 {name=R15 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 1 {name=lR15p lab=r14}
C {lab_pin.sym} 1800 830 0 1 {name=lR15m lab=r15}
C {lab_pin.sym} 1780 800 0 0 {name=lR15b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 800 0 0 {name=R16 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 770 0 1 {name=lR16p lab=r15}
C {lab_pin.sym} 1920 830 0 1 {name=lR16m lab=r16}
C {lab_pin.sym} 1900 800 0 0 {name=lR16b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2040 800 0 0 {name=R17 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2040 770 0 1 {name=lR17p lab=r16}
C {lab_pin.sym} 2040 830 0 1 {name=lR17m lab=r17}
C {lab_pin.sym} 2020 800 0 0 {name=lR17b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 800 0 0 {name=R18 L=9.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 770 0 1 {name=lR18p lab=r17}
C {lab_pin.sym} 2160 830 0 1 {name=lR18m lab=vss}
C {lab_pin.sym} 2140 800 0 0 {name=lR18b lab=vss}
T {10 kOhm a unit, 10 uA at 1.8 V} 0 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=lC1a lab=vcm_gain}
C {lab_pin.sym} 0 1030 0 1 {name=lC1b lab=vss}
T {1.9 pF holds vcm_gain against switch kicks} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=lC2a lab=vcm_avg}
C {lab_pin.sym} 300 1030 0 1 {name=lC2b lab=vss}
T {1.9 pF holds vcm_avg during the dump} 340 990 0 0 0.2 0.2 {}
