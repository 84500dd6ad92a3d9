First-cut sizing of mixer_core
==============================

The first cut of ``mixer_core`` was sized from the budget of the plan, before the gm/ID tables and the sizer exist. Its values are one Tcl dict, ``design/first_cut.sizing.tcl``, which ``nenmix sizing`` copies to ``build/mixer.sizing.tcl``, where the sizer will write later. The schematic writer, the layout generator and the benches read only that dict.

Every figure below comes from ngspice 45 on the schematic with ``libs.tech/combined/sky130.lib.spice``, from two commands. ``nenmix points -case CASE`` biases one unit finger of each group at its first-cut current density and drain voltage and one load strip (``design/unit_points.sp``), at the models, passives and temperature of the case but at the nominal current. ``make optest`` runs ``benches/core_op.sp`` on the whole core at the cases below, with the bias from the PTAT reference. The figures were taken with the dict as committed with this note.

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
     - W·L = 12 µm², inside the budget's 10 to 15 µm². At the LO crossing each device carries 0.4 mA (5 µA/µm, gm/I_D 16.2 at tt) with V_DS,sat of 0.07 V. L = 0.15 µm was preferred to 0.3 µm at the same area, because the halved current density keeps V_DS,sat of the conducting switch low at the LO peak, where the source node has risen by the LO lift (0.205 V at tt in ``make optest``).
   * - tail
     - L = 0.5 µm, 160 fingers (W = 320 µm)
     - The longer channel gives the tail output resistance and lets it track the mirror input. 1.6 mA gives 5 µA/µm, where V_DS,sat is 0.13 V at tt and 0.18 V at ss_hot. A first try with 96 fingers and a tail V_DS of 0.25 V failed ``make optest`` at ss_hot (4.2 mV), ff_hot (-14.8 mV) and ff_hot_1v62 (-16.3 mV), in each case at the tail, so the tail was widened and its V_DS raised.
   * - loads
     - res_high_po_2p85, L = 8.39 µm, two parallel strips a side
     - A strip reads 1098.9 Ω at tt, so a load is 549 Ω, inside the budget's 450 to 650 Ω. It reads 606 Ω at ss_cold, 657 Ω at ss_hot, 459 Ω at ff_cold and 497 Ω at ff_hot. Each strip covers 23.9 µm², so a load covers 47.8 µm², above the 16 µm² that the offset budget needs.
   * - bias
     - 1.6 mA tail, mirror input of 5 fingers
     - The tail current of the architecture's first cut. The mirror input gives a 5:160 ratio, 50 µA at tt (R3 of 21 strips), inside the 0.15 mA of bias branches. The first cut had 6 fingers and 60 µA until the top cell's mirror cascode, which runs at the RF pair's density, asked for a whole count of 32 × 2 × ratio fingers.
   * - headroom targets
     - tail V_DS 0.30 V, quad source 0.55 V, LO 0.57 V differential, margin 50 mV
     - The replica bias of the top cell will hold the tail drain and the quad source at these values, and the operating-point test holds them with bench replicas. 0.57 V is the differential LO amplitude at the gates for 0 dBm from 50 Ω with 0.92 of the EMF arriving.

Operating point
---------------

``make optest`` holds the LO at the crossing and at each static peak (LOP - LON = ±0.57 V) and prints V_DS - V_DS,sat of every device. A case fails under 50 mV. The figures below were taken on the first cut with the bench as it stood before the top cell was written: the tail current came from ``ptat_reference`` (``doc/ptat_reference.rst``, 6 mirror fingers and 18 R3 strips) into the mirror input, whose drain a bench servo held at the tail V_DS target, and the RF and LO common modes came from diode-connected replicas of one RF device and one quad device, fed by bench current sources that copied the reference's output at the branch ratios and stood on ideal sources at the tail V_DS and switch-source targets. I(VDD) holds the core, the reference and its output, but not the replicas. ``make optest`` now runs the sized design with the top cell's mirror cascode and replica strips (``doc/sizing.rst``).

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 14 12 10 10

   * - case
     - I_REF, µA
     - tail, mA
     - I(VDD), mA
     - IF, V
     - switch source at crossing / peak, V
     - worst device, state
     - margin, mV
     - verdict
   * - tt, 1.80 V
     - 59.3
     - 1.567
     - 1.661
     - 1.370
     - 0.552 / 0.756
     - tail, crossing
     - 134.5
     - pass
   * - ss_cold, 1.62 V
     - 41.1
     - 1.110
     - 1.174
     - 1.283
     - 0.544 / 0.753
     - tail, crossing
     - 173.8
     - pass
   * - ss_hot, 1.62 V
     - 65.9
     - 1.759
     - 1.863
     - 1.042
     - 0.535 / 0.726
     - tail, crossing
     - 84.3
     - pass
   * - ff_cold, 1.98 V
     - 55.3
     - 1.430
     - 1.518
     - 1.652
     - 0.566 / 0.784
     - tail, crossing
     - 166.6
     - pass
   * - ff_hot, 1.98 V
     - 89.7
     - 2.329
     - 2.472
     - 1.401
     - 0.558 / 0.753
     - tail, crossing
     - 66.9
     - pass
   * - ff_hot_1v62, 1.62 V
     - 89.1
     - 2.312
     - 2.453
     - 1.045
     - 0.536 / 0.726
     - tail, crossing
     - 65.6
     - pass
   * - ss_hot_split, 1.62 V
     - 67.5
     - 1.801
     - 1.915
     - 1.029
     - 0.535 / 0.725
     - tail, crossing
     - 82.3
     - pass
   * - ss_cold_split, 1.62 V
     - 53.0
     - 1.427
     - 1.506
     - 1.284
     - 0.543 / 0.751
     - tail, crossing
     - 163.2
     - pass

The figures are from ``make optest`` on the first cut with the earlier bench. At ss_hot the conducting switch keeps 181 mV at the LO peak and the RF pair 122 mV at the crossing, so the tail binds at every corner. The last three cases come from the reviews of the plan (``doc/design_review.rst``). The split cases set the kit's sheet resistance of res_xhigh_po and res_high_po at opposite corners. At ss_hot_split the reference's current rises 2.4 % over ss_hot, and the loads rise with res_high_po, while the conducting switch keeps 167 mV at the LO peak. With the scaled ideal current that stood in before the reference was built, the same split left -24.7 mV at the LO peak.

Known weak points
-----------------

The gain is not simulated yet. A hand estimate at ss_cold, (2/π)·g_m·R_L with g_m = 13.8 /V × 0.56 mA (0.70× of 0.8 mA) and R_L = 606 Ω, gives 9.5 dB before the coupling loss and the switching loss, short of the budget's 10 dB there and close to the 8 dB limit. Raising R_L to 650 Ω at tt would lower the IF node at ss_hot by about 0.11 V and take the conducting switch's margin at the LO peak from 181 mV to about 70 mV, so the load, the RF pair's gm/I_D and the headroom targets are left to the sizer, which holds every row at every corner.

Every device is written as one instance with ``m`` equal to its finger count. ngspice then draws one mismatch sample for all fingers of a device, with the spread of a single finger, so a mismatch run on the schematic overstates the mismatch. The extracted netlist has each finger as a device of its own.

The bench copies of the reference current are ideal. ``make toptest`` runs the whole top cell, whose replicas set the tail V_DS and the quad source with their own errors.
