CI budget
=========

CI must end within 60 minutes on a machine of two cores, so it has at most 120 CPU minutes. Almost all of that goes to ngspice transients of the joined extraction. The runs measured here use a 10 ps maximum step, so the number of time points follows the simulated time (80,008 points for 0.8 µs) and the CPU time of a run is a rate per simulated microsecond plus a fixed cost for loading the models. The rates and fixed costs below were measured. The simulation-heavy rows of the budget are estimates built from them, because the benches they stand for are not written yet.

Unless a section names another run, the figures on this page come from the CI run of commit 84db48f on 2026-12-23: ``bash .ci/run`` on a clean clone with an empty HOME, held to two cores by ``taskset -c 0,1``. The one-off runs were made on the build of that run at the same commit, each held to one core by ``taskset``. CPU times are user plus system time of the ngspice process as reported by ``sh``'s ``times`` (as ``nenmix transienttimes`` reads them).

Transient cost per view
-----------------------

``nenmix transienttimes`` runs the 0.8 µs two-tone transient of ``mixer_core`` at tt (RF 2.400 GHz, LO 2.390 GHz) on each view. In the CI run the schematic and the joined core ran two at once after sign-off, and the per-finger core and the joined top cell ran one after the other beside the steps from the Tcl unit tests on.

.. list-table::
   :header-rows: 1
   :widths: 14 38 12 14 12

   * - view
     - netlist
     - CPU s
     - time points
     - gain dB
   * - schematic
     - ``build/netlist/mixer_core.spice``
     - 3.7
     - 80,008
     - 9.524
   * - joined
     - ``build/joined/mixer_core.spice``
     - 15.9
     - 80,008
     - 8.842
   * - fingers
     - ``build/extracted/mixer_core.spice``
     - 233.0
     - 80,008
     - 8.842

The joined extraction costs 4.3 times the schematic (15.9 s against 3.7 s) and the per-finger extraction costs 14.7 times the joined one (233.0 s against 15.9 s), at the same time points. The joined and per-finger gains agree to the printed digits. The architecture's 2.1 to 2.4 times for joined against schematic, taken on the first-cut core, is not reproduced on the current core.

A 1.6 µs run of the joined core (``taskset -c 3 tclsh bin/nenmix transienttimes -views joined -stop 1600n -jobs 1``) took 32.0 s for 160,008 points, which is 19.9 s/µs over the whole run and 20.1 s/µs for its second half against the CI run's 0.8 µs. The rate therefore holds for longer runs.

Fixed cost of a run
-------------------

The fixed cost was measured with one-off decks made from the CI run's ``build/test/times/*/tones.sp``, with the control section replaced by ``op`` and everything else kept, each run three times as ``ngspice -b`` with the folder's ``.spiceinit`` on one core.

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

The models as ``nenmix`` includes them cost under 2 % of the joined 0.8 µs run. Loading the combined library costs about 18 times more. The budget assumes 4.1 s per run, the middle of the three, because sign-off supplies the models to every deck and the architecture has every simulation load the combined library. A run that includes the continuous models directly would save about 3.9 s.

Top cell
--------

The benches instantiate ``mixer``, not ``mixer_core``. ``nenmix transienttimes -views top`` runs the same two tones on ``build/joined/mixer.spice`` with the top cell's own bias, each RF and LO source behind 25 Ω and 0.5 pF on each IF pin. In the CI run it took 103.6 s of CPU for 80,008 time points (8.410 dB) beside the other steps. Alone on one core (``taskset -c 2 tclsh bin/nenmix transienttimes -views top -jobs 1``) it took 98.2 s. The budget takes the CI figure.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - cell
     - arithmetic
     - rate
   * - ``mixer_core``, joined
     - (15.9 s - 0.23 s) / 0.8 µs
     - 19.6 s/µs
   * - ``mixer``, joined
     - (103.6 s - 0.23 s) / 0.8 µs
     - 129.2 s/µs

The top cell costs about 6.6 times the core per simulated microsecond at the same time points. Its joined netlist holds 90 transistor instances and 91 other devices, against 41 and 6 in the core (``make joined`` in the CI run).

Steps measured in CI
--------------------

