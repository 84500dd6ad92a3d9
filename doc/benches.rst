Benches
=======

The conversion gain and supply current rows of the specification are measured by two ngspice decks in ``benches/``, ``conversion_gain.sp`` and ``supply_current.sp``. Sign-off runs both on the joined extraction of ``mixer`` (``build/joined/mixer.spice``) at the five sign-off corners, runs the gain at ss_cold and the current at ff_hot in 40 mismatch samples each, and runs the checker ``checks/spectrum.py`` after every run of the gain deck. A third deck, ``headroom.sp``, reads the least V_DS - V_DS,sat of the RF pair and the quad with the LO running. It is a study bench on the schematic and holds no sign-off row. A fourth, ``gain_split.sp``, splits the gain into the gate divider, the RF pair's transconductance, the switches' current ratio and the output resistance (``gain_split.rst``), and is a study bench as well.

Each deck instantiates ``mixer`` and feeds it from ``{vdd}``. For a run alone it includes ``benches/models.spice``, which holds comments only, and ``build/netlist/mixer.spice``. ``make sim BENCH=name CORNER=name`` (``nenmix sim``, where ``CORNER=all`` runs the five sign-off corners) replaces these two lines with the corner's models, temperature and supply and with the netlist, together with the netlists of the cells that the schematic uses but does not define. Sign-off drops both lines and supplies its own models and cells. A deck prints its figures as ``name = number``. ``nenmix sim -seed N`` draws mismatch sample N as sign-off does, from the kit's mismatch section of the corner's process (``ss_mm`` at ss_cold) with ``.option seed=N``.

Stimulus
--------

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - port
     - drive
     - connection
   * - RF
     - 2.400 GHz at -40 dBm available from a 50 Ω differential source, 6.32 mV peak differential EMF
     - 25 Ω in series with each of RFP and RFN
   * - LO
     - 2.390 GHz at 0 dBm available from a 50 Ω differential source, 0.632 V peak differential EMF
     - 25 Ω in series with each of LOP and LON
   * - IF
     - none
     - 0.5 pF from each of IFP and IFN to ground
   * - VDD
     - the corner's supply, 1.8 V at tt, 1.62 V at ss and 1.98 V at ff
     - ``vvdd``

The operating-point tests (``make optest`` and ``make toptest``) and the timing run of the top cell (``nenmix transienttimes -views top``) drive the LO from the same source, whose power and resistance are ``lo_dbm`` and ``source_ohm`` of ``design/mixer.tcl`` (``doc/sizing.rst``, LO drive).

The supply and headroom decks keep the RF source connected and silent, as 25 Ω from each RF pin to ground. Every deck holds a PWL source with a corner at the start of the window, so that ngspice places a time point exactly there.

Method
------

The transient runs as ``tran TMAX STOP SETTLE TMAX`` with a 20 ps maximum step (``.param tmax``), so ngspice keeps only the points of the window. Before any figure is read, the deck checks that the window holds a whole number of cycles of each of its tones to within 1e-6 cycles (10 MHz, 2.390 GHz and 2.400 GHz for the gain, the LO for the supply current), and it stops with exit status 1 otherwise. A tone is read from the raw time points by a DFT with trapezoid weights, which integrates each of the simulator's uneven steps as it stands. No bench reads a tone after linear interpolation onto an even grid. Linear interpolation between points h apart keeps 1 - (2πfh)²/12 of a tone's amplitude, -0.066 dB for the 2.4 GHz RF at 20 ps and nothing for the 10 MHz IF, and so reads the gain high (design review R4-1).

.. list-table::
   :header-rows: 1
   :widths: 16 22 38 24

   * - deck
     - prints
     - method
     - window
   * - ``conversion_gain``
     - ``gain_db``, ``gain_emf_db``, ``lo_gate_v``
     - amplitude of V(IFP) - V(IFN) at 10 MHz over that of V(RFP) - V(RFN) at 2.4 GHz (``gain_db``) and over the RF source's EMF (``gain_emf_db``), and the amplitude of V(xdut.lo_gate_p) - V(xdut.lo_gate_n) at 2.39 GHz (``lo_gate_v``, which no row judges). Writes ``conversion_gain.raw`` with the four pin voltages for the checker.
     - short form 150 ns of settling and a 100 ns window, long form 300 ns and 500 ns
   * - ``supply_current``
     - ``idd_ma``
     - mean of -I(vvdd) by the trapezoid rule over the window, which holds whole LO periods
     - as ``conversion_gain``
   * - ``headroom``
     - ``rf_margin_mv``, ``quad_margin_mv``, ``headroom_mv`` and ``if_peak_mv``
     - least \|V_DS\| - V_DS,sat of the RF pair's and of the switches' devices from their operating-point probes, the smaller of the two, and the IF output's peak
     - one LO period after 150 ns at a 5 ps step, or 239 LO periods (one IF period) with an RF tone

