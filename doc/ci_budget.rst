CI budget
=========

CI must end within 60 minutes on a machine of two cores, so it has at most 120 CPU minutes. Almost all of that goes to ngspice transients of the joined extraction of ``mixer``. The CPU time of a run is a rate per simulated microsecond, which the maximum step sets, plus a small fixed cost. The rates below were measured. The rows of the budget for benches that are not written yet are estimates built from them.

Unless a section names another run, the figures on this page come from the CI run of commit e924589 on 2026-12-23, and the steps measured in CI from that of commit 016e74d: ``bash .ci/run`` on a clean clone with an empty HOME, held to two cores by ``taskset -c 0,1``. CPU times are user plus system time of the ngspice process as reported by ``sh``'s ``times`` (as ``nenmix transienttimes`` and ``nenmix sim`` read them).

Transient cost per view
-----------------------

``nenmix transienttimes`` runs a 0.8 µs two-tone transient at tt (RF 2.400 GHz, LO 2.390 GHz) at a 10 ps step. In the CI run the schematic and the joined core ran two at once after sign-off, and the joined top cell ran beside the steps from the Tcl unit tests on. The per-finger core no longer runs in CI, because no check reads it, and its row is from the CI run of commit 84db48f.

.. list-table::
   :header-rows: 1
   :widths: 14 38 12 14 12

   * - view
     - netlist
     - CPU s
     - time points
     - gain dB
   * - schematic core
     - ``build/netlist/mixer_core.spice``
     - 5.9
     - 80,008
     - 9.524
   * - joined core
     - ``build/joined/mixer_core.spice``
     - 7.2
     - 80,008
     - 8.842
   * - per-finger core (commit 84db48f)
     - ``build/extracted/mixer_core.spice``
     - 233.0
     - 80,008
     - 8.842
   * - joined top cell
     - ``build/joined/mixer.spice``
     - 101.2
     - 80,008
     - 8.410

In that run the top cell's LO was the sizing's 0.57 V applied as the EMF behind 25 Ω a side. It is now the design's source, 0 dBm from 50 Ω (0.632 V of EMF), as in the sign-off benches, and ``nenmix transienttimes -views top -jobs 1`` on branch i22-lo (2026-12-23, one run alone on a shared machine) reads 8.471 dB for 80,008 points in 76.0 s of CPU.

The joined netlists leave out every transistor whose four terminals are one net (34 in the core and 48 in the top cell). The joined core's run took 7.2 s here against 15.9 s in the CI run of commit 84db48f, before they were left out, with the gain unchanged to ten digits (``join-core-dummies`` in ``tests/join.test`` runs both netlists). The top cell's run took about as long as at commit 84db48f (103.6 s). The architecture's profiling run puts half of it in the 18 res_xhigh_po instances. The join now also leaves out every resistor and capacitor whose terminals are all one net. In the top cell these are 18 resistors with every terminal on VSS, four of the res_xhigh_po instances and 14 res_high_po dummy strips. On branch i22-join, ``taskset -c N tclsh bin/nenmix transienttimes -views top -jobs 1`` with N of 2 and 3, two runs at once, took 77.9 and 77.2 s of CPU at commit 016e74d and 69.6 and 68.6 s with the resistors left out, each run reading 8.4097530755 dB and 80,008 time points. A 1.6 µs run of the joined core at commit 84db48f (``taskset -c 3 tclsh bin/nenmix transienttimes -views joined -stop 1600n -jobs 1``) took 32.0 s for 160,008 points, 20.1 s/µs for its second half against 19.9 s/µs over the whole run, so the rates hold for longer runs.

Fixed cost of a run
-------------------

The fixed cost was measured at commit 84db48f with one-off decks made from that CI run's ``build/test/times/*/tones.sp``, with the control section replaced by ``op`` and everything else kept, each run three times as ``ngspice -b`` with the folder's ``.spiceinit`` on one core.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - deck
     - netlist
     - CPU s
   * - the deck's own includes of the continuous models, then ``op``
     - schematic core
     - 0.18 to 0.22
   * - the deck's own includes of the continuous models, then ``op``
     - joined core
     - 0.22 to 0.24
   * - ``.lib libs.tech/combined/sky130.lib.spice tt`` in place of those includes, then ``op``
     - joined core
     - 3.42 to 4.16

The models as ``nenmix`` includes them cost under 2 % of the joined 0.8 µs run. Loading the combined library costs about 18 times more. Sign-off and ``nenmix sim`` both include the continuous models directly, as the first two rows do, so a bench run pays well under a second for its models.

Benches at 20 ps
----------------

The sign-off benches run the joined top cell at a 20 ps maximum step (``doc/benches.rst``). ``tests/benches.test`` in the CI run gave these CPU times, six runs side by side on the two cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - simulated µs
     - CPU s
     - rate
   * - ``conversion_gain`` short form at tt
     - 0.25
     - 17.5
     -
   * - ``conversion_gain`` long form at tt
     - 0.8
     - 56.4
     - 70.7 s/µs over the short form
   * - ``conversion_gain`` short form at ss_cold
     - 0.25
     - 18.6
     -
   * - ``conversion_gain`` at ss_cold, 5 ps step
     - 0.25
     - 61.0
     -
   * - ``supply_current`` short form at tt
     - 0.25
     - 17.5
     -
   * - ``supply_current`` long form at tt
     - 0.8
     - 54.5
     - 67.3 s/µs over the short form

