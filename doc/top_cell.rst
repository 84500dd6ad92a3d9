Top cell
========

``mixer`` is drawn by ``nenmix::top_layout`` from the sized dict ``build/mixer.sizing.tcl``. ``make layout`` (``nenmix layout``) writes it to ``build/gds/mixer.gds`` beside ``mixer_core`` and ``ptat_reference``, which it places as subcells together with ``mixer_bias``, a layout-only cell that holds the tail mirror input, the replica bias branches and the RF gate bias resistors. The schematic is ``build/netlist/mixer.spice`` from ``nenmix::top``. Its transistors, those of ``mixer_bias``, carry the junctions of their drawn fingers and ``mult``, taken from the plan of ``mixer_bias`` as described under Schematic junctions in ``doc/ptat_reference.rst``.

.. figure:: mixer.png
   :width: 100 %

   ``mixer`` as built by the CI run of commit 84db48f (a clean clone, two cores), 148.3 µm by 128.95 µm over its whole bounding box, 19123 µm² (``mixer.area_um2`` of that run's sign-off). From left to right along the bottom: the LO corridor, ``mixer_core``, ``ptat_reference`` and ``mixer_bias``. The filter sits over the core, the coupling capacitors over the reference and the bias block, and the LO strip runs along the top. Drawn by ``doc/picture.py`` with the klayout module.

Floorplan
---------

The blocks stand in one row on a common baseline. The sizes below are the whole bounding box of each cell in the GDS of the CI run of commit 84db48f, read with the klayout module. Below them a channel carries VSS, ``bias``, ``rf_gate_p`` and ``rf_gate_n`` on met3, VSS nearest the blocks. Above them lie the capacitor columns and, at the top, the LO strip and a second channel with VDD, IFP, IFN and VSS on met3.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - part
     - drawn size, µm
     - contents
   * - corridor
     - 4.4 wide, from the cell's left edge to the core
     - the LO lines from the strip down to the core, their shields, and the LO gate bias resistors
   * - ``mixer_core``
     - 47.2 × 80.2
     - tail, RF pair, switching quad in two halves, loads
   * - ``ptat_reference``
     - 41.9 × 98.0
     - the PTAT reference
   * - ``mixer_bias``
     - 50.8 × 105.7
     - mirror input, RF and LO replicas with their strips, replica feeds, RF gate bias resistors

The cap_mim_m3_1 columns stand over the blocks' met3 wherever no spine lane of a block runs, 1.3 µm clear of each lane. An RF coupling capacitor sits at the foot of its column, next to the gate lines of the bottom channel, and an LO coupling capacitor or the filter at the head, next to the strip. The LO_P capacitor is raised 1.6 µm so that each LO top plate reaches its own strip line with a via stack that clears the other's bottom plate. The generator tries 13 arrangements of the five capacitors in the free spans and keeps the one with the smallest footprint. No capacitor lies over the RF pair or the quad.

The pins RFP, RFN, LOP and LON are labelled on met3 at the bottom plates of their coupling capacitors. IFP and IFN leave the core on met4 at its right edge and are labelled at the bottom edge, opposite the LO strip. VDD and VSS are labelled on the two channels.

LO lines
--------

Each LO top plate rises on met4 to its line in the strip. The strip holds ``lo_gate_p`` and ``lo_gate_n`` on met2 between three VSS met2 lines at a 0.8 µm pitch, over a VSS met1 plane. At the left edge the lines turn down the corridor with their shields and turn east into the core, ``lo_gate_n`` at the top of the quad and ``lo_gate_p`` at its foot. The shields turn with each line and join the core's own.

Inside ``mixer_core`` the LO buses are the quad's outermost gate straps: the LOP strap of the bottom channel and the LON strap of the top channel, carried west to the cell edge and across the gap between the two halves. The quad's gates are contacted at alternate ends, so both channels already carry straps of both nets. Where a bus leaves a half, the neighbouring strap of the other net gives way to a VSS line 0.6 µm from the bus, centre to centre, a VSS line 0.7 µm on the other side runs over the guard ring for the whole length, and a met1 plane joined to the rings lies below. The met3 spines that join the straps of each half stay inside the 2 µm around the quad's gates that the shield rule leaves to the quad.

The two LO gate bias resistors (``bias_lo_p`` and ``bias_lo_n``, res_xhigh_po_1p41, 13.5 µm) hang below the corridor corners where the lines turn into the core. They are drawn without the kit's metal over their contacts, so that the LO end is a single mcon and via1 under its line and carries no met1 beyond the via landing. The plane keeps 0.3 µm from that contact. The other ends, on ``lo_common``, are joined on met1 at the foot of the corridor, and ``lo_common`` runs on met2 between the bottom channel and the blocks to the ``lo_common`` port of ``mixer_bias``. ``lo_common`` is the LO replica's DC node, so it needs no shield.

Checks
------

In the CI run of commit 84db48f, ``make signoff`` (``signoff run signoff/mixer.toml``) found ``mixer`` clean in DRC (KLayout and Magic), matched in LVS and extracted, with ``mixer.area_um2`` = 19123 against the specification's 20000 µm² limit. The run as a whole ends OPEN, because the benches of the specification are not built yet. In the same run ``make layoutcheck`` passed the ring rule on ``mixer_core`` and both rules on ``mixer`` (``doc/layout_check.rst``). The sizer holds the footprint through ``nenmix::sizer::area``, which runs this generator's floorplan arithmetic (``doc/sizing.rst``). In the same run that arithmetic gave 19193 µm², 0.37 % over the drawn bounding box, against the 1 % limit of ``tests/floorplan.test``. Sign-off simulates the joined extraction ``build/joined/mixer.spice`` (``doc/ci_budget.rst``).

Known weak points
-----------------

* The filter's bottom plate, with its capacitance to the substrate, sits on IFN alone, which unbalances the outputs by an amount that only the extracted benches will show.
* The VSS shields and the plane are joined to the VSS net of the blocks and the channels, so LO current returned through the shields shares the ground of the RF pair's tail.
* ``lo_common`` has no shield. The met3 and met4 drops of ``bias``, ``rf_gate_p`` and ``rf_gate_n`` cross over it on their way to the bottom channel.
* The corridor widens the cell by 4.4 µm on the left. The resistors fill only its lower part.
