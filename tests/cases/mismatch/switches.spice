* switches.spice    Part of an averager extraction
.subckt part tap tan vgp vcm ia_p vss vdd s2 s2_b s1e s1e_b
X0 tap s2 vgp vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 vgp s2_b tap vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X2 tap s1e vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 ia_p vgp tap vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1 mult=4 m=4
X4 vgp tan sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 tap vss 1.5f
.ends part