The long form is chosen by ``.param long=1`` (``nenmix sim -param {long 1}``). The 100 ns window holds one IF cycle, 239 LO cycles and 240 RF cycles. The headroom deck runs at a 5 ps step because the margin moves fast at each LO crossing. Its probes name the schematic's devices, and ``nenmix sim`` sets them from the netlist by their connections, as for ``gain_split.sp``, so the deck runs on the joined netlist too. The extraction writes some devices with drain and source swapped, so the deck takes V_DS as a magnitude. Its RF source is silent unless ``rf_emf`` is set, and ``periods`` sets the window in LO periods.

Operating point
---------------

Every deck sets ``.option noopiter gminfactor=1.5``, so ngspice finds the operating point by dynamic gmin stepping with a factor of 1.5 in place of the direct Newton iteration, and by true gmin stepping where that fails. From the default start the first iterations of some mismatch samples drive the voltage across a res_xhigh_po body to about 1e110 V. The kit's behavioural body resistor squares that voltage and stops with ``Error: ..., 2 out of range for ^``. ngspice then recovers and prints its figures, but sign-off voids every run whose log holds an ``Error:`` line.

The starts below were tried on copies of the run decks of ``signoff run signoff/mixer.toml --only spec`` on branch i22-void, each with a 2 ps transient in place of its analysis, so that only the operating point of the transient was solved. The first set holds samples 1 to 40 of both mismatch benches and the five corners of both (90 runs), the second samples 41 to 160 of both (240 runs).

.. list-table::
   :header-rows: 1
   :widths: 40 28 16 16

   * - start
     - options
     - errors, first set
     - errors, second set
   * - default: direct iteration, dynamic gmin stepping (factor 10), source stepping
     - none
     - 2 (gain 13 and 34)
     - 12
   * - dynamic gmin stepping first
     - ``noopiter``
     - 1
     - not run
   * - source stepping alone
     - ``noopiter gminsteps=0``
     - 2 (gain 23, supply 33)
     - not run
   * - gmin stepping by decades from 1e-2 S
     - ``noopiter gminsteps=10``
     - 3
     - not run
   * - dynamic gmin stepping, factor 2, 3 or 5
     - ``noopiter gminfactor=F``
     - 1 each
     - not run
   * - dynamic gmin stepping, factor 1.2
     - ``noopiter gminfactor=1.2``
     - not run
     - 1
   * - dynamic gmin stepping, factor 1.5
     - ``noopiter gminfactor=1.5``
     - 0
     - 0

Source stepping in ten fixed steps (``noopiter gminsteps=0 srcsteps=10``) gave no error either, but its first step, with every source at zero, meets a singular matrix, and the operating point then comes from ngspice's transient fallback, which is no DC solution (the supply current at the start of the transient moved by up to 0.3 %). With the factor of 1.5, every operating point of the first set equals that of the default start to 1e-10 of the supply current, and so does every one of the second set but two gain samples at ss_cold. The kit's models give this netlist more than one operating point there, and the two starts reach different ones. In sample 108 the default start reaches 7.71 mA of supply current and the factor of 1.5 reaches 1.61 mA. In sample 85 the default start reaches 0.96 mA and the factor of 1.5 reaches a state in which the supply takes in 3.74 mA and both IF outputs sit at the supply, which no physical circuit of one supply can hold. The dynamic stepping fails over to true gmin stepping in 4 runs of the first set and 21 of the second. On the joined top cell at the five corners, the gain and the supply current moved by at most 2e-10 dB and 1e-10 mA (``nenmix sim -corner all -jobs 3`` for both benches on ``build/joined/mixer.spice``, before and after the option, branch i22-void).

