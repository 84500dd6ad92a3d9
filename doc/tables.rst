gm/ID tables
============

The sizer reads the process from tables of one unit finger, built by ``make tables`` (``nenmix gmid``) from the kit's models in ``libs.tech/combined/sky130.lib.spice``. One ngspice run is made per process and temperature corner (tt, ss, ff, sf and fs at -40, 27 and 125 °C), fifteen runs in all, each loading the models once and running in one thread. The runs go in parallel up to the core count (``-jobs``). The tables go to ``build/tables/``. The tables are not committed.

Transistor tables
-----------------

Every transistor is swept at the layout's unit finger width (``unit_width`` of the sizing dict, 2.0 µm) with nf = 1.

.. list-table::
   :header-rows: 1
   :widths: 18 10 24 20 14

   * - device
     - L, µm
     - V_GS
     - V_DS
     - V_SB
   * - nfet_01v8
     - 0.15, 0.30
     - 0 to 1.8 V, 10 mV steps
     - 0.1 to 0.4 V in 50 mV steps, 0.6, 0.9, 1.2 and 1.5 V
     - 0 to 1.0 V, 0.2 V steps
   * - pfet_01v8
     - 0.35
     - 0 to 1.8 V, 10 mV steps
     - 0.2 and 0.9 V
     - 0

The RF pair's V_DS is near 0.15 V at ss_cold (Known weak points, below) and the quad's moves with the LO, so the nfet_01v8 grid is dense below 0.4 V, where g_ds and I_D change fastest with V_DS. The quad's switches sit near 1 V of V_DS at the LO crossing (0.983 V at ss_cold in ``make toptest``), so the grid reaches 1.5 V. One file is written per device, length and corner, 45 in all, for example ``nfet_01v8_l0p15_ss_m40.tsv``. Comment lines start with ``#`` and name the device, W, L, corner and model file. The first other line names the tab-separated columns. pfet voltages and currents are written as magnitudes.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - column
     - unit
     - quantity
   * - vgs, vds, vsb
     - V
     - bias of the point
   * - id_w
     - A/m
     - drain current over W (numerically µA/µm)
   * - gm_id
     - 1/V
     - g_m / I_D
   * - gmb_id
     - 1/V
     - g_mb / I_D, from the model's gmbs
   * - gds_id
     - 1/V
     - g_ds / I_D
   * - cgg_w
     - F/m
     - total gate capacitance over W, the model's cgg plus the overlap capacitances cgso, cgdo and cgbo
   * - cgs_w
     - F/m
     - gate-source capacitance over W, the overlap cgso less the model's cgs
   * - vdsat
     - V
     - V_DS,sat, the model's vdsat as a magnitude
   * - ft
     - Hz
     - g_m / (2π·C_gg)
   * - sid_10meg_w
     - A²/(Hz·m)
     - drain noise current density over W at 10 MHz
   * - sid_1g_w
     - A²/(Hz·m)
     - drain noise current density over W at 1 GHz

The model's own cgg leaves out the overlap capacitances, so they are added. With them f_T of the RF pair finger reads 20.1 GHz at tt (Figures, below), and the gate admittance of an AC run agrees with the table's C_gg within 0.6 % (the cgg_w check below).

C_gs is the current out of the gate per unit rate of change of the source voltage with gate, drain and bulk held, which is the capacitance that a switch presents from its source to its gate when the gate is an AC ground at the RF. The BSIM4 instance reports cgs as the derivative of the intrinsic gate charge in the source voltage, which is negative, and reports the overlap cgso apart, so the column holds cgso less cgs. The source's junction capacitance (capbs) and its capacitance to the drain are not part of C_gs and belong to the node.

The vdsat column is the V_DS,sat that the BSIM4 instance reports at the point. The sizer reads the V_DS,sat of the RF pair and the quad from it in place of the 1.2/(gm/I_D) it assumed before. The tail's V_DS,sat still comes from the passives run. For the RF pair finger at ss, -40 °C (12.5 µA/µm, V_DS 0.15 V, V_SB 0.15 V) the column gives 90.6 mV against 90.3 mV from 1.2/(gm/I_D) (case tables-vdsat-estimate of ``tests/tables.test`` on branch i22, 2026-12-23, which holds the two to no limit).

