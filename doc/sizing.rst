Sizing
======

``make sizing`` (``nenmix size``) sizes the mixer from the targets in ``design/mixer.tcl``, the gm/ID and PNP tables of ``make tables``, one short ngspice run of the passives and junctions at each corner, and the wiring capacitance that ``make annotate`` extracted from the layout (``design/mixer.parasitics.tsv``, ``doc/annotation.rst``). It starts from the first cut (``design/first_cut.sizing.tcl``), which fixes the unit finger, the lengths, the reference's devices and the bias feeds, and writes the sized dict ``build/mixer.sizing.tcl``. Every later step of the flow (netlist, layout, the operating-point tests and sign-off) reads the sized dict. The first cut stays in ``design/`` as the starting point and as the fixture of the unit tests.

``design/mixer.tcl`` names a held sizing, ``design/first_sized.sizing.tcl``, the sizing that the search of commit eeb9a64 wrote with equation 6 as its gain. While it is held, the sizer predicts that sizing at every corner and does not search, so the gain model below is compared with sign-off on the cell that sign-off has measured since. Each limit the held sizing misses is printed after the prediction. The resize removes the hold.

The sizer writes two predictions. ``build/mixer.prediction.tsv`` includes the annotated wiring and is compared with sign-off on the joined extraction, and ``build/mixer.prediction.schematic.tsv`` leaves the wiring out and is compared with the same benches run alone on the schematic (``nenmix compare``, ``doc/benches.rst``).

Corners
-------

Every target is held at the five sign-off corners, at the fast-hot crossing and at the slow-hot crossing with low passives, where the first sized schematic had its least margins, each from its own tables and passives.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 20

   * - corner
     - process
     - temperature
     - supply
     - resistors, capacitors
   * - tt
     - tt
     - 27 °C
     - 1.80 V
     - nominal
   * - ss_cold
     - ss
     - -40 °C
     - 1.62 V
     - high
   * - ss_hot
     - ss
     - 125 °C
     - 1.62 V
     - high
   * - ff_cold
     - ff
     - -40 °C
     - 1.98 V
     - low
   * - ff_hot
     - ff
     - 125 °C
     - 1.98 V
     - low
   * - ff_hot_1v62
     - ff
     - 125 °C
     - 1.62 V
     - low
   * - ss_hot_low
     - ss
     - 125 °C
     - 1.62 V
     - low

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - figure
     - limit
     - source
   * - conversion gain
     - ≥ 8.5 dB
     - the specification's 8 dB plus the gain model's tolerance of 0.5 dB; the three mismatch sigmas of design review R5-1 are added when the reference's sigma is simulated
   * - DSB noise figure plus four estimator sigmas
     - ≤ 15 dB
     - the specification's limit less the bench's two-sigma guard and two more for its draw (design review R3-3), with σ = 0.36 dB
   * - IIP3
     - ≥ -12 dBm
     - the specification
   * - supply current with the reference's three-sigma error
     - ≤ 3 mA
     - the specification (design review R2-4)
   * - IF bandwidth
     - ≥ 55 MHz
     - the Budget's sizing margin over the specification's 50 MHz
   * - V_DS - V_DS,sat of the tail, the RF pair and the quad, with the LO at its crossing and at its peak and the IF swing of the IIP3 test
     - ≥ 50 mV
     - the headroom rule (design review DR-7)
   * - RF and LO coupling, gate over source EMF
     - ≥ 0.92
     - design review DR-6

Method
------

The search walks the RF pair's finger count, the quad's length and finger count (W·L of 10 to 15 µm² a device) and the load's resistance at tt (450 to 650 Ω). For each candidate it sets, in this order:

* the tail: the fewest fingers of the tail length that keep twice the margin limit at every corner, taken once before the search from the tail finger's V_DS,sat at four current densities in the passives run (the tables hold no 0.5 µm device);
* the load strips' length for the asked resistance at tt;
* the mirror ratio and the reference: the smallest reference current of at least 40 µA whose mirror cascode has a whole finger count, with R2 and R3 counts that put the tail within 2 % of ``tail_ma`` at tt, from the loop solved on the PNP tables (``nenmix::reference::solve``);
* the replica feeds nearest 25 µA (RF) and 20 µA (LO) with whole replica counts, and the strips under them for a tail V_DS of 0.26 V and a switch source of 0.49 V at tt; the switch strips are then moved by up to four to balance the RF pair's margin against the quad's over the corners;
* the smallest cap_mim_m3_1 (squares up to 30 µm a side, then parallel units) that couples 0.92 of the EMF to the RF and LO gates at every corner, and the largest IF filter that keeps 55 MHz at every corner.

