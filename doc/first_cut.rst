First-cut sizing of mixer_core
==============================

The first cut of ``mixer_core`` was sized from the plan's budget, before the gm/ID tables and the sizer existed. Its values are one Tcl dict, ``design/first_cut.sizing.tcl``. ``make sizing`` (``nenmix size``) starts from it and writes the sized dict ``build/mixer.sizing.tcl``, which the schematic writer, the layout generator and the benches read (``doc/sizing.rst``). The first cut still sets the unit finger of the gm/ID tables and is the fixture of the unit tests.

Every figure below comes from ngspice 45 with the kit's combined sky130A models, from two commands run on the first cut at commit 84db48f. ``nenmix points -sizing design/first_cut.sizing.tcl -case CASE`` biases one unit finger of each group at its first-cut current density and drain voltage, and one load strip (``design/unit_points.sp``), at the models, passives and temperature of the case but at the nominal current. ``nenmix optest -sizing design/first_cut.sizing.tcl`` runs ``benches/core_op.sp`` on the whole core at the cases below, on schematics written from the first cut by ``nenmix netlist -sizing design/first_cut.sizing.tcl``, with the bias from the PTAT reference.

Values
------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - entry
     - value
     - how it was picked
   * - unit finger
     - W = 2.0 µm
     - One finger width for every nfet group, so that W changes by finger count only and the tables need one width.
   * - RF pair
     - L = 0.15 µm, 32 fingers (W = 64 µm) each
     - 0.8 mA per device gives 12.5 µA/µm, where ``nenmix points`` reads gm/I_D = 12.5 /V at tt (10.4 at ss_hot, 13.8 at ss_cold), inside the budget's 10 to 14. V_DS,sat is 0.10 V at tt and 0.14 V at ss_hot, and f_T is 20 GHz at tt, with the overlap capacitances counted in C_gg (``doc/tables.rst``).
   * - LO quad
     - L = 0.15 µm, 40 fingers (W = 80 µm) each
     - W·L = 12 µm², inside the budget's 10 to 15 µm². At the LO crossing each device carries 0.4 mA (5 µA/µm, gm/I_D 16.1 at tt) with V_DS,sat of 0.07 V. L = 0.15 µm was preferred to 0.3 µm at the same area, because the halved current density keeps V_DS,sat of the conducting switch low at the LO peak, where the source node has risen by the LO lift (0.204 V at tt in the optest run).
   * - tail
     - L = 0.5 µm, 160 fingers (W = 320 µm)
     - The longer channel gives the tail output resistance and lets it track the mirror input. 1.6 mA gives 5 µA/µm, where V_DS,sat is 0.13 V at tt and 0.18 V at ss_hot.
   * - loads
     - res_high_po_2p85, L = 8.39 µm, two parallel strips a side
     - A strip reads 1098.9 Ω at tt, so a load is 549 Ω, inside the budget's 450 to 650 Ω. It reads 606 Ω at ss_cold, 657 Ω at ss_hot, 459 Ω at ff_cold and 497 Ω at ff_hot. Each strip covers 23.9 µm², so a load covers 47.8 µm², above the 16 µm² that the offset budget needs.
   * - bias
     - 1.6 mA tail, mirror input of 5 fingers
     - The tail current of the plan. The mirror input gives a 5:160 ratio, and the reference with R3 of 21 strips delivers 50.4 µA at tt (optest run). The reference with its output draws 82 µA at tt (I(VDD) less the tail), and the bench's copies into the replicas add 45 µA at the feed ratios, inside the budget's 0.15 mA for the bias branches. The count of 5 gives the top cell's mirror cascode, which runs at the RF pair's density, a whole number of fingers (32 × 2 × 5/160 = 2), which 6 would not.
   * - headroom targets
     - tail V_DS 0.30 V, quad source 0.55 V, LO 0.57 V differential, margin 50 mV
     - ``nenmix points`` biases the unit fingers at these voltages, the RF pair at a V_DS of 0.25 V. The operating-point benches apply the margin, and applied this LO amplitude at the gates until they took it from the top cell's coupling (``doc/sizing.rst``, Static LO states). 0.57 V is 0.90 of the 0.632 V EMF of 0 dBm from 50 Ω, so it lies a little under the 0.58 V that the coupling floor of 0.92 would give.

Operating point
---------------

``nenmix optest`` holds the LO at the crossing and at each static peak (LOP - LON = ±0.57 V in the run of commit 84db48f) and prints V_DS - V_DS,sat of every device. A case fails under 50 mV. The tail current comes from ``ptat_reference`` into the mirror input through the top cell's mirror cascode, and the RF and LO common modes come from the top cell's replicas on their strips, fed by ideal copies of the reference's output at the replica feed ratios. I(VDD) holds the core, the reference and its output, but not the replicas. The worst device and its margin are those of the run's report, and the other columns are read from each case's ngspice output, at the LO crossing unless marked.

