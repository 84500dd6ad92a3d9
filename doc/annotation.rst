Back-annotation
===============

The sizer adds the extracted wiring capacitance of the built top cell to its nodes: to the RF and LO gates' load and across their coupling capacitors, to the switches' common source node and to the IF outputs (``doc/sizing.rst``). ``nenmix annotate`` reads the joined extraction of ``mixer`` (``build/joined/mixer.spice``) and of ``mixer_core`` (``build/joined/mixer_core.spice``), both written by ``nenmix joinfingers``, and the finger counts of the sized dict (``build/mixer.sizing.tcl``). It sums the wiring capacitors (the ``Cw`` lines) on nine named nets and writes ``build/annotate/mixer.parasitics.tsv``. The committed copy is ``design/mixer.parasitics.tsv``, which the sizer reads, so ``make sizing`` depends on it.

Each net's capacitance is split three ways. The part to the partner net is the differential load, and the part to the pin lies across the coupling capacitor beside the MIM. The part to every other net counts as capacitance to VSS, because the supplies, the bias lines and the nets of the other phase are small-signal grounds at the frequencies where the sizer uses them. Device capacitors such as the MIMs are ``X`` lines of the netlist and are not counted.

File
----

The file begins with two comment lines. The first names the command and the second gives the SHA-256 digest of the joined top-cell netlist (``# joined netlist sha256 ...``). The file holds no commit, date or absolute path, so a rebuild of the same layout writes the same bytes. A tab-separated header line and one row a net follow, with values in fF at three decimals.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - column
     - contents
   * - ``net``
     - net of the top cell
   * - ``partner``
     - the other net of the differential pair, or ``none``
   * - ``pin``
     - the pin across the net's coupling capacitor, or ``none``
   * - ``serves``
     - the device whose finger count sets the core's part (``rf_pair`` or ``quad``)
   * - ``fingers``
     - that device's finger count in the sized dict
   * - ``c_vss_ff``
     - capacitance to every net other than the partner and the pin
   * - ``c_partner_ff``
     - capacitance to the partner
   * - ``c_pin_ff``
     - capacitance to the pin
   * - ``core_vss_ff``
     - the same sum as ``c_vss_ff`` in the extraction of ``mixer_core``, under the core's net name
   * - ``core_partner_ff``
     - the same sum as ``c_partner_ff`` in the extraction of ``mixer_core``

The nets and their names in the core:

.. list-table::
   :header-rows: 1
   :widths: 30 25 15 18 12

   * - net
     - partner
     - pin
     - core net
     - serves
   * - ``rf_gate_p``, ``rf_gate_n``
     - each other
     - ``RFP``, ``RFN``
     - ``RFP``, ``RFN``
     - rf_pair
   * - ``lo_gate_p``, ``lo_gate_n``
     - each other
     - ``LOP``, ``LON``
     - ``LOP``, ``LON``
     - quad
   * - ``xcore_switch_p``, ``xcore_switch_n``
     - each other
     - none
     - ``switch_p``, ``switch_n``
     - quad
   * - ``xcore_tail``
     - none
     - none
     - ``tail``
     - rf_pair
   * - ``IFP``, ``IFN``
     - each other
     - none
     - ``IFP``, ``IFN``
     - quad

A netlist whose first line is not that of ``nenmix joinfingers``, a named net, partner or pin that no wiring capacitor touches, a capacitor line that does not read as ``Cw<n> NET NET VALUE`` with a value of at least 0, any card other than a comment, an ``X`` line or a ``Cw`` line inside the subcircuit, and a sized dict without the rf_pair or quad finger count each stop the command with an error.

Scaling
-------

The core's part of a sum grows with the finger count, and the rest is the top cell's fixed wiring. ``nenmix::annotate::read PATH`` returns the file as a dict by net, and ``nenmix::annotate::scaled PARASITICS NET FINGERS`` returns ``c_vss``, ``c_partner`` and ``c_pin`` in farads for a candidate of ``FINGERS`` fingers:

.. math::

   C(N) = (C_\mathrm{total} - C_\mathrm{core}) + C_\mathrm{core} \, N / N_\mathrm{file}

``c_pin`` is kept as it is. The reader refuses a missing file, a wrong header, a row with a field missing, a value that is no number or is negative, a finger count that is not a whole number, and a net given twice.

Rounds
------

The sizer reads the committed file, and the file follows the layout that the sizing draws. ``make annotate`` (``nenmix annotate -rounds 3``) makes ``build/annotate/mixer.parasitics.tsv``, which remakes the sizing, the layout, the extraction and the annotation as far as their inputs changed. It then compares the built file with ``design/mixer.parasitics.tsv``. When they are equal it stops. Otherwise it copies the built file over the committed one and starts the next round, and it fails after three rounds without a fixed point. Each round prints one line that says which of the two it found.

Sign-off holds the committed file equal to the built one with a ``[[rebuilt]]`` entry, and ``build/signoff.out`` depends on the built file. A layout change that moves the parasitics therefore fails sign-off until ``make annotate`` has run and its file is committed. The fault ``if_lines_wide`` draws the two met4 IF lines from the core's straps to the IF pins at 0.5 µm in place of 0.34 µm. It leaves DRC and LVS clean and moves the IF nets (``c_partner_ff`` 101.590 to 102.660 fF, ``c_vss_ff`` of ``IFP`` 76.806 to 77.142 fF), and sign-off's ``rebuilt`` check fails on it.

Committed figures
-----------------

``make annotate`` on branch annotate, on the sizing and layout of commit eeb9a64, found the fixed point in its first round. The sizing is the held one (``doc/sizing.rst``), which the annotation moves in the prediction only, so the file is the same with the sizer that reads it (the CI run of commit 016e74d, whose sign-off passes ``rebuilt``). The committed ``design/mixer.parasitics.tsv`` holds (fF):

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10

   * - net
     - fingers
     - c_vss
     - c_partner
     - c_pin
     - core_vss
     - core_partner
     - total
   * - ``rf_gate_p``
     - 48
     - 49.474
     - 31.814
     - 111.130
     - 31.462
     - 19.141
     - 192.418
   * - ``rf_gate_n``
     - 48
     - 46.079
     - 31.814
     - 111.610
     - 32.070
     - 19.141
     - 189.503
   * - ``lo_gate_p``
     - 36
     - 82.903
     - 25.217
     - 143.470
     - 34.771
     - 25.067
     - 251.590
   * - ``lo_gate_n``
     - 36
     - 84.476
     - 25.217
     - 143.470
     - 34.728
     - 25.067
     - 253.163
   * - ``xcore_switch_p``
     - 36
     - 89.210
     - 2.488
     - 0.000
     - 89.216
     - 2.488
     - 91.698
   * - ``xcore_switch_n``
     - 36
     - 88.687
     - 2.488
     - 0.000
     - 88.623
     - 2.488
     - 91.175
   * - ``xcore_tail``
     - 48
     - 191.252
     - 0.000
     - 0.000
     - 191.245
     - 0.000
     - 191.252
   * - ``IFP``
     - 36
     - 76.806
     - 101.590
     - 0.000
     - 61.625
     - 15.838
     - 178.396
   * - ``IFN``
     - 36
     - 91.257
     - 101.590
     - 0.000
     - 61.478
     - 15.838
     - 192.847

The switch sources and the tail lie wholly inside the core, so their top-cell sums equal the core's within 0.07 fF. On ``xcore_switch_p`` and ``xcore_tail`` the core's ``c_vss`` is the larger by 0.006 and 0.007 fF, which leaves a fixed part slightly below zero. The RF and LO gates carry most of their capacitance in the top cell's wiring, above all across the coupling capacitors (111 to 143 fF to the pin), and the IF pair's coupling is mostly the filter's wiring (101.590 fF in the top cell against 15.838 fF in the core).
