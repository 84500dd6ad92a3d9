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
     - (2/π)·g_m3·(r_ds1 ∥ R_L) (equation 6 of "A 5.2GHz RF Front-End", section III-B), with g_m3 from the tables at the RF pair's own V_DS and V_SB, r_ds1 the conducting switch's output resistance cascoded by the RF pair's drain resistance, the IF pole's loss at 10 MHz, and the RF coupling from the pins to the gates.
   * - noise figure
     - Equation 5 of the same section with α = 1 and c = 2/π, γ and g_m of the RF pair and of the quad at the crossing from the tables, and gate resistances from the poly sheet (48.2 Ω/sq, contacted at one end). Its internal terms are raised by the RF coupling loss. The switch flicker term (Darabi and Abidi) is added apart, from the quad's flicker density at 10 MHz referred to its gates at the crossing and the LO amplitude at the gates. DSB is half the SSB noise factor.
   * - IIP3
     - The RF pair's differential output current against its input, from the table's I_D(V_GS) curve with the tail fixed, fitted by an odd polynomial up to 1/(gm/I_D); A_IIP3 = √(4/3·\|a1/a3\|), referred through the coupling to the available power of the 50 Ω source. The quad's nonlinearity is not included.
   * - supply current
     - The tail, the reference's own draw (6.5 times the core current, the resistor branch, the output and 0.7 µA of start-up pull-up) and the replica feeds. The three-sigma figure adds three times the reference's relative sigma from both amplifiers' offsets (A_VT of 5 mV·µm assumed for both device types) and 1 % per mirror copy.
   * - IF bandwidth
     - 1/(2π·R_out·C) with R_out as in the gain, and C twice the filter across the outputs, the 0.5 pF load and 1 fF/µm of switch drain.
   * - margins
     - V_DS,sat is 1.2/(gm/I_D) for the RF pair and the quad (fitted to BSIM4's vdsat at the first-cut points) and the passives run's value for the tail. The LO's peak moves the switch source to where one switch carries the whole pair current.

Area
~~~~

The sizer holds the top cell's footprint under ``area_um2`` of ``design/mixer.tcl`` (19500 µm²). ``nenmix::sizer::area`` takes it from the layout generator, as the width times the height of ``nenmix::top_layout::core`` for the candidate's sizing, so the footprint held is the floorplan that ``make layout`` draws. The bound is 2.5 % under the specification's 20000 µm² because the generator's arithmetic and the GDS that Magic writes differ slightly. For the current sizing the generator computes 19,193 µm² and the bounding box of ``build/gds/mixer.gds`` is 19,123 µm² (+0.37 %, limit 1 %), from ``floorplan-area-gds`` of ``tests/floorplan.test`` in the CI run of commit 84db48f (a clean clone on two cores). Sign-off's area row in the same run reads 19,123.285 µm² against 20,000 µm².

The candidates that hold every other limit are sorted by their guarded noise figure at the worst corner, and the top cell is drawn for each in turn, best first, until one fits. When none fits, the search stops with ``area_um2 at layout`` as the limit that the nearest candidate misses. On the committed targets the area binds. Of the 810 candidates, 14 hold every other limit (``nenmix size`` in the CI run of commit 84db48f). The first 13 of them (RF pair of 64 to 96 fingers) draw 20,781 to 25,177 µm², and the 14th is kept. The footprints were logged by a wrapper around ``nenmix::sizer::area`` in a tclsh run of the same search at commit 84db48f, which kept the same sizing. Without the bound (the same search with ``area_um2`` set to 1e9, commit 84db48f) the search keeps a 96-finger sizing, which draws 23,300 µm² and has a guarded noise figure of 12.23 dB at ss_hot against 13.48 dB for the kept sizing.

The floorplan took three attempts. With the MIMs in a band of their own over the blocks and the LO strip, the top cell covered 36,865 µm² (the generator of commit 79bd1a8 on the sizing of that time, with two filters to VSS). With capacitor columns over the met3 of the reference and the bias block, the 96-finger sizing covers 27,179 to 33,713 µm² depending on the arrangement (``nenmix::top_layout::core`` of commit eb2fc49, run on each of its 13 arrangements in turn, on the 96-finger sizing that the search of commit 84db48f keeps without the bound). The current floorplan packs the columns over the blocks clear of their spine lanes, above the core and past the bias block. It draws the 96-finger sizing in 23,300 µm², and with the sizer's area bound the sized top cell covers 19,123 µm².

Prediction
----------

From ``nenmix size`` on the committed targets and first cut in the CI run of commit 84db48f (``build/mixer.prediction.tsv``, sized in 10.4 s wall on one core, the tables excluded):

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
     - 10.98
     - 11.30
     - 12.74
     - 6.8 %
     - -4.6
     - 1.741
     - 2.038
     - 71.77
     - 0.932 / 0.932
     - 88.9 tail
   * - ss_cold
     - 10.54
     - 11.53
     - 12.97
     - 4.4 %
     - -6.8
     - 1.214
     - 1.479
     - 58.40
     - 0.938 / 0.938
     - 68.2 tail
   * - ss_hot
     - 11.29
     - 12.04
     - 13.48
     - 7.6 %
     - -2.7
     - 1.935
     - 2.189
     - 56.25
     - 0.939 / 0.938
     - 74.7 quad peak
   * - ff_cold
     - 10.18
     - 10.77
     - 12.21
     - 5.8 %
     - -6.1
     - 1.621
     - 1.971
     - 95.12
     - 0.922 / 0.923
     - 59.4 tail
   * - ff_hot
     - 11.24
     - 11.15
     - 12.59
     - 12.3 %
     - -2.3
     - 2.622
     - 2.958
     - 90.02
     - 0.923 / 0.923
     - 113.0 tail
   * - ff_hot_1v62
     - 10.94
     - 11.15
     - 12.59
     - 10.5 %
     - -2.3
     - 2.622
     - 2.958
     - 93.04
     - 0.923 / 0.922
     - 54.9 quad peak

The choices, in a sentence each:

* RF pair, 48 fingers (96 µm, gm/I_D 10.95 to 17.18 /V): the candidate with the lowest guarded noise figure whose top cell fits the area.
* Quad, L 0.15 µm and 36 fingers (10.8 µm² a device): the switch flicker term is 4.4 to 12.3 % of the noise over the corners.
* Load, 550 Ω at tt (strips of 8.40 µm).
* Tail, 192 fingers of L 0.5 µm: the fewest that keep twice the margin limit (100 mV) over the tail finger's V_DS,sat at the first cut's 0.3 V at every corner.
* Mirror ratio 6:192 and reference R2 = 8, R3 = 19 strips: 50.05 µA at tt gives 1.602 mA of tail.
* Replica feeds 16 and 32 of 8, on 14 and 11 strips: the strips alone put the tail at 0.257 V and the switch source at 0.404 V at tt.
* Coupling 2 × 25 µm (RF) and 2 × 28.5 µm (LO) squares on each side, IF filter one 29.5 µm square across the outputs: the smallest that couple 0.92 at ff, where the MIM is low, and the largest filter that keeps 55 MHz at ss_hot.

The area binds the search (19,193 µm² against 19,500). Of the other limits, in the order of their distance from the limit, the LO coupling comes closest at ff_hot_1v62 (0.9219 against 0.92), then the supply current with the reference's three-sigma error at ff_hot and ff_hot_1v62 (2.958 mA against 3 mA), the gain at ff_cold (10.18 dB against 10), the IF bandwidth at ss_hot (56.25 MHz against 55) and the headroom at ff_hot_1v62 (54.85 mV at the quad's peak against 50).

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