The IF filter is one cap_mim_m3_1 (``xfilter``) across the outputs, with its top plate on IFP and its bottom plate on IFN. For the differential IF signal a capacitor C across the outputs acts as 2C from each output to ground, so the same pole takes a quarter of the MIM area of two capacitors to VSS. Area is the reason for this choice, because the MIMs take much of the top cell's footprint. The sizer counts the filter twice at each output, beside the 0.5 pF load and the switch drains. The filter does nothing for the common mode, which is left to the junction and wiring capacitance at the outputs.

Among the candidates that hold every limit, the one with the lowest guarded noise figure at its worst corner whose top cell fits the area is kept (see Area below). When none holds every limit, the sizer stops with the limit and corner that the nearest candidate misses.

Each figure at each corner is computed as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - computation
   * - bias
     - The reference's output from the solved loop with R1, R2 and R3 at the corner. The tail is that times the mirror ratio. The tail's V_DS and the switch source are each replica's current through its strips.
   * - conversion gain
     - The gain model below, at the RF pair's and the switches' own V_DS and V_SB from the tables, times the RF coupling from the pins to the gates and the IF pole's loss at 10 MHz.
   * - noise figure
     - Equation 5 of the same section with α = 1 and c = 2/π, γ and g_m of the RF pair and of the quad at the crossing from the tables, and gate resistances from the poly sheet (48.2 Ω/sq, contacted at one end). Its internal terms are raised by the RF coupling loss. The switch flicker term (Darabi and Abidi) is added apart, from the quad's flicker density at 10 MHz referred to its gates at the crossing and the LO amplitude at the gates. DSB is half the SSB noise factor.
   * - IIP3
     - The RF pair's differential output current against its input, from the table's I_D(V_GS) curve with the tail fixed, fitted by an odd polynomial up to 1/(gm/I_D); A_IIP3 = √(4/3·\|a1/a3\|), referred through the coupling to the available power of the 50 Ω source. The quad's nonlinearity is not included.
   * - supply current
     - The tail, the reference's own draw (6.5 times the core current, the resistor branch, the output and 0.7 µA of start-up pull-up) and the replica feeds. The three-sigma figure adds three times the reference's relative sigma from both amplifiers' offsets (A_VT of 5 mV·µm assumed for both device types) and 1 % per mirror copy.
   * - IF bandwidth
     - 1/(2π·R_out·C) with R_out as in the gain model, and C twice the filter across the outputs, the 0.5 pF load, the switches' drain junctions and gate-drain overlaps from the passives run at the IF node's voltage, and the annotated wiring of IFP (to ground, and twice that to IFN).
   * - coupling
     - The capacitive divider of the coupling MIM, with the annotated wiring across it, into the gate's C_gg (twice the quad's on the LO side) and its annotated wiring, with the gate bias resistor, from half the 50 Ω source.
   * - margins
     - V_DS,sat of the RF pair and the quad is the tables' own column (``doc/tables.rst``), and the tail's comes from the passives run. With the LO running, the least margin of each is taken over the source node's trajectory of the gain model, and the IF swing of the IIP3 test comes off the quad's. With the LO held at its crossing and at its peak, as the operating-point tests hold it, the peak moves the switch source to where one switch carries the whole pair current.

Area
~~~~

The sizer holds the top cell's footprint under ``area_um2`` of ``design/mixer.tcl`` (19500 µm²). ``nenmix::sizer::area`` takes it from the layout generator, as the width times the height of ``nenmix::top_layout::core`` for the candidate's sizing, so the footprint held is the floorplan that ``make layout`` draws. The bound is 2.5 % under the specification's 20000 µm² because the generator's arithmetic and the GDS that Magic writes differ slightly. For the current sizing the generator computes 19,193 µm² and the bounding box of ``build/gds/mixer.gds`` is 19,123 µm² (+0.37 %, limit 1 %), from ``floorplan-area-gds`` of ``tests/floorplan.test`` in the CI run of commit 84db48f (a clean clone on two cores). Sign-off's area row in the same run reads 19,123.285 µm² against 20,000 µm².

