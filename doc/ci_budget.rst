CI budget
=========

CI must end within 60 minutes on a machine of two cores, so it has at most 120 CPU minutes. Almost all of that goes to ngspice transients of the joined extraction. Every bench instantiates ``mixer`` and runs at a 10 ps maximum step, so the number of time points follows the simulated time (80,008 points for 0.8 µs) and the CPU time of a run is a rate per simulated microsecond plus a fixed cost for loading the models. The rates and fixed costs below were measured. The simulation-heavy rows of the budget are estimates built from them, because the benches they stand for are not written yet.

The figures on this page come from commit f1b43d4 on 2026-12-22, ngspice 45, with the processes held to two cores by ``taskset -c 2,3``, except where a section names the CI run of commit e3e8c53. CPU times are user plus system time of the ngspice process as reported by ``sh``'s ``times`` (as ``nenmix transienttimes`` reads them).

Transient cost per view
-----------------------

``make joined``, then ``taskset -c 2,3 tclsh bin/nenmix transienttimes -jobs 2 -o build/times``, which runs the 0.8 µs two-tone transient of ``mixer_core`` at tt (RF 2.400 GHz, LO 2.390 GHz) on each view. The command took 4 min 28 s of wall time.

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
     - 3.9
     - 80,008
     - 9.524
   * - joined
     - ``build/joined/mixer_core.spice``
     - 16.3
     - 80,008
     - 8.840
   * - fingers
     - ``build/extracted/mixer_core.spice``
     - 263.7
     - 80,008
     - 8.840

The joined extraction costs 4.2 times the schematic (16.3 s against 3.9 s) and the per-finger extraction costs 16.2 times the joined one (263.7 s against 16.3 s), at the same time points. The joined and per-finger gains agree to the printed digits. The architecture's 2.1 to 2.4 times for joined against schematic, taken on the first-cut core, is not reproduced on the current core. The same three runs inside ``bash tests/run`` later the same day gave 3.7 s, 17.0 s and 259.7 s.

Fixed cost of a run
-------------------