The IF run drives a differential AC current into IFP and IFN, with 0.5 pF on each output and the LO held high, so that one switch of each pair carries its side's current as the sizer's R_out assumes. The pole is where the differential impedance has fallen 3 dB from its value at 1 MHz. With the filter counted once, the sizer would have put the pole at 124.3 MHz (+72.5 % against the top cell), and the test requires that figure to miss by more than 10 %. ``make toptest`` runs the same AC run at every case (``bw_mhz`` of ``build/toptest/report.txt`` in the CI run of commit 84db48f, where every case passes):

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

Known weak points
-----------------

* The sizer holds the 10 dB gain target (``target_gain_db`` of ``design/mixer.tcl``) with equation 6, but the project's own two-tone transient of the joined top cell (``nenmix transienttimes -views top``, in ``build/test/times_fingers.out`` of the CI run of commit 84db48f) reads 8.410 dB (``gain_db``) at tt, against the sizer's 10.98 dB at tt in ``build/mixer.prediction.tsv`` of the same run. From the source EMF rather than the pins the sizer gives 10.95 dB at tt (the search in tclsh at commit 84db48f), so the reference point does not explain the gap. The same run's transient of ``mixer_core`` alone, with ideal sources at its gates and an ideal current into its tail mirror, reads 9.524 dB on the schematic and 8.842 dB on the joined and the per-finger extracted netlists (``build/test/transient_times.out`` and ``build/test/times_fingers.out``). The gap stands until a gain model of the architecture (commutation, current division, back-annotated parasitics) replaces equation 6.
* The top cell's transient is not the specification's conversion-gain bench (``doc/benches.rst``), which reads 8.5577 dB at tt with the 0.632 V LO EMF of 0 dBm from 50 Ω. The transient drives each RF and LO pin from a source through 25 Ω, with 0.5 pF on each IF pin, and its LO source is the sizing's ``lo_amplitude`` of 0.57 V differential peak, not the 0.632 V EMF of 0 dBm from 50 Ω that the sizer assumes.
* The noise figure rests on equation 5 as printed and on the added flicker term, neither yet compared with a simulation.
* IIP3 comes from the RF pair alone.
* The RF pair's V_DS falls under the tables' 0.2 V at tt, ss_cold and ff_cold (0.15 to 0.19 V in the top cell, the switch source less the tail in ``make toptest`` of the CI run of commit 84db48f), where its point is read at 0.2 V.
* The coupling takes 60 fF of line and stray load at each gate, set on an earlier sizing so that the top cell's AC run met 0.92 at ff. For the current sizing the top cell couples 0.938 to 0.943 at ff where the sizer reads 0.922 to 0.923 (``make toptest`` and the prediction of the CI run of commit 84db48f), so the coupling MIMs are larger than the rule asks for.
* The three-sigma supply figure rests on an assumed A_VT, not on the kit's mismatch models, until the mismatch rows run.
* The area is held through the generator's own arithmetic, not the drawn GDS, which it overstates by 0.37 % for the current sizing (see Area). The nine MIM units of the current sizing take 7,451 µm² of capacitor columns, the sum of width times height of ``nenmix::top_layout::mim_size`` over the five capacitors (two RF and two LO coupling capacitors and the filter) in a tclsh run at commit 84db48f, where the 96-finger sizing kept without the bound takes 10,474 µm² in 14 units.
* The kit's cap_mim_m3_1 model holds no bottom-plate capacitance. In the layout the bottom plate's capacitance to the substrate sits on IFN alone, which unbalances the two outputs by an amount that only the extracted netlist will show.
* The IF pole is checked by an AC run with the LO held high, not yet by the specification's multi-tone bandwidth run with the LO switching.