The noise columns come from a ``.noise`` run at every V_GS step. Each finger's drain current is copied by a current-controlled source into a shared noiseless node, and the per-device output noise of each finger is read at 10 MHz and 1 GHz. At 1 GHz the flicker part is negligible, so ``nenmix::gmid::gamma`` gives γ = S_id(1 GHz) / (4kT·g_m), and ``nenmix::gmid::flicker`` gives the flicker density at 10 MHz as the difference of the two columns. The noise runs keep the full 10 mV step and are most of each run's time.

Each noise run saves only every finger's total output noise. ngspice otherwise keeps every noise source of every finger (about 1,550 vectors for 110 fingers), and ``wrdata`` slows with every vector in the plot. At commit 64afe3e (branch tables), ``ngspice -b`` of ``build/gmid/tt_27/gmid.sp`` on one core took 4.7 s of user time, the same deck without its save line 9.9 s of user and 3.6 s of system time for the same output files, and the deck without its noise runs 1.2 s of user time. Each corner's tables are written as soon as its run ends, while the other runs go on.

``make tables`` prints the wall time of the whole step and the CPU time of the ngspice runs, which leaves out the writing of the tables. Run as ``taskset -c 0-2 make -B tables`` on a shared eight-core machine, three runs at once, it took 32.2 and 32.3 s of wall time and 78.3 and 76.7 s of CPU time in two runs at commit 64afe3e (branch tables), against 12.9 and 11.5 s of wall time and 30.3 and 26.8 s of CPU time at commit eeb9a64, which swept 26 fingers a corner with V_DS at 0.2 and 0.9 V only. With V_DS at 1.2 and 1.5 V too, 134 fingers a corner, ``make tables`` took 26.3 s of wall and 110.5 s of CPU time on eight cores (branch model, 2026-12-23). ngspice refuses a ``save`` of more than about a thousand words, so the deck saves the operating-point columns in pieces of 400.

PNP tables
----------

