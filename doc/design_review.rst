Design review
=============

The plan was read for failures in ordinary operation, at limits and mode changes, and against the budgets. Each row below is a fault that was shown with a failing case, with the change that removed it and the test or run that covers it. The figures of a failing case are the review's own, worked on the plan before the part was built, so they describe the design of that time and were not rerun on the built one unless the row says so. The figures under "covered by" come from the CI run of commit 84db48f (a clean clone on two cores), from its reports of ``make optest``, ``make toptest`` and ``make ptattest`` and its output of ``tests/tables.test``. The rows that name the benches (DR-3, DR-7, R2-4, R3-4, R4-1 and R4-3) quote runs on the tree of branch gain of 2026-12-23, named in the row and described in ``doc/benches.rst``. The rows of the tables and the gain model (DR-9, R4-2, R5-2 and R5-3) quote tests of the CI run of commit 016e74d (a clean clone on two cores, 519 Tcl cases passed). Where a test is not built yet, the row names the step of the order of work that builds it, and the part stands in ``signoff/pending``. No limit of the specification was eased for any row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - row
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - serious
     - A fixed drain-source noise source on a switch keeps injecting through the conducting partner while the switch is off. At tt the switch term reads 16 to 17 dB above the Darabi-Abidi value, so a true NF near 11.7 dB reads about 23 dB. The static check cannot see it, since an off device has g_m near zero.
     - Switch noise, white and flicker, sits in series with the gate, referred at the LO crossing. Other devices keep drain-source sources. The static check gains a third state at the crossing.
     - Not built yet (step 6, noise method): the single-pair tone and flicker tests within 1 dB, and a patched copy with drain-source switch sources that must fail them.
   * - DR-2
     - serious
     - Sign-off refuses a bench that has both ``command`` and ``post``, so no specification row would load.
     - The ``noise_figure`` command bench runs the checker itself.
     - Not built yet (step 6): ``signoff run --only spec`` loads every bench, and ``report.json`` holds ``nf_dsb_db_check`` at every corner.
   * - DR-3
     - serious
     - A 25 MHz IF tone sits at bin 12.5 of a 0.5 µs window and reads 3.9 dB low (a 73 MHz bandwidth reported as about 19 MHz). A 0.8 µs IIP3 window leaks -13 dBc of the 12 MHz tone into the 14 MHz IM3 bin.
     - Every tone on the 2 MHz grid (24 MHz in place of 25), every window a whole number of 500 ns periods, and every bench and the checker refuse a tone that is not a whole number of cycles.
     - Partly. The ``conversion_gain`` deck stops with exit status 1 unless 10 MHz, 2.390 GHz and 2.400 GHz complete whole cycles in the window, the ``supply_current`` deck unless the LO does, and ``checks/spectrum.py`` refuses such a window. In ``pytest tests/test_spectrum.py`` on the tree of branch gain, 2026-12-23 (17 of 17 passed), test_broken_window refuses a 100.5 ns window (241.2 RF cycles), and test_whole_cycles_tolerance passes an IF tone or a window 0.9e-6 cycles off a whole number and refuses one 1.1e-6 cycles off. No case uses a 25 MHz tone itself, and no test runs a deck on a broken window. The short forms use a 100 ns window after R3-4, not a whole number of 500 ns periods. The bandwidth and IIP3 benches are not built, so the 10 and 50 MHz comparison and the IIP3 slope are not tested (``mixer:spec:if_bandwidth*`` and ``mixer:spec:iip3*`` in ``signoff/pending``).
   * - DR-4
     - serious
     - Eight 1 µs segments over 9 to 11 MHz give 24 values and a standard deviation near 0.9 dB. Correct sources then miss the 1 dB static check about one time in four per state, and a true 14.3 dB reads over 15 dB nearly one time in five.
     - The estimator averages every bin from 3 to 40 MHz divided by its known shape, about 150 values from 4 µs (0.36 dB), printed with each figure. The static check runs 10 µs per state.
     - Not built yet (step 6): the estimator on synthetic noise of known density over 100 seeds spreads at most 0.4 dB, and sources of doubled power fail the static check.
   * - DR-5
     - serious
     - trrandom sets a breakpoint at every sample. A 10 ps hold raised a 1 µs run from 100,000 to 445,000 time points and its CPU time 3.4 times, which breaks the CI budget.
     - 25 ps holds under a 10 ps maximum step, one continuous window per corner, and a budget rebuilt from measured extracted runs with the faults at full cost.
     - Partly: CI prints the wall time of every step (``tests/run``). The noise runs themselves come with step 6.
   * - DR-6
     - serious
     - NF sized at tt misses at the hot corners. At ss_hot the RF pair's gm/ID falls to about 7, the load rises, and the switch flicker term grows with (I/g_m)², about 14.3 dB against 15 dB. A 1 pF coupling capacitor against 100 fF loses 0.8 dB.
     - The sizer holds every target at every sign-off corner from that corner's tables, with a guard on NF (four estimator sigmas after R3-3), and sizes the coupling for at least 0.92 of the EMF at the gates.
     - Partly: ``make sizing`` holds NF + 4σ ≤ 15 dB and coupling ≥ 0.92 at six corners from each corner's tables (``doc/sizing.rst``), and ``tests/sizer.test`` (sizer-second-1) checks the coupling at tt against an AC run of the top cell. The long-form NF at the hot corners on the extracted netlist comes with step 7.
   * - DR-7
     - serious
     - Mixer headroom binds hot, not cold. I·R_L reaches about 0.73 V at ss_hot and at the fast-hot crossing at 1.62 V, and with the 0.2 V LO lift and the RF pair's V_DS,sat the stack needs about 1.66 V.
     - The stack is computed at every corner with the LO lift and the IIP3 test's IF swing, and less than 50 mV of V_DS - V_DS,sat on any device is refused.
     - The sizer computes the stack at seven corners, the slow-hot crossing with low passives among them, with V_DS,sat from the tables and the least margins over the source node's trajectory, takes the IIP3 test's IF swing off the quad and refuses under 50 mV (``doc/sizing.rst``). ``make optest`` and ``make toptest`` run the sign-off corners and the crossings with the LO held at its crossing and at each static peak, and fail under 50 mV. ``nenmix headroom`` runs the headroom bench with the LO on the schematic at the seven corners, on the joined netlist at ss_hot_low and with an RF tone at the sizer's swing there, and ``nenmix compare`` holds the sizer's margins against them within 15 mV, each miss a ``prediction:`` row, and the sizer's margin with the swing at ss_hot_low against the rule (68.7 mV with the annotated wiring, ``make compare`` on branch i22, 2026-12-23; ``doc/benches.rst``). The least margin of any run is 56.2 mV (the RF pair with the tone at ss_hot_low). The IIP3 slope check comes with the IIP3 bench.
   * - DR-8
     - serious
     - In the ΔV_BE loop both branches stand as tall as the small PNP's V_BE (0.90 V at -40 °C), and a self-biased NMOS loop needs about 1.71 V at ss_cold, more than 1.62 V.
     - An NMOS-input amplifier holds the emitters equal and drives the PMOS sources, so a branch needs about 1.05 V. A start-up branch stays.
     - ``make ptattest`` on the schematic and the extracted netlist (``doc/ptat_reference.rst``): rows supply and margin at ss_cold, ss_hot and ff_hot (current at 1.62 V at most 0.93 % under that at 1.98 V on the schematic and 0.97 % on the extracted netlist, least margin 63.5 mV, the core amplifier's tail at ss_hot), rows ramp and startup for ramps of 1 µs and 100 µs at the five sign-off corners, and the planted fault ``startup_sense_off``, which must fail the ramps.
   * - DR-9
     - moderate
     - Tables swept at V_SB of 0 to 0.4 V and one V_DS miss the quad's source (0.4 to 0.62 V), the PTAT amplifier's inputs (near 0.9 V) and the RF pair's low V_DS.
     - nfet_01v8 swept at V_SB from 0 to 1.0 V in 0.2 V steps and at V_DS of 0.2 and 0.9 V, every device looked up at its own bias.
     - ``tests/tables.test``, cases tables-vsb-0.6 and tables-vsb-0.9 (gm/I_D within 2 % of a one-device ``.op``, -0.15 % and -0.04 %) and tables-vsb-1.1 (the lookup fails naming V_SB), on tables swept at V_DS from 0.1 to 0.4 V in 50 mV steps and at 0.6, 0.9, 1.2 and 1.5 V (``doc/tables.rst``). I_D/W between V_DS points now holds its 3 % (+0.43 % and -0.06 % at 0.45 V), and its listed miss left ``signoff/pending``. The sizer reads every device at its own V_DS and V_SB (R5-3). The PTAT amplifier's pair is nfet_01v8_lvt, which has no table, so the V_SB range does not reach it.

Second review
-------------

A second reading of the plan and the specification gave four more cases. Each one held, and the plan was changed. The shortest simulation that shows a case was run where the part exists, and the rule for a part that does not exist yet stands in the reason of its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - row
     - failing case
     - fix
     - covered by
   * - R2-1
     - The loads are res_high_po and the PTAT resistor was to be res_xhigh_po. The kit gives the two their own sheet resistance, corner offsets in its resistor parameters (+45/-48 Ω of 325 Ω/sq against ±300 Ω of 2000 Ω/sq) and Monte Carlo draws, while every sign-off corner moves both the same way. With loads high and the PTAT resistor low at ss_hot the bias is 1.58× in place of 1.17×, and the conducting switch at the LO peak keeps -60.7 mV of V_DS - V_DS,sat (the review's ``make optest`` run, case ss_hot_split, on the core before the reference was built). With the PTAT resistor high and the loads low at ss_cold the gain falls by about 2.6 dB (an estimate, not simulated).
     - I·R_L must rest on ratios of like resistors. The first fix made the PTAT resistor res_high_po. After R3-2 the core keeps res_xhigh_po and a voltage-to-current stage forces its PTAT voltage across a res_high_po resistor in strips of the loads' width.
     - ``make optest`` and ``make toptest``, cases ss_hot_split and ss_cold_split with the reference feeding the mirror (the sized core keeps 86.3 and 56.9 mV at its least device in ``make optest``, and the sized top cell 75.2 and 62.0 mV in ``make toptest``), and ``make ptattest`` rows split (I·R_L of a load strip 2.40 % over the unsplit corner at ss_hot and 0.06 % under it at ss_cold, limit 3 %).
   * - R2-2
     - Fast and hot at 1.62 V with low resistors carries the highest bias (1.50× in the Budget table), while the sizer and the sign-off corners see ff_hot only at 1.98 V, and the crossing runs judge no row.
     - The sizer is to hold ff at 125 °C and 1.62 V with low resistors as a sixth corner, and conversion_gain, iip3 and noise_figure are to run there against the limits.
     - Partly: the sizer holds every limit at ff_hot_1v62 as its sixth corner (``doc/sizing.rst``), and ``make optest`` and ``make toptest`` run the sized core and top cell there and fail under 50 mV (92.6 and 81.3 mV at the least device). The crossing rows of the benches are not built yet (row ``unbuilt:study:crossings``).
   * - R2-3
     - The noise figure row compares one 4 µs estimate (0.36 dB sigma) with 15 dB. A true 15.3 dB at ff_hot reads 15.0 dB or less about one time in five, and with a fixed seed such a pass repeats on every run.
     - The bench is to print ``nf_dsb_db`` as the estimate plus two standard deviations, and the raw estimate under another name, with a longer window where the margin is too small.
     - Not built yet (step 6). The rule stands in the row ``mixer:spec:noise_figure*``.
   * - R2-4
     - At ff_hot the budget leaves 8.5 % below 3 mA, and ΔV_BE is 97.5 mV there, so 8.3 mV of amplifier offset alone reaches the limit. With 3 mV of offset sigma and 3 % in the PMOS copies, about one part in 40 exceeds 3 mA, and no run applied mismatch to the supply current.
     - The locked specification gained ``supply_current_mismatch`` (40 samples at ff_hot, each at most 3 mA) and ``conversion_gain_mismatch`` (40 samples at ss_cold, each at least 8 dB), and the typical total current is held at or under 1.85 mA.
     - Both rows run in sign-off, and neither holds. In the sign-off run of make on branch gain, 2026-12-23, 9 of 40 supply samples at ff_hot exceed 3 mA (1.69 to 3.44 mA), and 18 of the 38 gain samples at ss_cold that gave a value fall under 8 dB (1.70 to 10.88 dB), two more being voided by an ngspice error (``doc/benches.rst``). The typical current is 1.7013 mA at tt. Both rows stand in ``signoff/pending``, and the 400-sample run under ``unbuilt:study:monte_carlo_400``.

Review of the changed reference
-------------------------------

The reference and budget changes that followed the second review were read once more against the requirements and the plan. Five faults were shown, and the plan was changed for each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - row
     - failing case
     - fix
     - covered by
   * - R3-1
     - ΔV_BE of the pnp_05v5 pair grows with current (63.0, 72.5 and 76.6 mV at 1, 10 and 15 µA at 27 °C, which the tt PNP tables of the CI run reproduce), so a 10 µA core with a 7 kΩ resistor gave 0.68×, 1.14× and 1.59× at ss_cold, ss_hot and ff_hot in place of the Budget table's factors.
     - The core runs at about 3 µA, the tables hold V_BE(I) of both PNPs at every corner, and the sizer solves the loop from them.
     - ``make tables`` writes the 30 PNP tables, and ``tests/tables.test`` (tables-pnp) checks V_BE at 3 µA against a one-device ``.op`` within 0.5 mV (0.013 mV at most). ``make ptattest`` rows current hold the reference's output at the five sign-off corners and ff_hot_1v62 within 3 % of the loop solved from those tables (``nenmix::reference::solve``), at most 0.90 % apart on the sized reference (ss_cold). ``make sizing`` sets the mirror ratio, R2 and R3 from the same solution (``doc/sizing.rst``).
   * - R3-2
     - The second review's fix had replaced the named res_xhigh_po of the PTAT resistor with res_high_po.
     - The core keeps res_xhigh_po (R1, and R2 for a PTAT voltage), and a voltage-to-current stage forces that voltage across R3 in res_high_po.
     - As R2-1: ``make optest`` cases ss_hot_split and ss_cold_split, and ``make ptattest`` rows split on both netlists.
   * - R3-3
     - The sizer held NF + 2σ ≤ 15 dB while the bench also reports the estimate plus 2σ, so a block on the sizer's bound fails about half the time.
     - The sizer holds predicted NF ≤ 15 dB - 4σ (about 13.5 dB).
     - ``make sizing`` holds the predicted NF plus four estimator sigmas (0.36 dB each) at or under 15 dB at every corner, and the prediction file shows the figure with and without the guard (``doc/sizing.rst``). The NF fault and the hot-corner runs come with steps 6 and 7.
   * - R3-4
     - Three sampled benches of 40 runs each made about 45 CPU minutes with 0.8 µs runs, and CI reached about 60 minutes on two cores.
     - The single-tone benches get a 100 ns short form, proved against the long form, and the budget was rebuilt at about 90 CPU minutes.
     - Partly. The gain and supply decks have a short form of 150 ns of settling and a 100 ns window and a long form of 300 ns and 500 ns (``.param long=1``). ``tests/benches.test`` on the tree of branch gain, 2026-12-23 proves the short forms on the joined top cell at tt, bench-gain-long with 8.55766 against 8.55697 dB (limit 0.05 dB) and bench-supply-long with 1.7013 against 1.70106 mA (limit 0.5 %), and prints each run's CPU time (22.6 s short and 63.9 s long for the gain). CI prints the wall time of every step. The budget of ``doc/ci_budget.rst`` has not been rebuilt from these runs, and no CI run with the benches has been timed on two cores.
   * - R3-5
     - The PTAT amplifier's inputs follow V_BE, about 0.61 V hot at a 3 µA core, where an nfet_01v8 input pair leaves its tail about 0.06 V.
     - An nfet_01v8_lvt input pair, the supply sweep at ss_hot too, and every device of the core and both amplifiers held to 50 mV of V_DS - V_DS,sat.
     - ``make ptattest`` rows margin at ss_cold, ss_hot and ff_hot at 1.62 V over every transistor but the start-up branch and the gate capacitors, on both netlists. The core amplifier's tail binds at ss_hot with 63.5 mV.

Review of the gain model and the bench budget
---------------------------------------------

The first sized top cell missed the conversion gain at ss_cold on its joined extraction, and the plan gained a gain model with commutation and back-annotation, a 20 ps bench step, fewer res_xhigh_po instances and a repriced budget. A fourth reading of these changes showed five faults. R4-1 and R4-3 concern the benches and R4-2 the parasitics file. R4-4 (the gain target) and R4-5 (the supply current guard) concern the resize and the quieter reference, which are not built yet; the gain target of 8.5 dB that ``design/mixer.tcl`` holds now lacks the three mismatch sigmas of R5-1, and the reference's sigma is still the assumed one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - row
     - failing case
     - fix
     - covered by
   * - R4-1
     - Linear interpolation between time points up to h apart keeps 1 - (2πfh)²/12 of a tone, -0.066 dB for the 2.4 GHz RF at a 20 ps step and nothing at 10 MHz, so the gain reads high. The review's runs read 9.549, 9.563 and 9.618 dB at 5, 10 and 20 ps on the schematic at tt, and 7.960 against 8.011 dB on the joined netlist at ss_cold, which would turn a miss into a pass.
     - Every bench and the checker read tones from the raw time points by a trapezoid-weighted DFT or after cubic interpolation, never after linear interpolation.
     - The gain deck and ``checks/spectrum.py`` read tones by a trapezoid-weighted DFT, the supply deck takes a trapezoid mean, and a PWL corner places a time point on the window's start. ``tests/test_spectrum.py`` case test_trapezoid_against_interpolation reads a 2.4 GHz sine on random points 16 to 20 ps apart within 0.005 dB, and more than 0.05 dB low after linear interpolation (passed in ``pytest tests/test_spectrum.py`` on the tree of branch gain, 2026-12-23). ``tests/benches.test`` case bench-gain-step reads the 20 ps short form on the joined top cell at ss_cold at 7.93136 dB against 7.94327 dB at 5 ps, 0.0119 dB low, inside the one-sided limit of 0.01 dB above (tests/benches.test on the tree of branch gain, 2026-12-23). No bench uses cubic interpolation.
   * - R4-2
     - A commit named inside the committed parasitics file differs from the commit under test, so the rebuilt check would fail on every landing, and nothing ended the rounds of regeneration.
     - The file holds totals with the finger count they were read at and a digest of the joined netlist, no commit or date, and ``make annotate`` repeats sizing, layout, extraction and annotation until the file is unchanged, failing after three rounds.
     - ``nenmix annotate`` writes ``design/mixer.parasitics.tsv`` (``doc/annotation.rst``) and sign-off's ``rebuilt`` check holds it equal to ``build/annotate/mixer.parasitics.tsv``. ``tests/annotate.test`` case annotate-built-twice writes the file twice from the built netlists and compares the bytes, and further cases check the digest's change with one capacitor and the three-round failure on a small makefile. The planted fault ``if_lines_wide`` (IF lines drawn wider) is caught by ``rebuilt`` (``signoff run signoff/mixer.toml --only rebuilt,faults`` on branch annotate, commit e7eb0ae). ``make annotate`` stopped in its first round on the held sizing, which the annotation does not move, so the loop's convergence under a search is not shown yet.
   * - R4-3
     - Every ``trrandom`` sample is a breakpoint, so noise runs with a 25 ps hold under a 20 ps step need at least 80,000 points a microsecond. The mismatch runs had been priced at an unproved 0.25 µs and IIP3 at 1 µs a level. Repriced, the budget came to about 174 CPU minutes, 87 minutes on two cores against the specification's 60.
     - The white noise hold equals the 20 ps step, IIP3 runs 0.5 µs a level, each deck uses one settling time for its short form and its mismatch samples, and the res_xhigh_po instances drop from 18 to two, which halved a joined run in the review's profiling run with plain resistors (26 s against 52 s). The budget came to about 106 CPU minutes.
     - Partly. The gain and supply decks use one settling time, 150 ns, for the short form and the 40 mismatch samples. ``tests/benches.test`` prints the CPU time of each run on the joined top cell (gain 22.6 s short and 63.9 s long at tt, 20.9 s short and 74.2 s at 5 ps at ss_cold, supply current 20.9 s short and 62.0 s long at tt, about 75 s per simulated microsecond at 20 ps), tests/benches.test on the tree of branch gain, 2026-12-23. The budget rows of ``doc/ci_budget.rst`` are not rewritten from these times yet. The noise and IIP3 benches are not built, so the hold and the 0.5 µs level are not in place. ``build/joined/mixer.spice`` of the sign-off run of make on branch gain, 2026-12-23 still holds 18 res_xhigh_po instances, four of them dummies with every terminal on VSS, which the joining kept because it left out one-net transistors only. On branch i22-join the join leaves out every kit device on one net, so 14 res_xhigh_po instances remain, and the top cell's 0.8 µs transient took 69.6 and 68.6 s of CPU against 77.9 and 77.2 s before (``doc/ci_budget.rst``).

Review of the split gain model
------------------------------

Runs at ss_cold split the first sized cell's gain loss, and the gain model was rewritten around current division. A fifth reading showed four faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - row
     - failing case
     - fix
     - covered by
   * - R5-1
     - The sizer's assumed reference sigma (7.3 % at ss_cold) and the slope of g_m against I_D give a gain sigma near 0.4 dB, so a cell sized to 8.7 dB would fail ``conversion_gain_mismatch``.
     - The gain target is 8.5 dB plus three gain sigmas from σ_ref and the tables' slope, and the reference's amplifier grows.
     - Not built yet: the simulated σ_ref and the allowance come with the quieter reference and the resize. ``design/mixer.tcl`` holds 8.5 dB without the allowance.
   * - R5-2
     - Current division argued at the LO crossing, where the differential fraction and cos θ are both zero, overstates its weight in the fundamental.
     - The gain takes the first harmonic of the fraction times the division over the LO period, with g_m + g_mb, C_gs and the RF pair's g_ds at its own V_DS, and the tables gain g_mb/I_D and C_gs/W.
     - ``tests/gain.test`` case gain-division-1: half the current lost within 10° of each crossing under a hard LO costs 0.042 dB, under the limit of 0.1 dB. ``tests/tables.test`` compares gmb_id and cgs_w with one-device runs (-0.50 % and -0.28 %, limit 3 %). The model itself is in ``nenmix/gain.tcl`` and ``doc/sizing.rst``.
   * - R5-3
     - The sizer read the RF pair at max(0.2 V, its V_DS) and the quad between 0.2 and 0.9 V, so an off-grid bias was read at the grid's edge without an error.
     - Every clamp goes, and a lookup off the grid fails.
     - ``tests/sizer.test`` case sizer-vds-1 reads the ss_cold RF pair at its own V_DS (0.168 V, under the old 0.2 V edge), and sizer-vds-2 stops a lookup at 0.05 V with an error naming vds. The tables reach 1.5 V of V_DS, because the quad sits at about 1 V at its crossing (0.983 V at ss_cold in ``make toptest``), beyond the 0.9 V that the plan's grid holds.
   * - R5-4
     - An RF pair at L = 0.3 µm raises C_gg about 2.7 times, which the coupling and the area must carry.
     - The switch-source strips are the first lever, and L = 0.3 µm is sized as a candidate with its own coupling capacitors.
     - Not built yet: it comes with the resize.
