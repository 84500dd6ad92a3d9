Sizing
======

``make sizing`` (``nenmix size``) sizes the mixer from the targets in ``design/mixer.tcl``, the gm/ID and PNP tables of ``make tables`` and one short ngspice run of the passives at each corner. It starts from the first cut (``design/first_cut.sizing.tcl``), which fixes the unit finger, the lengths, the reference's devices and the bias feeds, and writes the sized dict ``build/mixer.sizing.tcl`` and the prediction ``build/mixer.prediction.tsv``. Every later step of the flow (netlist, layout, the operating-point tests and sign-off) reads the sized dict. The first cut stays in ``design/`` as the starting point and as the fixture of the unit tests.

Corners
-------

Every target is held at the five sign-off corners and at the fast-hot crossing, each from its own tables and passives.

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

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - figure
     - limit
     - source
   * - conversion gain
     - ≥ 10 dB
     - the Budget's design target, 2 dB over the specification's 8 dB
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

The IF filter is one cap_mim_m3_1 (``xfilter``) across the outputs, with its top plate on IFP and its bottom plate on IFN. For the differential IF signal a capacitor C across the outputs acts as 2C from each output to ground, so the same pole takes a quarter of the MIM area of two capacitors to VSS. Area is the reason for this choice, because the top cell is over its 20000 µm² limit, mostly in MIMs. The sizer counts the filter twice at each output, beside the 0.5 pF load and the switch drains. The filter does nothing for the common mode, which is left to the junction and wiring capacitance at the outputs.

Among the candidates that hold every limit, the one with the lowest guarded noise figure at its worst corner is kept. When none does, the sizer stops with the limit and corner that the nearest candidate misses. Without the RF pair sizes over 64 fingers the 10 dB target stopped with ``no sizing holds every limit: the nearest misses gain_db at ff_cold (9.912 against 10)``, so the search reaches 96 fingers.

