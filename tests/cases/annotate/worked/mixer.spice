* mixer, fingers joined by nenmix from build/extracted/mixer.spice
* mixer, extracted by Magic
.subckt mixer VDD VSS RFP RFN LOP LON IFP IFN
X0 xcore_tail bias VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5 m=4 mult=4
X1 rf_gate_p RFP sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 IFP IFN sky130_fd_pr__cap_mim_m3_1 l=29.5 w=29.5
Cw0 rf_gate_p rf_gate_n 2e-15
Cw1 rf_gate_p RFP 1e-14
Cw2 rf_gate_p VSS 3e-15
Cw3 VDD rf_gate_p 1.5e-15
Cw4 rf_gate_p xcore_tail 0.5f
Cw5 rf_gate_n RFN 1.1e-14
Cw6 rf_gate_n VSS 4e-15
Cw7 lo_gate_p lo_gate_n 1e-15
Cw8 lo_gate_p LOP 2e-14
Cw9 lo_gate_p VSS 5e-15
Cw10 lo_gate_n LON 2.1e-14
Cw11 lo_gate_n VSS 6e-15
Cw12 xcore_switch_p xcore_switch_n 2.5e-16
Cw13 xcore_switch_p xcore_tail 7e-15
Cw14 xcore_switch_n VSS 8e-15
Cw15 xcore_tail VSS 3e-14
Cw16 IFP IFN 4e-14
Cw17 IFP VSS 9e-15
Cw18 IFN VSS 1e-14
Cw19 IFP xcore_switch_p 3e-15
Cw20 IFN
+ xcore_switch_n 2e-15
Cw21 IFN IFP 1e-15
.ends mixer
