* two linear loops in place of ptat_reference, each T = 1000 / ((1 + jf/1k) (1 + jf/1meg)),
* written for tests/ptattest.test; the break sources are the ones ptattest adds; ea, eb
* and vr and ptat stand for the nodes that the operating point checks
.subckt ptat_reference VDD VSS IREF
rout IREF VSS 1k
rea ea VSS 1k
reb eb VSS 1k
rvr vr VSS 1k
rptat ptat VSS 1k
ecore_gain core_a VSS VSS pg 1000
rcore_1 core_a core_b 1k
ccore_1 core_b VSS 159.155n
ecore_buffer core_c VSS core_b VSS 1
rcore_2 core_c core_d 1k
ccore_2 core_d VSS 159.155p
ecore_out core_e VSS core_d VSS 1
rcore_out core_e pg_amp 1m
rcore_in pg VSS 1meg
vbreak_core pg_amp pg dc 0 ac 0
ibreak_core 0 pg_amp dc 0 ac 0
econverter_gain converter_a VSS VSS po 1000
rconverter_1 converter_a converter_b 1k
cconverter_1 converter_b VSS 159.155n
econverter_buffer converter_c VSS converter_b VSS 1
rconverter_2 converter_c converter_d 1k
cconverter_2 converter_d VSS 159.155p
econverter_out converter_e VSS converter_d VSS 1
rconverter_out converter_e po_amp 1m
rconverter_in po VSS 1meg
vbreak_converter po_amp po dc 0 ac 0
ibreak_converter 0 po_amp dc 0 ac 0
.ends ptat_reference
