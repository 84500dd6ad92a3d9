* mixer_core, fingers joined by nenmix from build/extracted/mixer_core.spice
* mixer_core, extracted by Magic
.subckt mixer_core VDD VSS RFP RFN LOP LON IFP IFN BIAS
X0 tail BIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5 m=4 mult=4
Cw0 RFP RFN 1e-15
Cw1 RFP VSS 2e-15
Cw2 RFN VSS 2.5e-15
Cw3 LOP LON 5e-16
Cw4 LOP VSS 3e-15
Cw5 LON tail 3.5e-15
Cw6 switch_p switch_n 2.5e-16
Cw7 switch_p tail 7e-15
Cw8 switch_n VSS 8e-15
Cw9 tail VSS 2e-14
Cw10 IFP IFN 4e-15
Cw11 IFP switch_p 3e-15
Cw12 IFN switch_n 2e-15
Cw13 IFN VSS 1e-15
.ends mixer_core