Each figure at each corner is computed as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - computation
   * - bias
     - The reference's output from the solved loop with R1, R2 and R3 at the corner. The tail is that times the mirror ratio. The tail's V_DS and the switch source are each replica's current through its strips.
   * - conversion gain
     - (2/π)·g_m3·(r_ds1 ∥ R_L) (equation 6 of "A 5.2GHz RF Front-End", section III-B), with g_m3 from the tables at the RF pair's own V_DS and V_SB, r_ds1 the conducting switch's output resistance cascoded by the RF pair's drain resistance, the IF pole's loss at 10 MHz, and the RF coupling from the pins to the gates.
   * - noise figure
     - Equation 5 of the same section with α = 1 and c = 2/π, γ and g_m of the RF pair and of the quad at the crossing from the tables, and gate resistances from the poly sheet (48.2 Ω/sq, contacted at one end). Its internal terms are raised by the RF coupling loss. The switch flicker term (Darabi and Abidi) is added apart, from the quad's flicker density at 10 MHz referred to its gates at the crossing and the LO amplitude at the gates. DSB is half the SSB noise factor.
   * - IIP3
     - The RF pair's differential output current against its input, from the table's I_D(V_GS) curve with the tail fixed, fitted by an odd polynomial up to 1/(gm/I_D); A_IIP3 = √(4/3·|a1/a3|), referred through the coupling to the available power of the 50 Ω source. The quad's nonlinearity is not included.
   * - supply current
     - The tail, the reference's own draw (6.5 times the core current, the resistor branch, the output and 0.7 µA of start-up pull-up) and the replica feeds. The three-sigma figure adds three times the reference's relative sigma from both amplifiers' offsets (A_VT of 5 mV·µm assumed for both device types) and 1 % per mirror copy.
   * - IF bandwidth
     - 1/(2π·R_out·C) with R_out as in the gain, and C twice the filter across the outputs, the 0.5 pF load and 1 fF/µm of switch drain.
   * - margins
     - V_DS,sat is 1.2/(gm/I_D) for the RF pair and the quad (fitted to BSIM4's vdsat at the first-cut points) and the passives run's value for the tail. The LO's peak moves the switch source to where one switch carries the whole pair current.

Prediction
----------

From ``make sizing`` (``nenmix size``) on the committed targets and first cut (11.7 s wall on one core, the tables excluded):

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
     - 11.64
     - 10.13
     - 11.57
     - 4.6 %
     - -6.6
     - 1.728
     - 2.022
     - 73.9
     - 0.931 / 0.931
     - 87.0 tail
   * - ss_cold
     - 10.89
     - 10.47
     - 11.91
     - 3.1 %
     - -8.3
     - 1.204
     - 1.467
     - 60.1
     - 0.937 / 0.938
     - 66.3 tail
   * - ss_hot
     - 12.27
     - 10.79
     - 12.23
     - 5.3 %
     - -5.0
     - 1.922
     - 2.174
     - 57.1
     - 0.939 / 0.938
     - 95.7 quad peak
   * - ff_cold
     - 10.68
     - 9.63
     - 11.07
     - 4.0 %
     - -7.8
     - 1.608
     - 1.955
     - 98.2
     - 0.922 / 0.922
     - 59.6 tail
   * - ff_hot
     - 12.05
     - 9.88
     - 11.32
     - 8.7 %
     - -4.5
     - 2.604
     - 2.937
     - 92.3
     - 0.923 / 0.923
     - 112.8 tail
   * - ff_hot_1v62
     - 11.83
     - 9.92
     - 11.35
     - 7.6 %
     - -4.5
     - 2.604
     - 2.937
     - 94.7
     - 0.923 / 0.921
     - 78.0 quad peak

The choices, in a sentence each:

* RF pair, 96 fingers (192 µm, gm/I_D 13.1 to 19.6 /V): the noise figure falls with g_m3, no candidate of at most 64 fingers reached 10 dB at ff_cold (9.91 dB at best), and IIP3 stays above -8.3 dBm.
* Quad, L 0.15 µm and 48 fingers (14.4 µm² a device): the largest area in the Budget's range keeps the switch flicker term under 9 % of the noise at every corner.
* Load, 500 Ω at tt (strips of 7.52 µm).
* Tail, 192 fingers of L 0.5 µm: the fewest that keep twice the margin limit (100 mV) over the tail finger's V_DS,sat at the first cut's 0.3 V at every corner.
* Mirror ratio 5:192 and reference R2 = 8, R3 = 25 strips: 41.9 µA at tt gives 1.607 mA of tail.
* Replica feeds 24 and 16 of 8, on 10 and 25 strips: the strips alone put the tail at 0.251 V and the switch source at 0.418 V at tt, and both follow I·R_L over the corners.
* Coupling 3 × 26.5 µm (RF) and 3 × 26 µm (LO) squares on each side, IF filter 2 × 21.5 µm squares across the outputs: the smallest that couple 0.92 at ff, where the MIM is low, and the largest filter that keeps 55 MHz at ss_hot.

The supply current with the reference's three-sigma error binds at ff_hot (2.937 mA against 3 mA), the IF bandwidth at ss_hot (57.1 MHz against 55), and the headroom at ff_cold (59.6 mV at the tail).

Checks against second simulations
---------------------------------

``tests/sizer.test`` compares the prediction at tt with AC runs and an operating point of the sized top cell (``nenmix::top``), which read no table. The figures below are from ``tclsh tests/sizer.test -match 'sizer-second-*'`` on the sizing above.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - figure
     - sizer
     - top cell
     - error
     - limit
   * - RF coupling
     - 0.931
     - 0.933
     - -0.20 %
     - 2 %
   * - LO coupling
     - 0.931
     - 0.946
     - -1.54 %
     - 2 %
   * - tail current
     - 1.607 mA
     - 1.576 mA
     - +2.01 %
     - 5 %
   * - supply current (no LO, no RF)
     - 1.728 mA
     - 1.700 mA
     - +1.70 %
     - 5 %
   * - IF output resistance, one side
     - 484.8 Ω
     - 487.9 Ω
     - -0.65 %
     - 5 %
   * - IF pole
     - 73.9 MHz
     - 74.6 MHz
     - -0.88 %
     - 10 %
   * - tail margin
     - 86 mV
     - 110 mV
     - -22 %
     - 30 %
   * - RF pair margin
     - 143 mV
     - 135 mV
     - +6.4 %
     - 30 %
   * - quad margin at the crossing
     - 901 mV
     - 904 mV
     - -0.4 %
     - 30 %
   * - conducting switch at the LO peak
     - 672 mV
     - 678 mV
     - -0.8 %
     - 30 %

The tail's margin is the least accurate. The sizer lowers the tail and the switch source by the V_GS that each diode-connected replica saves against the device it stands for, read from the tables between their two V_DS points, and over-corrects the tail by about 24 mV. The top cell puts the tail 16 mV under its strips' voltage and the switch source 25 mV over.

The IF run drives a differential AC current into IFP and IFN, with 0.5 pF on each output and the LO held high, so that one switch of each pair carries its side's current as the sizer's R_out assumes. The pole is where the differential impedance has fallen 3 dB from its value at 1 MHz. With the filter counted once, the sizer would have put the pole at 127.9 MHz (+71.5 % against the top cell), and the test requires that figure to miss by more than 10 %. ``make toptest`` runs the same AC run at every case (``bw_mhz`` of ``build/toptest/report.txt``):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - sizer, MHz
     - top cell, MHz
     - error
   * - tt
     - 73.9
     - 74.6
     - -0.9 %
   * - ss_cold
     - 60.1
     - 60.6
     - -0.9 %
   * - ss_hot
     - 57.1
     - 56.4
     - +1.2 %
   * - ff_cold
     - 98.2
     - 99.1
     - -1.0 %
   * - ff_hot
     - 92.3
     - 92.8
     - -0.5 %
   * - ff_hot_1v62
     - 94.7
     - 93.3
     - +1.5 %

The conversion gain, noise figure and IIP3 are held against the benches on the extracted netlist once those exist (steps 5 to 7 and the prediction study).

Known weak points
-----------------

* The noise figure rests on equation 5 as printed and on the added flicker term, neither yet compared with a simulation.
* IIP3 comes from the RF pair alone.
* The RF pair's V_DS falls under the tables' 0.2 V at ss_cold and ff_cold (0.16 to 0.2 V in the top cell), where its point is read at 0.2 V.
* The coupling takes 60 fF of line and stray load at each gate, set so that the top cell's AC run meets 0.92 at ff (0.925); with 20 fF the sizer read 0.920 where the AC run gave 0.918.
* The three-sigma supply figure rests on an assumed A_VT, not on the kit's mismatch models, until the mismatch rows run.
* The sizer holds no area. The coupling rule asks for about 11.5 times the gate load at each gate, and the filter takes all the capacitance the bandwidth leaves. The sized design's 13 MIM units take 10,474 µm² in the top-cell generator's capacitor columns (``nenmix::top_layout::mim_size`` summed over the capacitors of ``build/mixer.sizing.tcl``), where the design with two filters to VSS took 13,682 µm² in 18 units. A trial top-cell layout with the two filters to VSS (``nenmix::top_layout``) covered 36,865 µm² against the specification's 20,000 µm².
* The kit's cap_mim_m3_1 model holds no bottom-plate capacitance. In the layout the bottom plate's capacitance to the substrate sits on IFN alone, which unbalances the two outputs by an amount that only the extracted netlist will show.
* The IF pole is checked by an AC run with the LO held high, not yet by the specification's multi-tone bandwidth run with the LO switching.