Proofs
------

``tests/benches.test`` proves the short forms on the joined top cell, running the decks as ``nenmix sim`` does, with the models included directly. The figures below come from tests/benches.test on the tree of branch gain, 2026-12-23, where all 13 cases passed. The eight other cases cover the deck text of ``nenmix sim`` and its errors.

.. list-table::
   :header-rows: 1
   :widths: 20 36 28 16

   * - case
     - comparison
     - figures
     - limit
   * - bench-gain-long
     - gain at tt, short form against long form
     - 8.55766 against 8.55697 dB
     - 0.05 dB
   * - bench-gain-step
     - gain at ss_cold, the 20 ps short form against a 5 ps run
     - 7.93136 against 7.94327 dB, 0.0119 dB low
     - at most 0.01 dB above
   * - bench-supply-long
     - supply current at tt, short form against long form
     - 1.7013 against 1.70106 mA
     - 0.5 %
   * - bench-gain-emf
     - ``gain_db`` less ``gain_emf_db`` at tt
     - passed, not printed
     - between 0 and 1 dB
   * - bench-headroom
     - the RF pair's least margin from the headroom deck with the LO off (``lo_emf`` 0), against an operating point on the schematic at tt
     - 98.2567 against 98.2567 mV
     - 1 mV

The six runs of the joined top cell ran side by side. Their CPU times follow.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - step
     - simulated
     - CPU s
   * - gain, tt, short form
     - 20 ps
     - 0.25 µs
     - 22.6
   * - gain, tt, long form
     - 20 ps
     - 0.8 µs
     - 63.9
   * - gain, ss_cold, short form
     - 20 ps
     - 0.25 µs
     - 20.9
   * - gain, ss_cold, short form
     - 5 ps
     - 0.25 µs
     - 74.2
   * - supply current, tt, short form
     - 20 ps
     - 0.25 µs
     - 20.9
   * - supply current, tt, long form
     - 20 ps
     - 0.8 µs
     - 62.0

The long form less the short form gives about 75 s of CPU per simulated microsecond for both decks.

The joined netlist leaves out every kit device whose terminals are all one net (``nenmix joinfingers -dummies dropped``, the default): the transistor dummies, the dummy strips of the resistor arrays tied to VSS, and any capacitor with both plates on one net, which holds no charge. A subcircuit of another library stays, because it may hold sources of its own. ``make joined`` on branch i22-join left out 34 transistors and 2 resistors in ``mixer_core``, 10 and 6 in ``ptat_reference``, and 48 and 18 in ``mixer`` (4 res_xhigh_po and 14 res_high_po). No capacitor is on one net. In ``tests/join.test`` on branch i22-join, case join-core-dummies ran the core's 0.8 µs transient with and without the transistor dummies and read 8.842139359 dB and 80,008 time points both times, and 1e-10 dB apart without the resistors as well, which is rounding in the solver. Case join-top-gain ran the short gain bench at tt on the joined top cell with and without its 18 one-net resistors and read 8.5576636025 dB both times. The kit's resistor models draw their mismatch deviates per instance (``AGAUSS``), so a mismatch seed can give other values than before the resistors were left out, as it did for the transistor dummies.

Results
-------

The sign-off figures come from the sign-off run of make on branch gain, 2026-12-23, on the joined top cell. The schematic figures come from ``nenmix sim -bench conversion_gain -corner C`` and ``nenmix sim -bench supply_current -corner C`` on ``build/netlist/mixer.spice`` at the five corners, on the tree of branch gain, 2026-12-23 (9.5 to 12.3 s of CPU a run). ``nenmix sim -corner all -jobs 3`` for both benches, the recipe of ``make build/sim/schematic.txt``, repeated them to the digits shown on the tree of branch compare (9.1 to 9.5 s of CPU a run, 37 s of wall time for the ten runs). The prediction is ``build/mixer.prediction.tsv`` of the same make, and the error is the prediction less the sign-off figure, as ``nenmix compare`` prints it. The corner figures of sign-off equal, to the digits shown, those of an earlier sign-off run of the same benches that was made before the one-net dummies were left out.

