Gain split
==========

The study deck ``benches/gain_split.sp`` splits the conversion gain of ``mixer`` into four factors read from one coherent window. Its product is the gain from the RF pins to the IF outputs, which the deck prints beside the factors. Sign-off does not run the deck. It runs on the schematic through ``nenmix sim -bench gain_split -corner C``.

Method
------

The stimulus, loads, window and tone reading are those of ``conversion_gain.sp``: -40 dBm RF and 0 dBm LO from 25 Ω a side, 0.5 pF on each IF output, a 20 ps maximum step, 150 ns of settling and a 100 ns window in the short form (300 ns and 500 ns with ``long 1``), and every tone read by a DFT with trapezoid weights over the raw time points. The RF and LO frequencies are the parameters ``rf_hz`` and ``lo_hz`` (2.4 GHz and 2.39 GHz), and the IF is their difference. The deck stops with exit status 1 unless the window holds whole cycles of all three tones, so ``-param 'rf_hz 240e6 lo_hz 230e6'`` keeps the 10 MHz IF in the same window.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - figure
     - definition
   * - ``gate_over_pin``
     - amplitude at f_RF of the RF pair's differential gate voltage over that of V(RFP) - V(RFN)
   * - ``gm_ms``
     - amplitude at f_RF of the RF pair's differential drain current over that of its gate voltage, in mS
   * - ``current_ratio``
     - amplitude at the IF of the switches' differential current over that of the RF pair's current at f_RF
   * - ``rout_ohm``
     - amplitude at the IF of V(IFP) - V(IFN) over that of the switches' current
   * - ``gain_db``
     - V(IFP) - V(IFN) at the IF over V(RFP) - V(RFN) at f_RF, as ``conversion_gain`` prints it
   * - ``chain_db``
     - the product of the four factors, in dB

Each current is the sum of the devices' ``[id]``, the channel current that ngspice reports in the device's own forward direction, whichever terminal the netlist names the drain. The switches' current is summed by IF node and taken as IFP less IFN. The deck holds the probes of the schematic as drawn in four ``set probe_...`` lines, and ``nenmix sim`` replaces them with probes found in the netlist by their connections. A switch is an nfet with a channel terminal on IFP or IFN, and the RF pair are the nfets with a channel terminal on a switch's other terminal, grouped by gate net. The same rule finds the renumbered devices of the joined netlist. The helper fails when either IF port has no switch or the pair has other than two gate nets, and the deck stops with exit status 1 when a probe names no device.

The channel current leaves out the charge currents of the drain junctions and the gate overlaps. At the switches' IF terminals they carry almost nothing at 10 MHz. At 2.4 GHz the RF pair's own drain charge currents are not small, and because ``gm_ms`` takes the channel current they count in ``current_ratio``, together with the loss at the switches' common source node. In one run at ss_cold on a copy of the schematic core with a 0 V source in series with each drain of the RF pair and the quad (branch split, commit 93af4c9, not kept in the tree), the terminal current over the channel current was 0.9994 at the switches' IF terminals at 2.4 GHz and 0.9995 at 240 MHz, and 0.9537 at the RF pair's drains at 2.4 GHz against 0.9994 at 240 MHz.

Results
-------

Every run below was made on branch split at commit 93af4c9, on the schematic (``build/netlist/mixer.spice`` from ``make joined``) unless the row names the joined netlist, by ``nenmix sim -bench gain_split -corner C`` with the parameters shown.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 11 11

   * - corner, RF and LO, form
     - gate over pin
     - g_m, mS
     - I_IF over I_RF
     - R_out, Ω
     - gain, dB
     - CPU s
   * - ss_cold, 2.40 and 2.39 GHz
     - 0.9534
     - 8.649
     - 0.5584
     - 598.1
     - 8.800
     - 10.4
   * - ss_cold, 240 and 230 MHz (``-param 'rf_hz 240e6 lo_hz 230e6'``)
     - 0.9533
     - 8.618
     - 0.6120
     - 598.2
     - 9.566
     - 9.1
   * - tt, 2.40 and 2.39 GHz
     - 0.9479
     - 10.274
     - 0.5652
     - 544.5
     - 9.535
     - 10.3
   * - tt, 240 and 230 MHz
     - 0.9478
     - 10.254
     - 0.5970
     - 544.6
     - 9.993
     - 8.7
   * - ss_cold, 2.40 GHz, long form (``-param 'long 1'``)
     - 0.9534
     - 8.648
     - 0.5584
     - 598.1
     - 8.799
     - 30.3
   * - ss_cold, 2.40 GHz, 5 ps step (``-param 'tmax 5p'``)
     - 0.9534
     - 8.647
     - 0.5594
     - 598.2
     - 8.814
     - 36.9
   * - tt, 2.40 GHz, joined netlist (``-netlist build/joined/mixer.spice``)
     - 0.9142
     - 10.268
     - 0.5247
     - 543.8
     - 8.558
     - 13.3

In every run ``chain_db`` equals ``gain_db`` to all ten printed digits. ``nenmix sim -bench conversion_gain`` at the same commit read 8.7999219941 dB at ss_cold and 9.5353086375 dB at tt, the same digits as the split deck. From 240 MHz to 2.4 GHz at ss_cold, the transconductance and the output resistance move by less than 0.4 %, and the current ratio falls by 0.80 dB, of which the RF pair's own drain terminal accounts for 0.41 dB in the run with the 0 V sources.

``tests/split.test`` runs the split deck and ``conversion_gain`` at tt on the schematic side by side and requires the two gains within 0.05 dB and the product of the printed factors within 0.01 dB of ``gain_db``. At commit 93af4c9 it read 9.53531 dB from both and a product error of -5.9e-12 dB, with 9.7 and 10.0 s of CPU for the two runs.