The short form costs about 18 s, and the long form's extra 0.55 µs costs 70.7 s/µs, so the fixed cost of a run is negligible. The top cell at 20 ps costs 55 % of its 10 ps rate (129.2 s/µs at commit 84db48f).

Steps measured in CI
--------------------

The CI run of commit 016e74d (``bash .ci/run`` on a clean clone with an empty HOME, ``taskset -c 0,1``) passed 611 checks and failed none in 1235 s of wall time. Its step times are wall seconds as ``tests/run`` printed them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - step
     - wall s
     - result
   * - ``make -B tables``
     - 77
     - pass, 134 fingers a corner at eleven V_DS points, 94.1 s of ngspice CPU
   * - ``nenmix size``
     - 9
     - pass, the held sizing predicted at seven corners with and without wiring
   * - ``nenmix netlist``, ``nenmix layout``
     - 14
     - pass
   * - ``make joined``
     - 7
     - pass
   * - Tcl unit tests
     - 277
     - 519 of 519 passed, the bench proofs of ``tests/benches.test``, the split runs of ``tests/split.test`` and the sizer's searches among them
   * - Python unit tests
     - 19
     - 77 passed
   * - ``make layoutcheck``
     - 3
     - pass
   * - ``make optest``
     - 9
     - pass
   * - ``make toptest``
     - 6
     - pass
   * - ``make ptattest``
     - 29
     - pass
   * - ``make signoff``
     - 716
     - SIGNOFF OPEN, everything open listed in ``signoff/pending`` (sign-off printed spec 584 s, faults 132 s, DRC 10 s, LVS 9 s, extraction 8 s, rebuilt 0 s)
   * - ``make build/sim/schematic.txt``
     - 57
     - both benches alone on the schematic at five corners
   * - ``nenmix compare``
     - 1
     - pass, the checker within 0.2 dB at 43 gain runs, the gain prediction within 0.5 dB at every corner, and the supply misses listed
   * - transient times, schematic and joined core
     - 5
     - 3.8 s and 4.0 s of CPU
   * - transient time, joined top cell
     - 0 waited
     - 79.5 s of CPU
   * - ``make -q all`` and the dry runs of ``make -n -W``
     - 1 and 1
     - pass

The spec step runs 90 bench runs: the two benches at five corners and the 40 mismatch samples of each. The faults step adds five gain runs of the ``load_half_length`` copy and its build, and the build of the ``if_lines_wide`` copy, which the ``rebuilt`` check catches. Two cores for 1235 s bound the run at 41.2 CPU minutes.

Budget
------

The benches not written yet are priced at the measured top-cell rate r = 70.7 s/µs at 20 ps, with no fixed cost, on the architecture's short forms: two levels of 0.65 µs each for ``iip3``, 0.8 µs for ``if_bandwidth``, 0.25 µs for each ``lo_feedthrough`` sample, and for ``noise_figure`` a 4.3 µs noise run at 1.3 times the rate (each ``trrandom`` sample is a breakpoint) and a 0.25 µs tone run.

.. list-table::
   :header-rows: 1
   :widths: 34 40 14 12

   * - CI step
     - arithmetic
     - CPU min
     - source
   * - the present ``tests/run``, the gain and supply rows with their mismatch samples, the two faults and the benches alone on the schematic included
     - 2 cores x 1235 s
     - 41.2
     - bound from the CI run of commit 016e74d
   * - the headroom bench at seven corners, on the joined netlist at ss_hot_low and with the RF tone there (``make build/sim/headroom.txt``), and the three mismatch samples of ``tests/samples.test``, added after that run
     - 20.0 s x 7 + 24.1 s + 9.1 s + 32.0 s, and 3 x 13 s
     - 4.1
     - measured on branch i22, 2026-12-23
   * - ``iip3`` at five corners
     - 5 x 1.3 µs x r
     - 7.7
     - estimate
   * - ``if_bandwidth`` at five corners
     - 5 x 0.8 µs x r
     - 4.7
     - estimate
   * - ``noise_figure`` at five corners
     - 5 x (4.3 µs x 1.3 r + 0.25 µs x r)
     - 34.4
     - estimate
   * - ``lo_feedthrough``, 40 samples at tt
     - 40 x 0.25 µs x r
     - 11.8
     - estimate
   * - fault ``rf_pair_quarter_width`` (noise figure at five corners)
     - as ``noise_figure``, and a 22 s build
     - 34.8
     - estimate
   * - total
     -
     - 139
     -

The whole plan comes to about 139 CPU minutes, about 69 minutes on two cores, over the 60-minute limit. The two noise rows carry 69 of it. With the architecture's trim of the noise window to 2 µs they fall to 19.1 and 19.5 minutes and the total to about 108 CPU minutes, 54 minutes on two cores. The res_xhigh_po instances of the reference and the gate bias, 14 in the joined top cell since the join leaves out the four that lie wholly on VSS, are the other lever that the architecture names. The top-cell rate is printed by every CI run as the ``top`` line of the transient times.