The CI run passed 427 checks and failed none in 435 s of wall time. Its step times are wall seconds as ``tests/run`` printed them.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - step
     - wall s
     - result
   * - ``make -B tables``
     - 17
     - pass, 15 ngspice runs with 27.1 s of CPU
   * - ``nenmix size``
     - 11
     - pass
   * - ``nenmix netlist``, ``nenmix layout``
     - 14
     - pass
   * - ``make joined``
     - 5
     - pass
   * - Tcl unit tests
     - 39
     - 354 of 354 passed
   * - Python unit tests
     - 18
     - 60 passed
   * - ``make layoutcheck``
     - 3
     - pass
   * - ``make optest``
     - 9
     - pass
   * - ``make toptest``
     - 9
     - pass
   * - ``make ptattest``
     - 42
     - pass
   * - ``make signoff`` (``signoff run signoff/mixer.toml -v``)
     - 121
     - SIGNOFF OPEN, everything open listed in ``signoff/pending`` (sign-off printed DRC 16 s, LVS 8 s, extraction 7 s, faults 104 s)
   * - transient times, schematic and joined core
     - 18
     - 3.7 s and 15.9 s of CPU
   * - transient times, per-finger core and joined top cell
     - 126 waited
     - 233.0 s and 103.6 s of CPU
   * - ``make -q all`` and the dry runs of ``make -n -W``
     - 1 and 1
     - pass, nothing left to do and every step redone after a change of ``design/mixer.tcl``

Two cores for 435 s bound the run at 14.5 CPU minutes. The faults step builds five patched copies, two at a time beside the per-finger transient, so Magic's runs there take about twice as long as in the ``build`` step.

Budget
------

The simulation-heavy rows take the short forms of the architecture's benches with 300 ns of settling before each window at the 10 ps step measured above. That gives 0.4 µs for ``conversion_gain``, ``supply_current`` and ``lo_feedthrough``, 0.8 µs for ``if_bandwidth``, two runs of 1.3 µs for ``iip3`` and, for ``noise_figure``, a 4.3 µs noise run and a 0.4 µs tone run with an operating point, counted as three model loads. ``lo_feedthrough`` runs only in its 40 mismatch samples at tt. A fault build is ``make joined`` on an up-to-date sizing, taken as the 19 s that netlist, layout and joining took above. Each row is given at the top-cell rate r = 129.2 s/µs, which the benches will see, and at the core rate r = 19.6 s/µs for comparison, with a model load of 4.1 s.

.. list-table::
   :header-rows: 1
   :widths: 30 34 12 12 12

   * - CI step
     - arithmetic
     - CPU min at 129.2 s/µs
     - CPU min at 19.6 s/µs
     - source
   * - the present ``tests/run``: unit tests, tables, sizing, netlist, layout, joining, own checks, DRC, LVS, extraction, layout faults, transient times
     - 2 cores x 435 s
     - 14.5
     - 14.5
     - bound from the CI run
   * - four deck benches (gain, IIP3, bandwidth, supply current) at five corners
     - 5 x (4.2 µs x r + 5 x 4.1 s)
     - 46.9
     - 8.6
     - estimate
   * - noise figure at five corners
     - 5 x (4.7 µs x r + 3 x 4.1 s)
     - 51.6
     - 8.7
     - estimate
   * - mismatch, feedthrough at tt, current at ff_hot and gain at ss_cold, 40 samples each
     - 120 x (0.4 µs x r + 4.1 s)
     - 111.6
     - 23.9
     - estimate
   * - faults ``load_half_length`` (gain at five corners) and ``rf_pair_quarter_width`` (noise figure at five corners)
     - 5 x (0.4 µs x r + 4.1 s) + 5 x (4.7 µs x r + 3 x 4.1 s) + 2 x 19 s
     - 56.9
     - 10.3
     - estimate
   * - total
     -
     - 282
     - 66
     -

At the top-cell rate CI needs about 282 CPU minutes, which is at least 141 minutes of wall time on two cores, against the limit of 60 minutes. The mismatch rows alone take 112 CPU minutes, and 0.3 µs of each 0.4 µs sample is settling. The model load is 7 % of a mismatch sample at the top-cell rate and 34 % at the core rate. At the core rate the total is 66 CPU minutes, about 33 minutes of wall time. The top-cell rate therefore decides whether CI fits. The architecture's plan answers it with a 20 ps step, 0.25 µs single-tone runs and fewer res_xhigh_po instances, none of which these runs at a 10 ps step measure yet. The top-cell rate is printed by every CI run as the ``top`` line of the transient times.
