PTAT reference
==============

``ptat_reference`` delivers the current that feeds the tail mirror input of the mixer. Its output current is ΔV_BE·(R2/R1)·k/R3, where ΔV_BE is the difference of the base-emitter voltages of two pnp_05v5 devices at equal current, R1 and R2 are res_xhigh_po, R3 is res_high_po in strips of the loads' width, and k is the output mirror ratio. The product of the output current and a load strip then rests on ΔV_BE and two ratios of like resistors, so the mixer's I·R_L follows temperature and does not move when the two resistor types spread apart (``doc/design_review.rst``, R2-1 and R3-2). The cell is written by ``nenmix netlist`` and drawn by ``nenmix layout`` from the ``reference`` group of the sizing dict.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground, the only net that taps the substrate
   * - IREF
     - out
     - reference current, sourced into the tail mirror input, whose drain the mixer holds near the tail's V_DS

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - part
     - devices
     - function
   * - core
     - xq_small (W0p68L0p68), xq_large (W3p40L3p40), R1 (r1_units of res_xhigh_po_1p41)
     - The amplifier holds the two emitters equal, so ΔV_BE appears across R1 and sets the core current, 2.75 µA at tt.
   * - current sources
     - xsource_a/b/c, pfet_01v8 L 0.35 µm, with cascodes xcascode_a/b/c
     - Three equal copies feed the small emitter, R1 and R2. The cascodes, biased from the long diode xcascode_bias, hold the three drains at one voltage, so the copy into R2 does not see the lower drain of the PTAT node, 0.26 V (125 °C) to 0.67 V (-40 °C) under the emitters.
   * - core amplifier
     - xpair_a/b (nfet_01v8_lvt), xpair_load_a/b, xtail, xsink_bias, xamplifier_bias
     - A one-stage amplifier whose output drives the source gates. Its inputs follow V_BE down to 0.62 V at 125 °C, so the pair is low-threshold (R3-5). Each half carries the current of one source finger and its load is a source finger, so the mirror node and the output sit at the same voltage and the systematic offset stays under 0.2 mV.
   * - PTAT voltage
     - R2 (r2_units of the same res_xhigh_po unit)
     - V_PTAT = ΔV_BE·R2/R1, 0.26 V at tt with the sized R2 of 8 units.
   * - voltage-to-current stage
     - xconverter_a/b (pfet_01v8 pair), xconverter_load_a/b, xconverter_bias, xoutput_sense, xoutput, R3
     - The pair forces V_PTAT across R3 through xoutput_sense, and xoutput carries ratio times that current to IREF.
   * - compensation
     - xcompensation_core, xcompensation_converter (pfet_01v8 gate capacitors to VDD)
     - The dominant pole of each loop sits at the amplifier output.
   * - start-up
     - xstartup_pull (pfet, W 0.5 µm, L 20 µm), xstartup_sense, xstartup
     - While the small emitter is low, the weak pull-up turns xstartup on, which pulls the source gates down. Once the core conducts, xstartup_sense holds the switch off.

Every branch draws from VDD and is counted in the cell's supply current. The device sizes are in ``design/first_cut.sizing.tcl`` under ``reference``, and ``make sizing`` sets R2 and R3 in ``build/mixer.sizing.tcl``. The currents and voltages in the table are from the operating points of ``make ptattest`` in the CI run of commit 84db48f (a clean clone, two cores).

Proof
-----