The same runs write a V_BE table for both pnp_05v5 sizes (W0p68L0p68 and W3p40L3p40) at every corner, 30 files, for example ``pnp_05v5_w3p40_tt_27.tsv``. The emitter is fed from 0.1 to 100 µA at ten points a decade, with the collector and base at ground. The columns are ``ie`` in A and ``vbe`` in V. The PNP moves little with the process corner (in the tables of the CI run of commit 84db48f, the small device's V_BE at 27 °C in the 25.1 µA row spans 846.1 to 850.4 mV over the five corners), so temperature sets most of its spread. The PTAT loop is solved from these tables, because ΔV_BE of the pair grows with current (``doc/design_review.rst``, R3-1).

Lookups
-------

``nenmix::gmid::point DEVICE LENGTH CORNER -vds V -vsb V`` with exactly one of ``-vgs``, ``-gm_id`` or ``-id_w`` returns every column at that point, and ``nenmix::gmid::lookup`` returns one column. The point is found on each of the (up to four) neighbouring V_DS and V_SB curves and then blended across V_SB and V_DS. Along V_GS and across the curves id_w, ft and both noise columns are interpolated in their logarithm and the other columns linearly. A gm/I_D is looked up on the strong-inversion side of its peak, where it falls with V_GS. A value outside the grid, a V_DS or V_SB outside the sweep, or a gm/I_D above the curve's peak stops the lookup with an error that names the quantity, its value and the table's range. ``nenmix::gmid::vbe SIZE CORNER CURRENT`` and ``delta_vbe`` interpolate V_BE in the logarithm of the current.

The sizer looks up every nfet_01v8 device of the core at its own V_SB and its own V_DS, and a bias off the grid stops it with the lookup's error (``doc/design_review.rst``, R5-3). In the operating points of ``make optest`` in the CI run of commit 84db48f the quad's source lies between 0.31 V (ss_cold_split, LO at its crossing) and 0.75 V (ff_hot, LO at its peak), which the V_SB range covers (``doc/design_review.rst``, DR-9). The PTAT amplifier's input pair is nfet_01v8_lvt, which has no table, so the reference reads only the PNP tables.

A loaded table is checked before use: its columns and grid must match the sweep, every value must be a number, and id_w, vdsat, ft and the noise columns must be positive. A truncated or garbled file, a table written before the vdsat column or before the gmb_id and cgs_w columns, or a missing corner stops the lookup with the file's name. gmb_id, cgs_w and vdsat are interpolated linearly, as gm_id and cgg_w are. The table run itself stops when a row's I_D, g_m, C_gg or C_gs is not positive.

Checks against second simulations
---------------------------------

``tests/tables.test`` compares one point of each kind of column with a simulation that does not read the tables. Each test prints its figure as a ``compare`` line, and ``make test`` prints them all. The figures below are the ``compare`` lines of ``tclsh tests/all.tcl`` after ``make tables`` and ``make joined`` at commit 64afe3e (branch tables).

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 14 14

   * - column
     - second simulation
     - table
     - error
     - limit
   * - gm_id
     - central difference of I_D over V_GS, RF pair finger off the grid in I_D/W and V_SB (12.5 µA/µm, V_DS 0.25 V, V_SB 0.30 V, tt)
     - 12.48 /V
     - -1.17 %
     - 3 %
   * - id_w
     - ``.op`` at the table's V_GS for the same point
     - 12.5 A/m
     - -0.62 %
     - 3 %
   * - gds_id
     - central difference of I_D over V_DS
     - 0.607 /V
     - -1.61 %
     - 3 %
   * - cgg_w
     - imaginary part of the gate admittance of an AC run at 100 MHz
     - 1.217 nF/m
     - -0.53 %
     - 3 %
   * - ft
     - frequency where the AC current gain \|i_d/i_g\| falls to one
     - 24.6 GHz
     - +7.04 %
     - 10 %
   * - sid_10meg_w, sid_1g_w
     - ``.noise`` of one device on the grid
     - 6.19e-17, 5.27e-18 A²/(Hz·m)
     - 0.00 %
     - 2 %
   * - pfet id_w, gm_id
     - ``.op`` and central difference of one pfet_01v8 finger
     - 0.0501 A/m, 16.46 /V
     - 0.00 %, +0.09 %
     - 3 %
   * - gm_id (DR-9)
     - g_m / I_D of a one-device ``.op`` at V_SB 0.6 and 0.9 V, V_DS 0.45 V, 5 µA/µm
     - 16.18, 16.25 /V
     - -0.15 %, -0.04 %
     - 2 %
   * - id_w between V_DS points
     - ``.op`` at the looked-up V_GS of the same two points
     - 5.0 A/m
     - +0.43 %, -0.06 %
     - 3 %
   * - id_w, gds_id at V_DS 0.15 V
     - ``.op`` and central difference of I_D over V_DS, V_GS 0.8 V, V_SB 0.4 V
     - 3.041 A/m, 2.131 /V
     - -0.00 %, -0.47 %
     - 3 %
   * - gmb_id
     - central difference of I_D over the bulk voltage at the same point, V_GS and V_DS held
     - 2.350 /V
     - -0.50 %
     - 3 %
   * - cgs_w
     - imaginary part of the gate current of an AC run at 100 MHz driven at the source, gate, drain and bulk held, at the same point
     - 0.7064 nF/m
     - -0.28 %
     - 3 %
   * - vdsat
     - the model's vdsat in a one-device ``.op`` at the table's V_GS, RF pair finger off the grid in I_D/W, V_DS and V_SB (12.5 µA/µm, V_DS 0.275 V, V_SB 0.30 V, tt)
     - 0.1019 V
     - -0.22 %
     - 3 %
   * - vbe
     - ``.op`` of each PNP at 3 µA, tt
     - 0.77407, 0.70839 V
     - -0.013, -0.001 mV
     - 0.5 mV

The gds_id, cgg_w, f_T, noise and pfet checks sit on the grid at V_DS 0.9 V, V_SB 0 and V_GS 0.8 V, so the f_T figure differs from the RF pair's 20.1 GHz. The gmb_id and cgs_w checks are signed, so a column of the wrong sign would read -200 %, and a factor of two would read -50 % or +100 %. The table's f_T is g_m/(2π·C_gg) from the operating point, while the AC run finds where the current gain falls to one, and the 7 % between them was not traced further. The noise second simulation uses the same noise model as the table runs, so its 0.00 % shows that the tables are read and scaled correctly, not that the model is right.

The vdsat row comes from ``tclsh tests/all.tcl -file tables.test`` on branch i22, 2026-12-23, whose other rows read the figures above. A factor of two in the column would read -50 % or +100 % there. Like the noise check it compares the model with itself, so it covers the reading and interpolation of the column, not how well the model's V_DS,sat marks the onset of saturation.

A lookup at V_SB = 1.1 V fails and names V_SB (``tests/tables.test``, case tables-vsb-1.1), and so does a lookup at V_DS = 0.05 V, naming V_DS (tables-vds-0.05). For the RF pair finger at 12.5 µA/µm and V_SB 0.3 V at ss, -40 °C, the lookup at V_DS = 0.15 V lies between the 0.1 and 0.2 V curves (tables-vds-between). In the tables of commit 64afe3e it reads:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16

   * - V_DS, V
     - V_GS, V
     - gm/I_D, 1/V
     - gds/I_D, 1/V
   * - 0.10
     - 0.9636
     - 11.96
     - 4.334
   * - 0.15
     - 0.9526
     - 13.34
     - 1.913
   * - 0.20
     - 0.9467
     - 13.74
     - 1.369

Known weak points
-----------------

Between 0.4 and 0.9 V the grid has one point, at 0.6 V. At V_DS = 0.45 V the looked-up I_D/W is within 0.5 % of a one-device ``.op`` (the table above). With V_DS at 0.2 and 0.9 V only, up to commit eeb9a64, the same check read 6.5 % and 6.2 % in the CI run of commit 84db48f and stood in ``signoff/pending`` as ``miss:tables:id_w_between_vds``, which has been removed.

In the operating points of ``make optest`` in the CI run of commit 84db48f the RF pair's V_DS at the LO crossing (switch source less tail node) is 0.15 V at ss_cold and 0.18 V at ff_cold, which the sizer now reads at its own value. For the first cut's RF pair finger at ss, -40 °C, the table's gds/I_D is 1.37 /V at 0.2 V against 1.91 /V at 0.15 V.

The finer grid moved the search's choice. ``make sizing`` at commit 64afe3e, before the sizing was held, gave a switch source of 0.367 V with 10 switch-source strips and a 29.0 µm IF filter MIM, against 0.404 V, 11 strips and 29.5 µm at commit eeb9a64. The held sizing keeps the latter (``doc/sizing.rst``). Among the candidates of ``tests/sizer.test``, 32 RF pair fingers with 48 quad fingers and 500 Ω loads now miss the tail margin at ff_cold by 0.3 mV (``nenmix::sizer::candidate`` on the first cut, 49.67 mV against the 50 mV limit with the tables of commit 64afe3e, 50.41 mV with those of commit eeb9a64), because the RF pair's diode-connected replica, near V_DS = 0.84 V, is now read between the 0.6 and 0.9 V curves.

Figures
-------

``nenmix tablefigures`` prints the RF pair finger at its first-cut bias (12.5 µA/µm, V_DS 0.25 V, V_SB 0.30 V) at three corners. The table below is its output at commit 64afe3e (branch tables, ``nenmix tablefigures -sizing design/first_cut.sizing.tcl`` after ``make tables``). V_DS 0.25 V is now a grid point. With V_DS at 0.2 and 0.9 V only (commit eeb9a64) the same command read gm/I_D 12.35, 13.78 and 10.98 /V.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 36

   * - corner
     - V_GS, V
     - gm/I_D, 1/V
     - f_T, GHz
     - γ
     - ΔV_BE at 1, 3, 10 µA, mV
   * - tt, 27 °C
     - 0.870
     - 12.48
     - 20.1
     - 1.73
     - 63.0, 65.7, 72.5
   * - ss, -40 °C
     - 0.942
     - 13.89
     - 22.1
     - 1.74
     - 49.5, 51.3, 56.2
   * - ff, 125 °C
     - 0.799
     - 11.13
     - 18.1
     - 1.75
     - 82.3, 86.5, 97.4

Run times vary with the machine and its load. ``make tables`` prints the wall and CPU time of its own run as its last line, which ``make test`` keeps in ``build/test/tables.out``.