The candidates that hold every other limit are sorted by their guarded noise figure at the worst corner, and the top cell is drawn for each in turn, best first, until one fits. When none fits, the search stops with ``area_um2 at layout`` as the limit that the nearest candidate misses. On the committed targets the area binds. Of the 810 candidates, 14 hold every other limit (``nenmix size`` in the CI run of commit 84db48f). The first 13 of them (RF pair of 64 to 96 fingers) draw 20,781 to 25,177 µm², and the 14th is kept. The footprints were logged by a wrapper around ``nenmix::sizer::area`` in a tclsh run of the same search at commit 84db48f, which kept the same sizing. Without the bound (the same search with ``area_um2`` set to 1e9, commit 84db48f) the search keeps a 96-finger sizing, which draws 23,300 µm² and has a guarded noise figure of 12.23 dB at ss_hot against 13.48 dB for the kept sizing.

The floorplan took three attempts. With the MIMs in a band of their own over the blocks and the LO strip, the top cell covered 36,865 µm² (the generator of commit 79bd1a8 on the sizing of that time, with two filters to VSS). With capacitor columns over the met3 of the reference and the bias block, the 96-finger sizing covers 27,179 to 33,713 µm² depending on the arrangement (``nenmix::top_layout::core`` of commit eb2fc49, run on each of its 13 arrangements in turn, on the 96-finger sizing that the search of commit 84db48f keeps without the bound). The current floorplan packs the columns over the blocks clear of their spine lanes, above the core and past the bias block. It draws the 96-finger sizing in 23,300 µm², and with the sizer's area bound the sized top cell covers 19,123 µm².

Gain model
----------

The gain is computed at every corner in three parts, each from the tables at the devices' own bias (``nenmix/gain.tcl``).

Commutation. The LO drives the quad's gates on their common mode with the LO amplitude at the gates from the coupling. At each of 64 phases of the LO period, the switch pair's common source voltage is solved so that the two drain currents add up to the RF pair's drain current, which gives the differential fraction D(θ). Its first harmonic replaces 2/π, which it equals for a square wave.

Trajectory. The common source node carries the junctions of the switches' sources and the RF pair's drains, the RF pair's gate-drain overlap (the passives run measures one finger of each length at five reverse biases) and the switches' C_gs from the tables, 250 to 350 fF in the first sized cell. At twice the LO its charge current is as large as the pair's current, so the node cannot follow the LO. The node's voltage over one LO period is found by the trapezoidal rule from the static solution, with the charge that the LO pushes through C_gs, until it repeats. On the schematic at ss_cold the node moves from 0.368 to 0.525 V in the model and from 0.366 to 0.529 V in a transient of the top cell with the LO alone, and the switch's peak current is 1.082 mA against 1.095 mA (``nenmix sim`` on a copy of the gain deck with the RF off, branch model, 2026-12-23, a one-off deck not kept in the tree).

RF on the trajectory. The RF signal at the node is p(t)·exp(jωt), with p periodic over the LO period, from C·p' = -(Y_a + Y_b + g_ds,RF + jωC)·p - g_m + jωC_gd per volt at the RF gate, where Y is a switch's g_m + g_mb + g_ds at its point on the trajectory and the RF pair's g_m and g_ds are read at the node's V_DS. The switches turn (Y_a - Y_b)·p into the differential current, whose IF part is the harmonic at the LO below the RF. The IF output conductance comes from the same node driven by half the differential IF voltage on the switches' drains, averaged over the period. At 10 MHz it is not the static cascode's, because the node cannot follow the switches' conductance at twice the LO either, and on the schematic of the first sized cell it costs 0.4 to 1.0 dB of the gain. The case of ``tests/gain.test`` gain-signal-2 holds this linear solution within 0.3 % of the same node integrated in time with a 1 mV tone over a 100 ns IF period.