``make ptattest`` (``nenmix ptattest``) runs the benches below on the schematic (``build/netlist/ptat_reference.spice``) and on the netlist that ``signoff extract`` writes from the layout (``build/extracted/ptat_reference.spice``), one ngspice thread a run, and fails on any row that is not listed in ``signoff/pending``. IREF is held at the tail's drain voltage from the sizing dict (0.257 V in the CI run of commit 84db48f), as the mixer's mirror input will hold it.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - bench
     - what is run
     - limit
   * - current
     - ``.op`` at the five sign-off corners and at ff, 125 °C, 1.62 V. The calculation solves I·R1 = ΔV_BE(I) from the PNP tables of ``make tables`` and takes R1, R2 and R3 from a lone resistor of each type in the same run (``nenmix::reference::solve``).
     - within 3 % of the calculation (R3-1)
   * - split
     - ss_hot with res_xhigh_po at its low corner and res_high_po at its high one, and ss_cold with the reverse, by giving the kit's sheet-resistance parameter of one type the other corner's value. The figure is the output current times one load strip.
     - within 3 % of the unsplit corner (R2-1, R3-2)
   * - supply
     - DC sweep of VDD from 1.4 to 1.98 V in steps of 20 mV at ss_cold, ss_hot and ff_hot, and V_DS - V_DS,sat of every transistor but the start-up branch and the gate capacitors at 1.62 V. Every point from 1.62 to 1.98 V is judged. Its current is held against the line through the points 20 mV under and over it, and at 1.98 V, which has no point over it, against the line through the two points under it. A point with the emitters more than 2 mV apart or R3 more than 10 mV from the PTAT voltage refuses the run, as at every operating point.
     - current at 1.62 V within 2 % of that at 1.98 V; every point within 5 % of its line; margin at least 50 mV (DR-8, R3-5)
   * - ramp
     - VDD from 0 V in 1 µs and in 100 µs at each sign-off corner, read 20 µs after the ramp ends, with the time step held to 1/200 of the rise. A run that ends with pg, ea, eb, at, nb, ptat, vr or po more than 0.1 V outside the rails fails as reaching no circuit state. With the step limit removed, the 1 µs ramp of the extracted reference at ss_hot ends with ptat at -1.0e5 V and the amplifier's tail node at 6.5 V (that deck of the CI run of commit 84db48f, rerun at the same commit).
     - within 1 % of the DC value; start-up switch current under 1 % of the core current
   * - loop
     - Both loops opened at their amplifier outputs, with voltage and current injection at the same break (Tian's method), from an AC run at the DC point.
     - phase margin at least 45 degrees at tt, ss_cold, ss_hot and ff_hot

The bench copy of the netlist gets 0 V sense sources on the start-up switch and the large PNP, and the two loop breaks, by renaming the pins of the devices that a rule picks (a device model, its gate net and the net to move), so the same rules serve the schematic and the extracted netlist.

Layout
------

``nenmix layout`` draws the cell with Magic's SKY130 device generators (``nenmix/reference_layout.tcl``) in two guard rings: the PMOS devices in one n-well ringed by an n-tap to VDD, and the resistors, the PNP pair and the NMOS devices inside a p-tap ring to VSS, which is the only net that taps the substrate. The two amplifier pairs are interdigitated (ABBA with a dummy at each end), R1's two units sit among R2's eight in one array of ten strips, every resistor array has a dummy strip at each end tied to VSS, and the two PNPs stand side by side. The pnp_05v5 generator gives the kit's fixed device layout of each size, which Magic writes into the GDS as a subcell. The ports are labelled on metal3 at the cell edge, VSS at the bottom and VDD and IREF at the top.

In the CI run of commit 84db48f, ``signoff run`` checks the cell in DRC (KLayout and Magic, no violation), LVS with device sizes (58 devices and 3 ports match, PNPs included) and extraction (488.3 fF of wiring capacitance and no wiring resistance). With the sized reference (R2 of 8 units, R3 of 19 strips) the cell covers 4105.4 µm² (LVS figure ``ptat_reference.area_um2``).

Results
-------

From ``make ptattest`` in the CI run of commit 84db48f, on the sized design of ``make sizing`` (``doc/sizing.rst``: R1 of 2 units, R2 of 8, R3 of 19 strips of 8.40 µm, output ratio 4). The schematic and the extracted netlist give the same operating points to the digits shown, because the extraction adds capacitance and no resistance. The 25 schematic runs took 13.8 s wall and 19.4 s CPU, two at a time on two cores, and the 25 extracted runs 26.3 s and 36.9 s.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 14 14

   * - corner
     - I_out, µA
     - calculated, µA
     - error
     - I_DD, µA
     - own, µA
   * - tt
     - 49.93
     - 50.05
     - -0.24 %
     - 81.83
     - 31.90
   * - ss_cold
     - 34.58
     - 34.89
     - -0.90 %
     - 56.06
     - 21.48
   * - ss_hot
     - 55.46
     - 55.60
     - -0.24 %
     - 90.76
     - 35.30
   * - ff_cold
     - 46.52
     - 46.60
     - -0.16 %
     - 76.98
     - 30.46
   * - ff_hot
     - 75.49
     - 75.33
     - +0.22 %
     - 125.30
     - 49.81
   * - ff_hot_1v62
     - 74.94
     - 75.33
     - -0.51 %
     - 123.29
     - 48.34

"Own" is the supply current less the output. The output spans 0.69× (ss_cold) to 1.51× (ff_hot) of tt, close to the Budget table's 0.70× and 1.50×.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - figure
     - schematic
     - extracted
   * - split, I·R_L against unsplit
     - ss_hot_split +2.40 % (74.66 against 72.91 mV), ss_cold_split -0.06 % (41.96 against 41.98 mV)
     - the same
   * - supply, 1.62 V against 1.98 V
     - ss_cold -0.93 %, ss_hot -0.69 %, ff_hot -0.73 %
     - ss_cold -0.97 %, ss_hot -0.69 %, ff_hot -0.73 %
   * - supply, worst point against its line (1)
     - ss_cold +0.003 % at 1.94 V, ss_hot +0.031 % at 1.64 V, ff_hot +0.002 % at 1.68 V
     - ss_cold -0.043 % at 1.62 V, ss_hot +0.011 % at 1.66 V, ff_hot +0.043 % at 1.88 V
   * - emitters apart, 1.62 to 1.98 V (1)
     - 0.051 to 0.147 mV (ss_cold), 0.059 to 0.152 mV (ss_hot), 0.007 to 0.108 mV (ff_hot)
     - 0.051 to 0.181 mV (ss_cold), otherwise the same
   * - R3 from the PTAT voltage, 1.62 to 1.98 V (1)
     - 0.24 to 1.73 mV (ss_cold), 0.02 to 1.54 mV (ss_hot), 0.01 to 1.71 mV (ff_hot)
     - 0.24 to 1.68 mV (ss_cold), 0.02 to 1.55 mV (ss_hot), 0.12 to 1.71 mV (ff_hot)
   * - least margin at 1.62 V
     - ss_cold source_a 135.3 mV, ss_hot tail 63.5 mV, ff_hot tail 88.4 mV
     - the same
   * - ramp end against DC
     - within 0.002 % at every corner for both ramps, start-up current at most 0.0098 % of the core's
     - within 0.003 %, start-up current at most 0.0020 %
   * - phase margin, core loop
     - 82.5° to 83.2°, crossing at 9.8 to 15.5 MHz
     - 75.6° to 76.8°, crossing at 8.9 to 13.9 MHz
   * - phase margin, converter loop
     - 67.4° to 69.4°, crossing at 10.5 to 15.8 MHz
     - 61.5° to 64.2°, crossing at 9.3 to 13.8 MHz
   * - DC loop gain, core and converter
     - 29.9 to 31.5 dB and 50.5 to 53.6 dB
     - the same

(1) From ``make ptattest`` at commit 4931a29 of branch i22-ref, on the sizing of ``make joined`` at that commit, three runs at once. The greatest gaps of the emitters and of R3 sit at 1.62 V at every corner and in both views, and they shrink as the supply rises. The figures of the other rows are unchanged at that commit.

The split at ss_hot moves I·R_L by 2.4 %, because the low res_xhigh_po raises the core current (4.40 against 3.19 µA) and ΔV_BE grows with it. This is the rise that the sizer's solved loop carries.

Checks of the benches themselves
--------------------------------

``tests/ptattest.test`` holds a case just inside and one just past each limit, hand-made sweep outputs (``tests/cases/ptattest/sweep_*.out``) with a point 4.99 % and 5.01 % over and under its line, a point at 1.98 V past its line, an unbalanced point at 1.80 V, and a missing, a garbled and a misplaced point, the least margin picked in both orders, missing, failed and garbled runs, and these comparisons with a second reading. The deviations are those printed in the CI run of commit 84db48f.

* The loop-gain run on two linear loops of known gain 1000/((1 + jf/1 kHz)(1 + jf/1 MHz)) finds the crossing within +0.016 % and the phase margin (51.9°) within +0.001 % of the closed-form values.
* On the first cut (R2 of 9 units, R3 of 21 strips of 8.39 µm, 50.88 µA at tt): the output current against 4·V(vr)/R3 with R3 from the lone strip (-0.012 %), the core current against the drop across R1 over R1 (+0.038 %), the output device's V_DS against VDD less the IREF voltage (-0.050 %), the sweep at 1.62 V against the ``.op`` there (-0.002 %), the start-up current through its sense source against the device's own current at its peak in the 1 µs ramp (-0.340 %), and the load strip against the model's formula (-0.101 %).
* ``nenmix::reference::solve`` against the cut PNP tables, where ΔV_BE of 65.7 mV and 22 kΩ give about 2.98 µA, required within 1 %.

The planted fault ``startup_sense_off`` ties the start-up sense gate to VDD. The ``.op`` still finds the operating point, but the start-up switch stays on. In ``signoff run`` of the CI run of commit 84db48f, every ramp of the schematic ends 8 % (ff_hot) to 100 % (ss_cold) under its DC value with the switch carrying 12 % to 62 % of the core current, and sign-off requires ``nenmix ptattest`` to fail on it, as it does.

Schematic junctions
-------------------

Every transistor of the schematic carries the drain and source area and perimeter of one drawn finger (``ad``, ``pd``, ``as``, ``ps``) and ``mult`` equal to ``m``, so that ngspice sees the junction capacitance and the kit scales the mismatch as for the drawn fingers. ``nenmix::reference_layout::junctions`` takes them from the element plan that the layout is drawn from, before any layout exists. A diffusion column between two fingers is split equally between them and an end column belongs to its one finger. Along the row an inner column is the gate pitch less the gate length, and an end column is half of that plus the 0.145 µm column offset. The column's full perimeter is counted, as Magic reports it. The same holds for the transistors of the top cell's bias block.

``tests/junctions.test`` compares m times each of the four values with the sum over the device's fingers in Magic's extraction (``build/extracted``), the fingers found by model, gate, drain and source nets, width and length, and requires them within 1 % and the finger count equal to m. The two compensation capacitors are left out, because their drain and source are both VDD and Magic puts the whole diffusion of such a net on one finger.

Known weak points
-----------------

The core loop has 29.9 to 31.5 dB of gain, so the emitters meet within 0.2 mV (at most 0.198 mV, at ss_hot_split) only because the amplifier's halves carry the current of one source finger each, which cancels its systematic offset. Random offset is not simulated yet. An amplifier offset of 3 mV against the ΔV_BE across R1 (65.3 mV at tt, 50.3 mV at ss_cold, the core current times R1 in the CI run of commit 84db48f) moves the output by 4.6 % at tt and 6.0 % at ss_cold, which the mismatch rows of the supply current and the conversion gain must show once their benches exist.

After a supply dropout of a few microseconds the small emitter keeps its charge, so xstartup_sense holds xstartup off and the reference restarts only once the emitter has discharged through its PNP, which at -40 °C takes far longer than a start from 0 V. The ramp benches start from 0 V, and no bench covers a restart after a dropout. No row of the specification sets a restart time.

The start-up pull-up draws 0.35 µA (ss_cold) to 1.09 µA (ff_cold) at all times, 0.64 µA at tt. These are its drain current, printed from the operating-point decks of the CI run of commit 84db48f, rerun at the same commit. The lone-resistor readings of R1, R2 and R3 use the same models as the circuit, so the current comparison checks the loop solution and the mirrors, not the resistor models.

The kit's resistor models can put ngspice's operating point on a false solution, with the emitters apart or with the PTAT node above the supply. The benches solve again with other settings when the emitters are more than 2 mV apart or R3 more than 10 mV from the PTAT voltage, refuse every figure of a run that stays so, and refuse a loop that crosses unity under 1 kHz. The supply sweep finds its first point by source stepping alone, because gmin stepping overflowed at ff_hot. The point at 1.60 V is not judged, but the line of the 1.62 V point runs through it, so a false point there fails the row. A bend of the current under 5 % between neighbours passes the line rule, and only the two ends are held to the 2 % rule. Every judged point of the runs in the table lies within 0.05 % of its line, so the 5 % limit catches a jump to another solution and nothing finer.

The ss_cold sweep of the CI run of commit 84db48f holds one false point. Its deck, rerun at the same commit to print every point, rises on the extracted netlist from 31.32 µA at 1.40 V to 34.90 µA at 1.98 V without a step. On the schematic it does the same, except at 1.42 V, where it reads 128.7 µA with the PTAT node at 3.07 V, against 33.78 µA at 1.44 V. The point lies under the 1.62 V supply limit, so the line rule does not judge it. A point like it between 1.62 and 1.98 V would refuse the run, because R3 is 2.34 V from the PTAT node there, although the emitters (1.90 mV apart) would pass, and its current is almost four times its line.

The point is a false solution of the DC continuation and no state of the circuit. The decks of ``nenmix::ptattest`` at ss_cold were run on the schematic with VDD set to 1.42 V (commit 4931a29 of branch i22-ref, one-off runs that are not kept). The sweep deck again reads 31.32 µA at 1.40 V, 128.70 µA at 1.42 V with the PTAT node at 3.07 V, and 33.78 µA at 1.44 V. Ramps from 0 V that stop at 1.42 V end at 32.98 µA 20 µs after a rise of 1 µs (53.9 µA at the peak) and of 100 µs, with the emitters 1.90 mV apart, and the ``.op`` at 1.42 V gives the same 32.98 µA. At the false point the nodes between the eight units of R2 alternate near +2.6·10⁹ V and -2.6·10⁹ V, which the kit's res_xhigh_po model solves and no supply of 1.42 V can drive. A transient started on that point, with every node set from the sweep, stays at 128.9 µA for 20 µs, so the models hold a second solution there, but the ramps show that the circuit does not reach it from power-up. No ``miss:`` row is listed for it.

An earlier trial with layout areas on every transistor of the schematic, recorded at commit fc77e8d on the older sizing of that commit, jumped in the ss_cold supply sweep at 1.68 V to a second state of about 196 µA at 1.98 V, while the extracted netlist did not. The schematic now carries the areas of the drawn fingers (see Schematic junctions), and its ss_cold sweep in the CI run of commit 84db48f gives 34.58 µA at 1.62 V and 34.90 µA at 1.98 V. The cause of the trial's second state was not found, so the sweep remains the check for it.

Magic's extraction here gives capacitance only, so the extracted figures hold no wiring resistance.