.. list-table:: Conversion gain, dB
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - sign-off
     - schematic
     - prediction
     - error
   * - tt
     - 8.5577
     - 9.535
     - 10.98
     - +2.42
   * - ss_cold
     - 7.9314
     - 8.800
     - 10.54
     - +2.61
   * - ss_hot
     - 8.7715
     - 9.788
     - 11.29
     - +2.52
   * - ff_cold
     - 8.0186
     - 9.011
     - 10.18
     - +2.16
   * - ff_hot
     - 8.8992
     - 9.799
     - 11.24
     - +2.34

.. list-table:: Supply current, mA
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - sign-off
     - schematic
     - prediction
     - error
   * - tt
     - 1.7013
     - 1.717
     - 1.741
     - +2.3 %
   * - ss_cold
     - 1.1553
     - 1.179
     - 1.214
     - +5.1 %
   * - ss_hot
     - 1.8944
     - 1.906
     - 1.935
     - +2.1 %
   * - ff_cold
     - 1.5797
     - 1.599
     - 1.621
     - +2.6 %
   * - ff_hot
     - 2.6030
     - 2.612
     - 2.622
     - +0.7 %

Of the five sign-off corners, the gain misses its 8 dB limit at ss_cold only. It also misses at -40 °C and 1.8 V with tt, ss and fs transistors, and at the cold crossings at -40 °C and 1.62 V (ss and ff transistors with low passives, fs transistors with typical ones), where no bench of the project runs yet. The PTAT tail current falls with temperature, and the gain with it. The joined top cell reads 0.87 to 1.02 dB under the schematic at every corner. In the sign-off runs ``gain_emf_db`` lies 0.084 to 0.095 dB under ``gain_db``, which is the loss from the source EMF to the RF pins. The supply current stays under its 3 mA limit at every corner, and the joined top cell draws 0.4 to 2.0 % less than the schematic. Sign-off does not run the sizer's sixth corner, ff_hot_1v62 (``unbuilt:study:crossings`` in ``signoff/pending``).

``nenmix headroom`` (``make build/sim/headroom.txt``, which ``make test`` runs before ``nenmix compare``) runs the headroom deck with the LO alone on the schematic at every corner of the sizer, the five sign-off corners, ff_hot_1v62 and the slow-hot crossing with low passives (ss_hot_low: ss, 125 °C, 1.62 V, low resistors and capacitors), then at ss_hot_low on the joined netlist, and there once more on the schematic with one RF tone whose IF peak is the swing that the sizer takes for the IIP3 test. The tone's EMF is the sizer's swing over the schematic's gain from the EMF at that corner (a run of the gain deck), 36.24 mV for a swing of 103.3 mV at 9.099 dB, and the run's IF peak read 104.5 mV. ``nenmix compare`` holds the sizer's least margins of the RF pair and the quad against these runs within 15 mV: the prediction without wiring against the schematic, the one with wiring against the joined netlist, and the margin with the swing against the tone's run. A miss is a ``prediction:`` row of ``signoff/pending``. The sizer's least margin with the IIP3 swing at ss_hot_low, from the prediction with wiring, is also held to the headroom rule of 50 mV, and a shortfall stands as the row ``corner:ss_hot_low:margin_mv``.

.. list-table:: Least V_DS - V_DS,sat, mV, prediction against bench (``make compare`` on branch i22, 2026-12-23)
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - corner, run
     - RF pair, sizer
     - RF pair, bench
     - quad, sizer
     - quad, bench
   * - tt
     - 143.8
     - 126.1
     - 650.3
     - 613.4
   * - ss_cold
     - 151.6
     - 131.1
     - 687.3
     - 675.5
   * - ss_hot
     - 125.7
     - 102.5
     - 183.2
     - 165.5
   * - ff_cold
     - 154.7
     - 139.6
     - 1018.0
     - 968.9
   * - ff_hot
     - 143.8
     - 130.2
     - 500.0
     - 434.2
   * - ff_hot_1v62
     - 119.2
     - 96.3
     - 159.7
     - 142.6
   * - ss_hot_low
     - 105.5
     - 78.5
     - 148.3
     - 141.7
   * - ss_hot_low, joined netlist
     - 115.6
     - 86.8
     - 161.7
     - 160.7
   * - ss_hot_low, RF tone at the swing
     - 105.5
     - 56.2
     - 44.9 (with the swing)
     - 96.7

