.subckt loopfilter vctrl vssa

* ZERO AT 0.5 MHZ
xr1 vctrl nz vssa sky130_fd_pr__res_high_po w=2 l=51 $ 8.4 kOhm, w=2 for matching and low 1/f noise
xc1 nz vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=21 $ 37.8 pF in 21 units of 30 um square

* POLE AT 8 MHZ
xc2 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2 $ 2.5 pF, 16 times above the zero
.ends
