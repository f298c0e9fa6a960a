* Feedback attenuator array

.subckt atten_fb fout mid ref vdd vss

* C2 with bottom plates on fout
XC2_01 mid fout sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 7.6 pF unit for the noise budget and the centring of f0, one instance per unit for matching
XC2_02 mid fout sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 7.6 pF unit for the noise budget and the centring of f0, one instance per unit for matching

* A*C2 to ground
XCA_01 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_02 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_03 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_04 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_05 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_06 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_07 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_08 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_09 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_10 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_11 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_12 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_13 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_14 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_15 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_16 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_17 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_18 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_19 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_20 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_21 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11
XCA_22 mid vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ 22 units set A = 11

* C3 load on fout
XC3_01 fout vss sky130_fd_pr__cap_mim_m3_1 W=61.6 L=61.6 MF=1 $ one unit sets the upper pole with A*C2

* DC path to ref
* vdd is unused and kept for the common port order.
XR mid ref pseudo_res

.ends atten_fb