Every device keeps more than the 50 mV of the headroom rule in every run. The sizer reads the RF pair 14 to 29 mV high at every corner: at ss_hot_low its switch source from the replicas sits 12 mV over the top cell's and its tail node 13 mV under it (``make toptest`` with the LO held at its crossing). With the tone the RF pair loses a further 22 mV to the swing of its own gates, which the sizer leaves out, and the sizer takes the whole differential IF swing off each side's switch, where each IF node moves by half of it, so it reads the quad's margin with the swing 52 mV low. With its wiring the sizer holds 68.7 mV at ss_hot_low with the swing, over the rule. The quad's figures at tt and the fast corners stand far over the rule, and their errors of 37 to 66 mV were not traced.

LO at the gates
---------------

``lo_gate_v`` is the fundamental of the LO at the quad's gates, as a differential peak, read by the same DFT as the gain. The sizer's ``lo_amplitude`` is the source's EMF (0.632 V) times its linear coupling at the LO crossing. At tt the two agree within 1 %. ``tests/drive.test`` holds each prediction within 5 % of the bench on the netlist it models (cases drive-bench-schematic and drive-bench-joined), a limit that an amplitude taken twice or halved cannot meet.

.. list-table:: LO amplitude at the gates at tt, differential peak, V
   :header-rows: 1
   :widths: 34 22 22 22

   * - bench netlist
     - bench ``lo_gate_v``
     - sizer ``lo_amplitude``
     - error
   * - schematic
     - 0.6056
     - 0.6004 (without wiring)
     - -0.86 %
   * - joined top cell
     - 0.5800
     - 0.5780 (with wiring)
     - -0.35 %

The bench figures come from ``nenmix sim -bench conversion_gain -corner tt`` on ``build/netlist/mixer.spice`` and on ``build/joined/mixer.spice`` (branch i22-lo, 2026-12-23), which read ``gain_db`` 9.5353 and 8.5577 dB, the figures of the Results table. The sizer's figures are ``lo_amplitude`` of ``build/mixer.prediction.schematic.tsv`` and ``build/mixer.prediction.tsv`` from ``make sizing`` on the same tree, and the errors are the ``compare`` lines of ``tclsh tests/all.tcl -file drive.test`` there. The annotated prediction against the schematic reads 4.5 % low, which is the wiring on the LO gates (about 133 fF a side) that the schematic does not have. The former gate amplitude of the operating-point tests, the sizing's 0.57 V, is 5.9 % under the schematic's bench figure.

Mismatch
--------

Sign-off runs ``conversion_gain`` at ss_cold and ``supply_current`` at ff_hot in 40 samples each with the kit's mismatch models (``MC_MM_SWITCH=1``), sample n with seed n. In the sign-off run of make on branch gain, 2026-12-23, neither row holds.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - row
     - samples with a value
     - range
     - outside the limit
   * - ``conversion_gain_mismatch``, ss_cold
     - 40 of 40
     - 1.70 dB (sample 10) to 10.88 dB (sample 1)
     - 19 under 8 dB
   * - ``supply_current_mismatch``, ff_hot
     - 40 of 40
     - 1.69 mA (sample 10) to 3.44 mA (sample 1)
     - 9 over 3 mA

The gain samples have a standard deviation of 2.03 dB and the current samples 0.42 mA. In that run sign-off voided gain samples 13 and 34 for the overflow of the default start (see Operating point). With the start of gmin stepping, ``signoff run signoff/mixer.toml --only spec -j 3`` on branch i22-void gave every one of the 90 runs a value. Samples 13 and 34 read 8.24 and 6.55 dB, the figures that they had printed when voided, and the other 88 runs equal those of the earlier run to 1e-8. ``tests/samples.test`` runs samples 13 and 34 of the gain deck on the joined top cell through ``nenmix sim``'s deck and fails on any ngspice error.

