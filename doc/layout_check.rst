Layout check
============

``checks/layout_check.py`` reads a GDS file with the ``klayout`` Python module, joins the drawn layers into nets and applies one or both of its rules. ``make layoutcheck`` runs the ring rule on ``build/gds/mixer_core.gds`` and both rules on ``build/gds/mixer.gds``, and fails when either cell fails.

.. code-block:: sh

   $PYTHON_EXE checks/layout_check.py build/gds/mixer.gds --rules ring,shield

The last line is ``layout check: pass`` or ``layout check: FAIL (...)`` with every failure. The exit status is 0 on a pass, 1 when a rule fails and 2 when the check cannot run (a missing or unreadable file, no single top cell, an unknown rule). A missing or floating port label fails the rule that needs it.

Connectivity
------------

Nets are built from poly, diffusion, taps, their contacts and li1 to met4. The gate is cut out of the diffusion. Two layers need care in the top cell:

* A via3 cut over capm (89/44) joins the MIM capacitor's top plate (capm) to met4 and does not touch the met3 bottom plate below it. A via3 cut off the capm joins met3 and met4 as usual. Without this every capacitor would short its two plates.
* A poly resistor body, marked by 66/13, is removed from poly, so the resistor keeps its two heads apart. Without this the bias resistors would join ``rf_gate_p``, ``rf_common`` and ``rf_gate_n``.

A port on one plate of a MIM capacitor reaches the net on the other plate. In the top cell the pins RFP, RFN, LOP and LON sit on the coupling capacitors' bottom plates and reach ``rf_gate_p``, ``rf_gate_n``, ``lo_gate_p`` and ``lo_gate_n``. A capacitor to VSS or to the other port of the pair is not followed. Two ports of a pair that are one net, or that reach one net through their capacitors, fail as shorted, and a label on a reached net must sit on that net alone.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - rule
     - fails when
   * - ``ring``
     - a gate on RFP or RFN (or a net they reach) is not inside a closed p+ tap ring on VSS, or either port has no device
   * - ``shield``
     - outside the quad, a met2 segment of an LO net lacks VSS met2 on either side or the VSS met1 plane below, or an LO net runs on met1, met3 or met4

The LO nets are LOP, LON and the nets they reach through their capacitors. The quad is the box 2 µm round the gates on the LO nets. The shield rule applies these limits and exemptions, and no others.

.. list-table::
   :header-rows: 1
   :widths: 50 15

   * - limit
     - value
   * - VSS met2 neighbour on each side, edge to edge
     - ≤ 1.0 µm
   * - met2 edge too short to need a neighbour (line ends, pads)
     - ≤ 1.0 µm
   * - bare stretch accepted where a shield turns a corner with the line
     - ≤ 1.0 µm
   * - plane not needed round a via1 cut of the same net
     - 0.5 µm
   * - via landing: met1, met3 or met4 of the net round a via, via2 or via3 cut of the net
     - 0.2 µm
   * - capacitor plates: met1, met3 or met4 of the net round a capm shape with a plate on an LO net
     - 2.0 µm

The capacitor margin covers the kit generator's bottom-plate strap on met4, whose outer edge lies up to 1.66 µm out from capm in the capacitors of the CI run of commit 84db48f. li1 and poly of the LO nets are not checked. Each unshielded segment is printed with its totals, and below it, indented, each bare or wrongly neighboured stretch and each piece without plane, in µm of the top cell.

Tests
-----

``tests/test_layout_check.py`` and ``tests/test_shielding.py`` run the check on synthetic cases that ``tests/cases/ring_cases.py`` and ``tests/cases/shield_cases.py`` write into pytest's temporary folder. They hold each limit just met and just passed, unequal shortfalls in both orders, missing labels and garbled files. ``tests/test_built_layout.py`` runs on the built ``build/gds/mixer_core.gds`` and ``build/gds/mixer.gds`` and fails when either is missing. It removes, in copies made with klayout, the top cell's VSS met2 that runs beside the LO met2 over the greatest length and the top cell's VSS met1 under the most LO met2, and requires the new bare stretches to be reported there.

In the CI run of commit 84db48f, pytest passed all 60 cases of these three files, and ``make layoutcheck`` (``build/layoutcheck.txt``) passed on the built layout. ``mixer_core`` passes the ring rule, with 48 devices on each of RFP and RFN and every gate guarded. ``mixer`` passes both rules. There RFP and RFN reach ``rf_gate_p`` and ``rf_gate_n`` through their capacitors, with the same 48 devices each, and LOP and LON reach ``lo_gate_p`` and ``lo_gate_n``. Outside the quad the LO nets keep four met2 pieces, each reported as shielded: for each net one piece that holds its strip, corridor and bus, and one bridge between the two halves of the quad. The layout that carries them is described in ``doc/top_cell.rst``.
