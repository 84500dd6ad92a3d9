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
     - The amplifier holds the two emitters equal, so ΔV_BE appears across R1 and sets the core current, about 2.8 µA at tt.
   * - current sources
     - xsource_a/b/c, pfet_01v8 L 0.35 µm, with cascodes xcascode_a/b/c
     - Three equal copies feed the small emitter, R1 and R2. The cascodes, biased from the long diode xcascode_bias, hold the three drains at one voltage, so the copy into R2 does not see the 0.4 to 0.6 V lower drain of the PTAT node. Without them the copy read 2.5 % (hot) to 10 % (cold) high.
   * - core amplifier
     - xpair_a/b (nfet_01v8_lvt), xpair_load_a/b, xtail, xsink_bias, xamplifier_bias
     - A one-stage amplifier whose output drives the source gates. Its inputs follow V_BE down to 0.62 V at 125 °C, so the pair is low-threshold (R3-5). Each half carries the current of one source finger and its load is a source finger, so the mirror node and the output sit at the same voltage and the systematic offset stays under 0.2 mV.
   * - PTAT voltage
     - R2 (r2_units of the same res_xhigh_po unit)
     - V_PTAT = ΔV_BE·R2/R1, about 0.26 V at tt with the sized R2 of 8 units.
   * - voltage-to-current stage
     - xconverter_a/b (pfet_01v8 pair), xconverter_load_a/b, xconverter_bias, xoutput_sense, xoutput, R3
     - The pair forces V_PTAT across R3 through xoutput_sense, and xoutput carries ratio times that current to IREF.
   * - compensation
     - xcompensation_core, xcompensation_converter (pfet_01v8 gate capacitors to VDD)
     - The dominant pole of each loop sits at the amplifier output.
   * - start-up
     - xstartup_pull (pfet, W 0.5 µm, L 20 µm), xstartup_sense, xstartup
     - While the small emitter is low, the weak pull-up turns xstartup on, which pulls the source gates down. Once the core conducts, xstartup_sense holds the switch off.

Every branch draws from VDD and is counted in the cell's supply current. The sizes are in ``design/first_cut.sizing.tcl`` under ``reference``.

Proof
-----