The spread is one of bias current. Each gain sample follows the supply current of its operating point (``vvdd#branch`` in its ``run.log``), which spreads from 0.51 to 1.87 mA across the 38 samples against 1.17 mA without mismatch, with a correlation of 0.97. Sample 10 is the lowest and sample 1 the highest in both rows. The sizer allows 0.336 mA for three sigmas of the reference's error at ff_hot (``idd_3sigma_ma`` 2.958 mA against ``idd_ma`` 2.622 mA), while the samples show 0.42 mA for one sigma. ``doc/ptat_reference.rst`` gives 4.6 % at tt and 6.0 % at ss_cold of the reference's output for 3 mV of its amplifier's offset, and that offset is the likely carrier of the spread. No run here separates the amplifier's share from that of the mirrors and the resistors.

An earlier sign-off run of the same benches, made before the one-net dummies were left out, drew other values with the same seeds (gain -0.05 to 10.96 dB with 22 of 40 under 8 dB, current 1.60 to 3.51 mA with 9 over 3 mA). The spread is of the same size.

The join now leaves out the 18 resistors that lie wholly on one net as well, and the kit draws its mismatch per instance, so the same seeds draw other values again. In the sign-off run of ``make`` on branch i22 (2026-12-23) both rows give 40 values, none voided. The gain runs from 3.62 dB (sample 21) to 11.43 dB (sample 16) with 24 of 40 under 8 dB, and the current from 1.98 to 3.73 mA (sample 16) with 6 over 3 mA. Sample 5 reads -83.48 dB: its transient begins from a state with both IF outputs at the 1.62 V supply and 7.69 mA drawn, while an operating point of the same sample in the same settings draws 1.49 mA, and the deck run without sign-off's ngspice settings (``ngbehavior=hsa`` and one thread) reads 7.90 dB. ``tests/samples.test`` (sample-start-5) runs it and stands as the listed miss ``miss:samples:start_5``.

Checker
-------

``checks/spectrum.py`` (numpy) reads the binary raw file that a gain run writes, checks that the window holds whole cycles of the RF, LO and IF tones to within 1e-6 cycles, recomputes both tones with its own trapezoid-weighted DFT and prints ``gain_db_check``. Sign-off runs it as the bench's ``post`` after every ``conversion_gain`` run. It refuses an ASCII raw file, complex data, a truncated or overlong body, a garbled header, a missing vector, a value that is not finite, time that does not increase and a window that is not whole cycles, each with exit status 1 and one line that names the cause.

``tests/test_spectrum.py`` holds its tests. In ``pytest tests/test_spectrum.py`` on the tree of branch gain, 2026-12-23, all 17 cases passed.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - case
     - what must hold
   * - test_synthetic_gain
     - 30 mV of IF over 10 mV of RF, with LO leakage and offsets on the pins, on random steps of 2 to 20 ps, reads 9.5424 dB within 0.001 dB, with the vector names in lower and in upper case
   * - test_inverted_ratio_is_caught
     - a copy patched with ``tests/faults/spectrum_ratio_inverted.patch``, a deliberate test bug that inverts the ratio, reads -9.5424 dB, which the synthetic case would fail
   * - test_broken_window
     - a 100.5 ns window is refused, naming 241.2 RF cycles
   * - test_bad_raw_file
     - eight damaged or wrong raw files are refused with their cause
   * - test_trapezoid_against_interpolation
     - a 2.4 GHz sine on random points 16 to 20 ps apart reads within 0.005 dB, while linear interpolation onto a 1 ps grid reads it more than 0.05 dB low
   * - test_whole_cycles_tolerance
     - a tone 0.9e-6 cycles off a whole number passes and one 1.1e-6 cycles off is refused, for the IF tone and for the window's length

Sign-off's goals see only the worst figure of each row, so the agreement of the checker with the deck is held outside sign-off by ``nenmix compare`` (``make compare``, and a step of ``make test``). It reads ``gain_db`` from every ``run.log`` and ``gain_db_check`` from every ``post.log`` of the last sign-off, corners and samples, and fails when a pair is more than 0.2 dB apart or cannot be read. A run that sign-off voided is listed with its reason and judged no further.

``nenmix compare`` over the folders of the sign-off run of make on branch gain, 2026-12-23 checked 43 of the 45 runs and listed samples 13 and 34 as voided. The worst difference was 0.00005 dB (ss_cold sample 29), which is the rounding of the checker's four printed decimals.

The same command holds the sizer's prediction against the benches in two comparisons, each at the five sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - comparison
     - prediction
     - bench
   * - ``joined``
     - ``build/mixer.prediction.tsv``, with the back-annotated parasitics
     - sign-off's ``spec/values.csv`` (rows ``conversion_gain`` and ``supply_current``) on the joined top cell
   * - ``schematic``
     - ``build/mixer.prediction.schematic.tsv``, without annotation
     - ``build/sim/BENCH_CORNER/output.log`` of both benches run alone on the schematic by ``make build/sim/schematic.txt``

The error is the prediction less the bench, in dB for ``gain_db`` and relative to the bench for ``idd_ma``. It must be within 0.5 dB and 2 %. A miss must stand in ``signoff/pending`` as the row that compare prints for it, ``prediction:COMPARISON:FIGURE:CORNER`` followed by the error and both figures. compare fails on a miss without its row, on a ``prediction:`` row whose figure is met or that names no figure and corner, and on an input that is missing or cannot be read. A corner without a value fails too, whether sign-off voided it, the prediction leaves it out or ngspice failed the standalone run. ``make sim`` writes into the same run folders, so it removes ``build/sim/schematic.txt`` and the next ``make compare`` runs both benches again. A run of ``nenmix sim`` by hand at a sign-off corner is not noticed. IIP3, the IF bandwidth and the noise figure are not compared until their benches exist. The tests of both parts are in ``tests/compare.test``.

Planted fault
-------------

``load_half_length`` (``tests/faults/load_half_length.patch``) halves the length of every load strip of ``mixer_core`` in the schematic and in the layout, so LVS still matches. Sign-off builds the patched copy with ``make -o build/mixer.sizing.tcl joined``, which keeps the copy's sizing, and expects ``spec:conversion_gain`` to fail. In the sign-off run of make on branch gain, 2026-12-23, the patched copy read as follows.

.. list-table:: Conversion gain with the fault, dB
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - with the fault
     - without
     - loss
   * - tt
     - 4.0224
     - 8.5577
     - 4.54
   * - ss_cold
     - 3.3837
     - 7.9314
     - 4.55
   * - ss_hot
     - 4.4585
     - 8.7715
     - 4.31
   * - ff_cold
     - 3.3792
     - 8.0186
     - 4.64
   * - ff_hot
     - 4.5036
     - 8.8992
     - 4.40

Every corner fails the 8 dB limit with the fault. Sign-off still counts no catch, because ``conversion_gain`` already fails at ss_cold without it, so the fault stands in ``signoff/pending`` as ``mixer:faults:load_half_length``.

Known weak points
-----------------

* The gain misses 8 dB at ss_cold on the joined top cell (7.9314 dB), and the row stands in ``signoff/pending``. ff_cold passes by 0.019 dB. Outside the sign-off corners the gain also misses at the cold cases that Results names.
* The sizer's equation 6 reads 2.16 to 2.61 dB above sign-off and 1.17 to 1.74 dB above the schematic. ``nenmix compare`` counts each of these as a miss and fails while any of them lacks its row in ``signoff/pending``. The gain model is to replace equation 6 (``doc/sizing.rst``).
* Neither mismatch row holds. The spread of the bias current is about four times the sizer's allowance at ff_hot. The reference's amplifier offset is the likely carrier, which no run here has confirmed.
* The operating-point start is chosen from 330 runs, not proved. A sample beyond those tried can still overflow a res_xhigh_po body. In 2 of 240 samples beyond sign-off's 40 the start decides which of several operating points the run begins from (sample 85 and 108 at ss_cold), and no bench checks the operating point it begins from. The state lasts through the transient. Sample 108 reads -85.1 dB from the default start and 9.94 dB with the factor of 1.5, and sample 85 reads 6.58 dB from the default start and -0.31 dB with the factor of 1.5 (the gain deck of that sign-off run with seed 85 or 108, branch i22-void). The 400-sample study meets both.
* At ss_cold the 20 ps step reads the gain 0.0119 dB under a 5 ps run. A low reading can fail a good block but cannot pass a bad one. The step is proved at ss_cold only.
* The headroom bench judges no row of the specification. Its comparison with the sizer misses at 14 of 18 points (the table above), each a ``prediction:`` row.