The prediction prints the gain's chain, each part in dB against its ideal: ``gate_db`` (gate over pin), ``commutation_db`` (the harmonic of D against 2/π), ``small_signal_db`` (the small-signal fraction (Y_a - Y_b)/(Y_a + Y_b) against D), ``resistive_db`` (the division by the RF pair's g_ds), ``gm_period_db`` (the RF pair's g_m over the period against its value at the crossing), ``node_db`` (the trajectory and the RF on it against the static node with no capacitance), ``rout_db`` (the output resistance against the load) and ``pole_db``. They add up to the gain over 20·log(2/π·g_m·R_L).

Split of the loss at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs of ``benches/gain_split.sp`` (``doc/gain_split.rst``) read the RF gate voltage, the RF pair's differential drain current and the switches' differential IF current from one coherent window, at 2.4 and 2.39 GHz and with RF and LO moved to 240 and 230 MHz. Their split takes the operating point's g_m of the RF pair (9.258 mS in a ``show`` of the top cell's operating point at ss_cold with the LO at its crossing): the RF pair's measured transconductance at 240 MHz against it is the division by its g_ds, the current ratio at 240 MHz against 2/π is commutation together with the switches' output conductance (the switches' current is net of it), and the current ratio at 2.4 GHz against 240 MHz is the node's capacitance. The model's parts are the prediction's, from ``nenmix size`` in the CI run of commit 016e74d, without wiring for the schematic and with it for the joined netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - part, dB
     - schematic run
     - model
     - joined run
     - model, annotated
   * - gate over pin
     - -0.42
     - -0.36
     - -0.70
     - -0.66
   * - RF pair g_m at the crossing against the run's operating point
     - 0
     - +0.27
     - 0
     - +0.27
   * - division by the RF pair's g_ds
     - -0.62
     - -0.56
     - -0.66
     - -0.56
   * - commutation, with the output conductance and the load's pole
     - -0.47
     - -0.75
     - -0.48
     - -0.93
   * - node capacitance at 2.4 GHz
     - -0.77
     - -0.85
     - -1.26
     - -1.00
   * - gain, dB
     - 8.800
     - 8.855
     - 7.931
     - 8.232

The schematic run is ``nenmix sim -bench gain_split -corner ss_cold`` at both frequency pairs (branch split, commit 93af4c9), and the joined run the same on ``build/joined/mixer.spice`` (branch split, 2026-12-23). Both read the gain to the digits of the conversion gain bench.

Neither split explains all of the difference. The model's g_m at the crossing is 3.1 % over the operating point's, because its tail current is 3.9 % high (1.117 against 1.075 mA in ``make toptest`` at ss_cold): the reference's output reads 2.2 % over the top cell's, and the tail mirror copies 1.5 % under its ratio in the top cell. That is 0.27 dB, and at 240 MHz the model reads 0.29 dB over the run (9.854 against 9.566 dB). At 2.4 GHz it reads 0.06 dB over, so its loss from 240 MHz to 2.4 GHz, 1.00 dB, is 0.23 dB more than the run's 0.77 dB on the schematic, while on the joined netlist the two agree (1.28 against 1.25 dB). With ideal drives on the core alone (ideal LO gates, tail current and IF voltages, a one-off deck at ss_cold on branch model, not kept in the tree), the model's IF transfer is 1.3 % under the run's, and 100 fF more at each switch source costs 0.135 dB in the model against 0.24 dB in the run, with the node's trajectory matched within 3 mV in both cases.

Prediction
----------

From ``nenmix size`` on the held sizing in the CI run of commit 016e74d (a clean clone on two cores, sized in 8.9 s wall on one core, the tables excluded). With the annotated wiring (``build/mixer.prediction.tsv``):

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 10 9 9 9 10 9 9 13

   * - corner
     - gain, dB
     - NF, dB
     - NF + 4σ, dB
     - flicker share
     - IIP3, dBm
     - I_DD, mA
     - I_DD + 3σ, mA
     - BW, MHz
     - coupling RF / LO
     - least margin, mV
   * - tt
     - 8.731
     - 11.58
     - 13.02
     - 10.0 %
     - -4.6
     - 1.741
     - 2.038
     - 72.38
     - 0.916 / 0.914
     - 82.5 tail
   * - ss_cold
     - 8.232
     - 11.79
     - 13.23
     - 6.5 %
     - -6.7
     - 1.214
     - 1.479
     - 59.24
     - 0.923 / 0.922
     - 58.3 tail
   * - ss_hot
     - 8.866
     - 12.33
     - 13.77
     - 11.6 %
     - -2.7
     - 1.935
     - 2.189
     - 57.81
     - 0.925 / 0.922
     - 111.3 quad peak
   * - ff_cold
     - 8.293
     - 11.04
     - 12.48
     - 8.0 %
     - -6.0
     - 1.621
     - 1.971
     - 92.78
     - 0.905 / 0.905
     - 50.3 tail
   * - ff_hot
     - 9.046
     - 11.49
     - 12.93
     - 17.4 %
     - -2.3
     - 2.622
     - 2.958
     - 91.59
     - 0.907 / 0.904
     - 112.0 tail
   * - ff_hot_1v62
     - 8.739
     - 11.50
     - 12.94
     - 15.5 %
     - -2.3
     - 2.622
     - 2.958
     - 94.61
     - 0.906 / 0.903
     - 88.8 quad peak

The sizer's seventh corner, the slow-hot crossing with low passives (ss_hot_low), was added after that run. ``nenmix size`` on branch i22 (2026-12-23) predicts there, with the wiring, a gain of 8.388 dB, NF + 4σ 13.46 dB, IIP3 -1.2 dBm, 2.642 mA of supply (2.981 mA with the reference's three sigmas), 92.17 MHz, coupling 0.907 / 0.904 and a least margin of 68.65 mV at the quad with the IIP3 swing. The other six corners' figures are unchanged by the corner and by V_DS,sat from the tables, but for the margins, which now come from the node's trajectory (``doc/benches.rst`` compares them with the headroom bench).