``make ptattest`` (``nenmix ptattest``) runs the benches below on the schematic (``build/netlist/ptat_reference.spice``) and on the netlist that ``signoff extract`` writes from the layout (``build/extracted/ptat_reference.spice``), one ngspice thread a run, and fails on any row that is not listed in ``signoff/pending``. IREF is held at the tail's drain voltage from the sizing dict (0.3 V), as the mixer's mirror input will hold it.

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
     - DC sweep of VDD from 1.4 to 1.98 V at ss_cold, ss_hot and ff_hot, and V_DS - V_DS,sat of every transistor but the start-up branch and the gate capacitors at 1.62 V.
     - current at 1.62 V within 2 % of that at 1.98 V; margin at least 50 mV (DR-8, R3-5)
   * - ramp
     - VDD from 0 V in 1 µs and in 100 µs at each sign-off corner, read 20 µs after the ramp ends, with the time step held to 1/200 of the rise. A run that ends with pg, ea, eb, at, nb, ptat, vr or po more than 0.1 V outside the rails fails as reaching no circuit state. At the default step the 1 µs ramp of the extracted reference at ss_hot ended with ptat near -1e5 V at commit 1eacbab.
     - within 1 % of the DC value; start-up switch current under 1 % of the core current
   * - loop
     - Both loops opened at their amplifier outputs, with voltage and current injection at the same break (Tian's method), from an AC run at the DC point.
     - phase margin at least 45 degrees at tt, ss_cold, ss_hot and ff_hot

The bench copy of the netlist gets 0 V sense sources on the start-up switch and the large PNP, and the two loop breaks, by renaming the pins of the devices that a rule picks (a device model, its gate net and the net to move), so the same rules serve the schematic and the extracted netlist.

Layout
------

``nenmix layout`` draws the cell with Magic's SKY130 device generators (``nenmix/reference_layout.tcl``) in two guard rings: the PMOS devices in one n-well ringed by an n-tap to VDD, and the resistors, the PNP pair and the NMOS devices inside a p-tap ring to VSS, which is the only net that taps the substrate. The two amplifier pairs are interdigitated (ABBA with a dummy at each end), R1's two units sit among R2's nine in one array of eleven strips, every resistor array has a dummy strip at each end tied to VSS, and the two PNPs stand side by side. The pnp_05v5 generator gives the kit's fixed device layout of each size, which Magic writes into the GDS as a subcell. The ports are labelled on metal3 at the cell edge, VSS at the bottom and VDD and IREF at the top.

``signoff run`` checks the cell in DRC (KLayout and Magic, no violation), LVS with device sizes (64 devices and 3 ports match, PNPs included) and extraction (441.6 fF of wiring). With the sized reference (R2 of 8 units, R3 of 25 strips) the cell covers 4155.5 µm² (LVS figure ``ptat_reference.area_um2``).

Results
-------

From ``make ptattest`` on the sized design of ``make sizing`` (``doc/sizing.rst``: R1 of 2 units, R2 of 8, R3 of 25 strips of 7.52 µm, output ratio 4). The schematic and the extracted netlist give the same DC figures to the digits shown, because the extraction adds capacitance and no resistance. The extracted runs took 5.6 s wall and 41 s CPU for 25 runs on eight cores, the schematic runs 3.3 s and 23 s.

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
     - 41.77
     - 41.86
     - -0.20 %
     - 71.63
     - 29.85
   * - ss_cold
     - 28.92
     - 29.17
     - -0.85 %
     - 48.99
     - 20.06
   * - ss_hot
     - 46.44
     - 46.52
     - -0.18 %
     - 79.49
     - 33.05
   * - ff_cold
     - 38.89
     - 38.94
     - -0.12 %
     - 67.45
     - 28.55
   * - ff_hot
     - 63.19
     - 63.01
     - +0.28 %
     - 109.92
     - 46.73
   * - ff_hot_1v62
     - 62.73
     - 63.01
     - -0.45 %
     - 108.03
     - 45.29

"Own" is the supply current less the output. The output spans 0.69× (ss_cold) to 1.51× (ff_hot) of tt, as the Budget table expects. The first cut (R2 of 9 units, R3 of 18 strips) gave 59.34 µA at tt, within 0.27 % of its calculation, in an earlier run of the same benches.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - figure
     - schematic
     - extracted
   * - split, I·R_L against unsplit
     - ss_hot_split +2.40 % (56.78 against 55.45 mV), ss_cold_split -0.05 %
     - the same
   * - supply, 1.62 V against 1.98 V
     - ss_cold -0.97 %, ss_hot -0.69 %, ff_hot -0.72 %
     - the same
   * - least margin at 1.62 V
     - ss_cold source_a 135.3 mV, ss_hot tail 63.5 mV, ff_hot tail 88.4 mV
     - the same
   * - ramp end against DC
     - under 0.001 % at every corner for both ramps, start-up current at most 0.006 % of the core's
     - under 0.001 %, start-up current at most 0.002 %
   * - phase margin, core loop
     - 82.8° to 83.5°, crossing at 9.9 to 15.5 MHz
     - 78.7° to 79.7°, crossing at 8.9 to 14.0 MHz
   * - phase margin, converter loop
     - 64.1° to 66.5°, crossing at 11.4 to 17.2 MHz
     - 58.6° to 61.8°, crossing at 10.3 to 15.3 MHz
   * - DC loop gain, core and converter
     - 29.9 to 31.5 dB and 50.9 to 54.3 dB
     - the same

The split at ss_hot moves I·R_L by 2.4 %, because the low res_xhigh_po raises the core current and ΔV_BE grows with it. This is the rise that the sizer's solved loop carries.

Checks of the benches themselves
--------------------------------

``tests/ptattest.test`` holds a case just inside and one just past each limit, the least margin picked in both orders, missing, failed and garbled runs, and these comparisons with a second reading:

* The loop-gain run on two linear loops of known gain 1000/((1 + jf/1 kHz)(1 + jf/1 MHz)) finds the crossing within 0.02 % and the phase margin (51.9°) within 0.01 % of the hand calculation.
* On the first cut: the output current against 4·V(vr)/R3 with R3 from the lone strip (-0.01 %), the core current against the drop across R1 over R1 (+0.04 %), the output device's V_DS against VDD less the IREF voltage (-0.05 %), the sweep at 1.62 V against the ``.op`` there (-0.04 %), the start-up current through its sense source against the device's own current at its peak in the 1 µs ramp (-0.22 %), and the load strip against the model's formula (-0.10 %).
* ``nenmix::reference::solve`` against the cut PNP tables, where ΔV_BE of 65.7 mV and 22 kΩ give about 2.98 µA.

The planted fault ``startup_sense_off`` ties the start-up sense gate to VDD. The ``.op`` still finds the operating point, but every ramp ends with the core off, and ``signoff run`` requires ``nenmix ptattest`` to fail on it.

Schematic junctions
-------------------

Every transistor of the schematic carries the drain and source area and perimeter of one drawn finger (``ad``, ``pd``, ``as``, ``ps``) and ``mult`` equal to ``m``, so that ngspice sees the junction capacitance and the kit scales the mismatch as for the drawn fingers. ``nenmix::reference_layout::junctions`` takes them from the element plan that the layout is drawn from, before any layout exists. A diffusion column between two fingers is split equally between them and an end column belongs to its one finger. Along the row an inner column is the gate pitch less the gate length, and an end column is half of that plus the 0.145 µm column offset. The column's full perimeter is counted, as Magic reports it. The same holds for the transistors of the top cell's bias block.

``tests/junctions.test`` compares m times each of the four values with the sum over the device's fingers in Magic's extraction (``build/extracted``), the fingers found by model, gate, drain and source nets, width and length, and requires them within 1 % and the finger count equal to m. The two compensation capacitors are left out, because their drain and source are both VDD and Magic puts the whole diffusion of such a net on one finger.

Known weak points
-----------------

The core loop has about 30 dB of gain, so the emitters meet within 0.2 mV only because the amplifier's halves carry the current of one source finger each, which cancels its systematic offset. Random offset is not simulated yet: 3 mV of amplifier offset moves the output by about 4.5 %, which the mismatch rows of the supply current and the gain (step 7) must show.

The start-up pull-up draws 0.5 to 0.7 µA at all times. The lone-resistor readings of R1, R2 and R3 use the same models as the circuit, so the current comparison checks the loop solution and the mirrors, not the resistor models.

The kit's resistor models can put ngspice's operating point on a false solution: with the emitters apart (seen once on the extracted netlist at tt, and on an earlier schematic at ff, -40 °C, 1.98 V), or with the PTAT node at 3.56 V (seen in a loop-gain run at ss_hot, where the loop then crossed unity at 66 Hz and read a phase margin of 107°). The benches solve again with other settings when the emitters are more than 2 mV apart or R3 more than 10 mV from the PTAT voltage, refuse every figure of a run that stays so, and refuse a loop that crosses unity under 1 kHz. The supply sweep finds its first point by source stepping alone, because gmin stepping overflowed at ff_hot.

Magic's extraction here gives capacitance only, so the extracted figures hold no wiring resistance.

An earlier trial with layout areas on every transistor of the schematic jumped in the ss_cold supply sweep at 1.68 V to a second state of about 196 µA at 1.98 V, while the extracted netlist did not. With the areas that the schematic carries now (see Schematic junctions), the ss_cold sweep of ``make ptattest`` on the schematic at commit a495ed7 gave 34.58 µA at 1.62 V and 34.90 µA at 1.98 V, and a rerun of its deck that printed every point rose steadily from 31.0 µA at 1.40 V. The cause of the trial's second state was not found, so the sweep remains the check for it.