.. list-table::
   :header-rows: 1
   :widths: 15 8 8 8 8 8 13 12 10 10

   * - case
     - I_REF, µA
     - tail, mA
     - I(VDD), mA
     - IF, V
     - tail drain, V
     - switch source at crossing / peak, V
     - worst device, state
     - margin, mV
     - verdict
   * - tt, 1.80 V
     - 50.4
     - 1.600
     - 1.682
     - 1.360
     - 0.241
     - 0.470 / 0.675
     - tail, crossing
     - 105.4
     - pass
   * - ss_cold, 1.62 V
     - 34.8
     - 1.121
     - 1.178
     - 1.280
     - 0.174
     - 0.358 / 0.566
     - tail, crossing
     - 78.4
     - pass
   * - ss_hot, 1.62 V
     - 55.9
     - 1.806
     - 1.897
     - 1.027
     - 0.334
     - 0.596 / 0.786
     - switch, LO peak
     - 102.6
     - pass
   * - ff_cold, 1.98 V
     - 46.9
     - 1.451
     - 1.529
     - 1.647
     - 0.176
     - 0.385 / 0.603
     - tail, crossing
     - 73.9
     - pass
   * - ff_hot, 1.98 V
     - 76.2
     - 2.405
     - 2.532
     - 1.382
     - 0.344
     - 0.637 / 0.832
     - tail, crossing
     - 143.0
     - pass
   * - ff_hot_1v62, 1.62 V
     - 75.5
     - 2.381
     - 2.505
     - 1.028
     - 0.338
     - 0.608 / 0.797
     - switch, LO peak
     - 92.8
     - pass
   * - ss_hot_split, 1.62 V
     - 57.2
     - 1.850
     - 1.951
     - 1.013
     - 0.343
     - 0.609 / 0.797
     - switch, LO peak
     - 73.9
     - pass
   * - ss_cold_split, 1.62 V
     - 44.9
     - 1.439
     - 1.508
     - 1.282
     - 0.173
     - 0.357 / 0.563
     - tail, crossing
     - 67.2
     - pass

Every case passes. The tail binds at every case but the three at 125 °C and 1.62 V, where the IF node is lowest and the conducting switch binds at the LO peak. The last three cases come from the reviews of the plan (``doc/design_review.rst``, R2-1 and R2-2). The split cases set the kit's sheet resistance of res_xhigh_po and res_high_po at opposite corners. At ss_hot_split the reference's current rises 2.4 % over ss_hot, and the conducting switch keeps 73.9 mV at the LO peak. ``make optest`` runs the same bench on the sized design (``doc/sizing.rst``).

``nenmix optest`` now holds the peaks at the amplitude that 0 dBm from 50 Ω gives at the top cell's gates, 0.519 to 0.542 V for the first cut, whose coupling is lower than the sized cell's. Run so on branch i22-lo (``nenmix optest -sizing design/first_cut.sizing.tcl`` on the schematics that ``nenmix netlist -sizing design/first_cut.sizing.tcl`` writes, 2026-12-23), the cases bound at the crossing read as in the table, and the three bound at the LO peak keep 114.7 mV (ss_hot), 115.1 mV (ff_hot_1v62) and 86.0 mV (ss_hot_split). ff_cold gives no figure, because the top cell's coupling run stops on ngspice's "out of range for ^" in a res_xhigh_po body source at its first operating-point iteration, the error that voids two of the gain's mismatch samples (``doc/benches.rst``).

Known weak points
-----------------

The first cut's replica strips (10 under the RF replica, 21 under the LO replica) do not reproduce its headroom targets. At tt the tail drain sits at 0.241 V and the switch source at 0.470 V, against 0.30 and 0.55 V. Over the cases the strips' voltage follows the PTAT current, so the tail drain moves from 0.17 V cold to 0.34 V hot. The sizer sets the strips of the sized design anew (``doc/sizing.rst``).

The gain of the first cut was not simulated. An estimate at ss_cold, (2/π)·g_m·R_L with g_m = 13.8 /V × 0.56 mA (half the optest run's tail of 1.121 mA) and R_L = 606 Ω, gives 9.5 dB before the coupling loss and the switching loss, short of the budget's 10 dB there and close to the specification's 8 dB. The sizer holds 10 dB at every corner with its own gain model (``doc/sizing.rst``).

The bench's copies of the reference current into the replicas are ideal. ``make toptest`` runs the whole top cell with its own copies, on the sized design only.