Against the benches (``nenmix compare`` in the same CI run, on its sign-off and on the benches alone on the schematic, ``make build/sim/schematic.txt``):

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 14

   * - corner
     - gain annotated, dB
     - sign-off, dB
     - gain schematic, dB
     - bench, dB
     - I_DD, mA
     - sign-off / schematic, mA
   * - tt
     - 8.731
     - 8.558
     - 9.550
     - 9.535
     - 1.741
     - 1.701 / 1.717
   * - ss_cold
     - 8.232
     - 7.931
     - 8.855
     - 8.800
     - 1.214
     - 1.155 / 1.179
   * - ss_hot
     - 8.866
     - 8.772
     - 9.768
     - 9.788
     - 1.935
     - 1.894 / 1.906
   * - ff_cold
     - 8.293
     - 8.019
     - 9.078
     - 9.011
     - 1.621
     - 1.580 / 1.599
   * - ff_hot
     - 9.046
     - 8.899
     - 9.871
     - 9.799
     - 2.622
     - 2.603 / 2.612

The gain agrees within 0.5 dB at every corner, +0.09 to +0.30 dB on the joined netlist and -0.02 to +0.07 dB on the schematic. The supply current misses its 2 % at four corners on the joined netlist (+2.1 to +5.1 %) and at ss_cold on the schematic (+3.0 %). The extraction lowers the supply 0.4 to 2.0 % under the schematic's, which the annotation of the signal nets does not see, and the reference and the tail mirror read high as above. The misses stand as ``prediction:`` rows in ``signoff/pending``.

The held sizing misses, in the prediction with the wiring, the gain target of 8.5 dB at ss_cold and ff_cold (8.232 and 8.293 dB) and the RF and LO coupling of 0.92 at tt and at the fast corners (0.903 to 0.916), because the search that made it took 60 fF of estimated wiring at each gate where the extraction has about 113 fF on the RF gates and 133 fF on the LO gates, with more across the coupling capacitors. ``nenmix size`` prints each of these as it finds it.

Checks against second simulations
---------------------------------

``tests/sizer.test`` compares the prediction at tt with AC runs and an operating point of the sized top cell (``nenmix::top``), which read no table. The figures below are the ``compare`` lines of ``sizer-second-1`` and ``sizer-second-2`` in the CI run of commit 84db48f, on the sizing above, and both tests pass.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - figure
     - sizer
     - top cell
     - error
     - limit
   * - RF coupling
     - 0.932
     - 0.946
     - -1.49 %
     - 2 %
   * - LO coupling
     - 0.932
     - 0.949
     - -1.83 %
     - 2 %
   * - tail current
     - 1.602 mA
     - 1.569 mA
     - +2.10 %
     - 5 %
   * - supply current (no LO, no RF)
     - 1.741 mA
     - 1.711 mA
     - +1.77 %
     - 5 %
   * - IF output resistance, one side
     - 533.0 Ω
     - 537.2 Ω
     - -0.78 %
     - 5 %
   * - IF pole
     - 71.77 MHz
     - 72.05 MHz
     - -0.39 %
     - 10 %
   * - tail margin
     - 88 mV
     - 111 mV
     - -20.2 %
     - 30 %
   * - RF pair margin
     - 113 mV
     - 98 mV
     - +14.8 %
     - 30 %
   * - quad margin at the crossing
     - 873 mV
     - 878 mV
     - -0.58 %
     - 30 %
   * - conducting switch at the LO peak
     - 646 mV
     - 652 mV
     - -0.81 %
     - 30 %

