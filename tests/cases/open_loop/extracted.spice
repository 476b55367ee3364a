* extracted cell with its devices in layout order
.subckt amp in out vdd vss
X0 out bn sink vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.87 ps=6.435 w=4 l=2 mult=4 m=4
X1 out top sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 fold bp out vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.725 ps=5.3625 w=4 l=2 mult=8 m=8
X3 out s1 out2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 mult=1 m=1
X4 sink out vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.87 ps=6.435 w=4 l=1 mult=1 m=1
Cw1 out vss 4.9e-14
.ends
