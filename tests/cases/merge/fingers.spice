* pair of three fingers, a mirror of two and a lone switch
.subckt cell in out gate bias vdd vss
X0 out gate mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=1 l=0.15
X1 mid gate out vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.2 as=0.3 ps=2.6 w=1 l=0.15
X2 out gate mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X3 vdd bias out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X4 vdd bias out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X5 vdd bias out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X6 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 out mid 1.5e-15
C1 gate vss 2.25e-16
.ends cell