The tail's margin is the least accurate. The sizer moves the tail and the switch source from their strips' voltages by the difference between the V_GS of each diode-connected replica and that of the device it stands for, read from the tables between their two V_DS points. At tt this takes the tail from 0.257 V to 0.214 V and the switch source from 0.404 V to 0.412 V (the prediction's ``tail_vds`` and ``switch_source`` in a tclsh run of the search at commit 84db48f), where the top cell has 0.236 V and 0.426 V (``make toptest`` in the CI run). The sizer thus puts the tail's margin 22 mV under the top cell's. The LO coupling is the closest to its limit, and the sizer's figure is the lower one.

With the LO held at the design's drive (Static LO states, below), ``sizer-second-1`` reads the conducting switch at the LO peak at 640 mV against the top cell's 638 mV (+0.36 %), and ``sizer-second-2`` the IF pole at 72.40 MHz against 72.04 MHz (+0.50 %), the model taking the gate amplitude of the top cell's coupling run (``tclsh tests/all.tcl -file sizer.test`` on branch i22-lo, 2026-12-23, where both pass).

The IF run drives a differential AC current into IFP and IFN, with 0.5 pF on each output and the LO held high at the gate amplitude of the coupling run, so that one switch of each pair carries its side's current as the sizer's R_out assumes. The pole is where the differential impedance has fallen 3 dB from its value at 1 MHz. With the filter counted once, the sizer would have put the pole at 124.3 MHz (+72.5 % against the top cell), and the test requires that figure to miss by more than 10 %. ``make toptest`` runs the same AC run at every case (``bw_mhz`` of ``build/toptest/report.txt`` in the CI run of commit 84db48f, where every case passes):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - sizer, MHz
     - top cell, MHz
     - error
   * - tt
     - 71.77
     - 72.0
     - -0.3 %
   * - ss_cold
     - 58.40
     - 58.7
     - -0.5 %
   * - ss_hot
     - 56.25
     - 54.7
     - +2.8 %
   * - ff_cold
     - 95.12
     - 95.6
     - -0.5 %
   * - ff_hot
     - 90.02
     - 89.4
     - +0.7 %
   * - ff_hot_1v62
     - 93.04
     - 90.0
     - +3.4 %

At ss_hot the top cell's pole is 54.7 MHz, under the sizer's 55 MHz target and over the specification's 50 MHz. The two split-resistor cases of ``make toptest``, which the sizer does not predict, read 54.7 MHz (ss_hot_split) and 75.6 MHz (ss_cold_split). The noise figure and IIP3 have no bench yet (their rows stand in ``signoff/pending``). The conversion gain and the supply current are measured by sign-off on the joined top cell (``doc/benches.rst``), and ``nenmix compare`` holds the prediction against them within 0.5 dB and 2 %. The sizer reads the gain 2.16 to 2.61 dB high and the supply current 0.7 to 5.1 % high (the sign-off run of ``make`` on branch gain, 2026-12-23).

Static LO states
----------------

Every test drives the LO as the sign-off benches do, from ``lo_dbm`` available from ``source_ohm`` of ``design/mixer.tcl``: 0 dBm from 50 Ω differential, a peak differential EMF of 0.632 V behind 25 Ω a side (``nenmix::top::lo_source``). The sizer takes the same figures for its ``lo_amplitude``, the EMF times its modelled LO coupling.

``make toptest`` and ``make optest`` hold the LO at the crossing and at each static peak. The peak is taken from the built top cell: at each case the coupling deck of ``nenmix::top`` drives the top cell's schematic from the design's source at 2.39 GHz in an AC run at the LO crossing, and the static states put the EMF times that run's LO coupling across the gates (LOP high and LON high) or nothing (crossing). The IF pole run of ``make toptest`` holds the LO high at the same amplitude. ``make optest`` runs the core without its coupling network, so it runs the same AC deck on the top cell (``-top``, ``build/netlist/mixer.spice``) and holds the core's gates at the amplitude that the source gives at the top cell's gates, because the core's margins at the LO peak mean something only at the drive the core has inside the top cell. Both reports print the amplitude as ``lo_v``. It is the linear coupling of the LO fundamental, which the gain bench's ``lo_gate_v`` confirms within 1 % at tt (``doc/benches.rst``). It replaces the sizing's ``lo_amplitude`` of 0.57 V, which the tests applied at the gates until branch i22-lo and which now drives only the core benches of ``nenmix transienttimes``.

The drive at the gates and the margins that moved, from ``nenmix optest -jobs 3`` and ``nenmix toptest -jobs 3`` on branch i22-lo (2026-12-23) against the same commands at its base, commit 016e74d, on the same netlists. The margin is that of the conducting switch at the LO peak, the least of the quad at the peaks.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - case
     - ``lo_v``, V
     - optest before, mV
     - optest after, mV
     - toptest before, mV
     - toptest after, mV
   * - tt
     - 0.600
     - 671.4
     - 658.0
     - 651.6
     - 638.2
   * - ss_cold
     - 0.603
     - 705.3
     - 690.8
     - 710.5
     - 695.9
   * - ss_hot
     - 0.604
     - 196.1
     - 181.3
     - 204.4
     - 189.7
   * - ff_cold
     - 0.596
     - 1044.8
     - 1033.0
     - 1005.6
     - 993.8
   * - ff_hot
     - 0.596
     - 522.0
     - 510.3
     - 472.9
     - 461.2
   * - ff_hot_1v62
     - 0.595
     - 187.2
     - 175.9
     - 180.0
     - 168.7
   * - ss_hot_split
     - 0.603
     - 169.5
     - 154.9
     - 180.6
     - 166.0
   * - ss_cold_split
     - 0.603
     - 703.3
     - 688.8
     - 708.3
     - 693.8

The gates take 0.595 to 0.604 V in place of 0.57 V. At the peaks the conducting switch loses 11 to 15 mV, the other switch of its pair 11 to 14 mV, the RF pair gains 10 to 14 mV and the tail 0.7 to 0.8 mV. Nothing moves at the crossing, where the least device of every case sits, so no worst margin of either report moves, and no bias device moves by 0.5 mV. The IF pole of ``make toptest`` is unchanged to 0.1 MHz at every case.

Known weak points
-----------------

* The gain model reads the RF pair's g_m 3.1 % high at ss_cold through the bias (tail current 3.9 % over ``make toptest``'s), and its loss from 240 MHz to 2.4 GHz is 0.23 dB more than the run's on the schematic (Split of the loss). The two nearly cancel at 2.4 GHz on the schematic and leave +0.30 dB at ss_cold on the joined netlist.
* The supply current reads 0.4 to 5.1 % high against sign-off. The extraction lowers the supply by up to 2 % through nets that the annotation does not hold, and the reference's output and the tail mirror read high.
* The gain model takes the switches' drains at a fixed voltage at the RF and the LO gates as ideal sources. The IF nodes' impedance at the RF and the LO gates' own impedance are not in it.
* The LO at the gates is the coupling's linear figure at the crossing, in the sizer and in the static states of ``make optest`` and ``make toptest``. The switches' C_gs changes by three times over the period, which the run's gates show as a waveform that is not a pure sine. The gain bench reads only its fundamental (``lo_gate_v``), so a peak of the waveform above the fundamental's is not held by any test.
* Scaling the annotated wiring with the finger count takes the whole core part of a net as growing with the device named in the file (``doc/annotation.rst``). With the held sizing the count never differs, so the scaling has not yet been used.
* The noise figure rests on equation 5 as printed and on the added flicker term, neither yet compared with a simulation. It now takes the gain model's output resistance and gain.
* IIP3 comes from the RF pair alone.
* The three-sigma supply figure rests on an assumed A_VT, not on the kit's mismatch models, until the reference's sigma is simulated.
* The area is held through the generator's own arithmetic, not the drawn GDS, which it overstates by 0.37 % for the current sizing (see Area).
* The kit's cap_mim_m3_1 model holds no bottom-plate capacitance. In the layout the bottom plate's capacitance to the substrate sits on IFN alone, which unbalances the two outputs (the annotation gives IFN 14.5 fF more to ground than IFP).
* The IF pole is checked by an AC run with the LO held high, not yet by the specification's multi-tone bandwidth run with the LO switching.