The fixed cost was measured with one-off decks made from ``build/times/*/tones.sp``, with the control section replaced and everything else kept, each run once as ``ngspice -b`` with the folder's ``.spiceinit``.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - deck
     - netlist
     - CPU s
   * - the deck's own includes of the continuous models, no analysis
     - schematic core
     - 0.27
   * - the deck's own includes of the continuous models, no analysis
     - joined core
     - 0.35
   * - ``.lib libs.tech/combined/sky130.lib.spice tt`` in place of those includes, then ``op``
     - joined core
     - 3.57

The models as ``nenmix`` includes them cost 2 % of the joined 0.8 µs run. Loading the combined library costs ten times more. The budget assumes 3.6 s per run, because sign-off supplies the models to every deck and the architecture has every simulation load the combined library. A run that includes the continuous models directly would save about 3.2 s.

Top cell
--------

The benches instantiate ``mixer``, not ``mixer_core``. ``nenmix transienttimes -views top`` runs the same two tones on ``build/joined/mixer.spice`` with the top cell's own bias, each RF and LO source behind 25 Ω and 0.5 pF on each IF pin. At commit e3e8c53, ``taskset -c 6,7 tclsh bin/nenmix transienttimes -views top -jobs 1`` took 146.1 s of CPU for 80,008 time points (8.41 dB), and the CI run below took 120.0 s beside its other steps. An earlier one-off deck of the same form on the top cell of commit f1b43d4 took 112.9 s. The budget takes the CI figure.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - cell
     - arithmetic
     - rate
   * - ``mixer_core``, joined
     - (16.3 s - 0.35 s) / 0.8 µs
     - 20 s/µs
   * - ``mixer``, joined
     - (120.0 s - 0.35 s) / 0.8 µs
     - 150 s/µs

A 1.6 µs run of the joined core (``taskset -c 3 tclsh bin/nenmix transienttimes -views joined -stop 1600n -jobs 1 -o build/times_1600``) took 36.9 s for 160,008 points, which is 23 s/µs over the whole run and 26 s/µs for its second half, so the rates may read up to 30 % low for longer runs. The top cell costs about 7.5 times the core per simulated microsecond at the same time points. Its joined netlist holds 90 transistor instances and 91 other devices, against 41 and 6 in the core.

Steps measured in CI
--------------------

``bash .ci/run`` on a clean clone of commit e3e8c53 with an empty HOME, held to two cores by ``taskset -c 0,1``, passed 387 checks and failed none in 590 s of wall time. Its step times are wall seconds. The per-finger core and the joined top cell run one after the other beside the steps from the Tcl unit tests on.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - step
     - wall s
     - result
   * - ``make -B tables``
     - 22
     - pass
   * - ``nenmix size``
     - 15
     - pass
   * - ``nenmix netlist``, ``nenmix layout``
     - 16
     - pass
   * - ``make joined``
     - 5
     - pass
   * - Tcl unit tests
     - 47
     - 316 of 316 passed
   * - Python unit tests
     - 22
     - 60 passed
   * - ``make layoutcheck``
     - 4
     - pass
   * - ``make optest``
     - 11
     - pass
   * - ``make toptest``
     - 13
     - pass
   * - ``make ptattest``
     - 57
     - pass
   * - ``signoff run signoff/mixer.toml``
     - 201
     - SIGNOFF OPEN, everything open listed in ``signoff/pending`` (sign-off printed DRC 27 s, LVS 21 s, extraction 20 s, faults 174 s)
   * - transient times, schematic and joined core
     - 26
     - 5.5 s and 20.1 s of CPU
   * - transient times, per-finger core and joined top cell
     - 149 waited
     - 359.2 s and 120.0 s of CPU

The per-finger core took 359.2 s here against 259.7 to 263.7 s when it had a core to itself, because it shares the two cores with the other steps. Two cores for 590 s bound the run at 19.7 CPU minutes. The earlier ``taskset -c 2,3 bash tests/run`` at commit f1b43d4, without the top cell's transient, took 585.4 s user plus 29.1 s system time, 10.2 CPU minutes.

Budget
------

The simulation-heavy rows take the short forms of the architecture's benches with 300 ns of settling before each window. That gives 0.4 µs for ``conversion_gain``, ``supply_current`` and ``lo_feedthrough``, 0.8 µs for ``if_bandwidth``, two runs of 1.3 µs for ``iip3`` and, for ``noise_figure``, a 4.3 µs noise run and a 0.4 µs tone run with an operating point, counted as three model loads. ``lo_feedthrough`` runs only in its 40 mismatch samples at tt. A fault build is ``make joined`` on an up-to-date sizing, taken as the 20 s that netlist, layout and joining took above. Each row is given at the top-cell rate r = 150 s/µs, which the benches will see, and at the core rate r = 20 s/µs for comparison.

.. list-table::
   :header-rows: 1
   :widths: 30 34 12 12 12

   * - CI step
     - arithmetic
     - CPU min at 150 s/µs
     - CPU min at 20 s/µs
     - source
   * - the present ``tests/run``: unit tests, tables, sizing, netlist, layout, joining, own checks, DRC, LVS, extraction, layout faults, transient times
     - 2 cores x 590 s
     - 19.7
     - 19.7
     - bound from the CI run
   * - four deck benches (gain, IIP3, bandwidth, supply current) at five corners
     - 5 x (4.2 µs x r + 5 x 3.6 s)
     - 54.0
     - 8.5
     - estimate
   * - noise figure at five corners
     - 5 x (4.7 µs x r + 3 x 3.6 s)
     - 59.7
     - 8.7
     - estimate
   * - mismatch, feedthrough at tt, current at ff_hot and gain at ss_cold, 40 samples each
     - 120 x (0.4 µs x r + 3.6 s)
     - 127.2
     - 23.2
     - estimate
   * - faults ``load_half_length`` (gain at five corners) and ``rf_pair_quarter_width`` (noise figure at five corners)
     - 5 x (0.4 µs x r + 3.6 s) + 5 x (4.7 µs x r + 3 x 3.6 s) + 2 x 20 s
     - 65.6
     - 10.4
     - estimate
   * - total
     -
     - 326
     - 70
     -

At the top-cell rate CI needs about 326 CPU minutes, which is at least 163 minutes of wall time on two cores, against the limit of 60 minutes. The mismatch rows alone take 127 CPU minutes, and 0.3 µs of each 0.4 µs sample is settling. The model load is 6 % of a mismatch sample at the top-cell rate and 31 % at the core rate. At the core rate the total is 70 CPU minutes, about 35 minutes of wall time, within the architecture's earlier estimate of 90 CPU minutes. The top-cell rate therefore decides whether CI fits. It is printed by every CI run as the ``top`` line of the transient times.
