* inv, extracted by Magic
.subckt inv vdd vss a y
X0 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X1 vdd a y vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 y b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X6 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.145
+ pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X7 y vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X8 y vss sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 a y 1.5e-16
Cw1 y a 0.5f
Cw2 a vss 2e-16
Cw3 vss y 1e-16
Cw4 y vss 3e-16
.ends inv
