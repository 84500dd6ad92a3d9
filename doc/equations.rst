Equations
=========

The equation engine (``nenmix/equations.tcl``, namespace ``nenmix::equations``) holds the hand equations the sizer stands on. Each procedure takes named arguments in SI units, and every argument must be a positive finite number, so a zero, a negative value, a missing argument or a word stops the call with an error that names the argument. The mixer equations follow "A 5.2GHz RF Front-End", section III-B, and the LNA equations follow section III-A of the same paper. The small-signal values that go into them (g_m, r_ds, γ, C_gg) come from the gm/ID tables (``doc/tables.rst``) at each device's own bias and corner.

Conversion gain
---------------

``conversion_gain -gm3 -rds1 -rl`` returns the voltage conversion gain as a magnitude, equation 6 of section III-B:

.. math::

   CG = \frac{2}{\pi}\, g_{m3}\, (r_{ds1} \parallel R_L)

The minus sign of the printed equation is the phase of the IF output against the RF input and is dropped. ``decibels`` turns the ratio into 20·log10. The 2/π factor is the fundamental of an abrupt square-wave commutation, so the equation does not include the loss of a finite LO slope, the coupling loss or the IF pole. These are the extensions below.

SSB noise figure
----------------

``noise_factor_ssb`` returns the noise factor of equation 5 of section III-B as printed there, and ``nf_ssb_db`` returns 10·log10 of it:

.. math::

   F_{SSB} = \frac{\alpha}{c^2} + \frac{2(\gamma_3 + r_{g3} g_{m3})\,\alpha\, g_{m3} + \gamma_1 G + 4 r_{g1} G^2 + 1/R_L}{R_S\, c^2\, g_{m3}^2},
   \qquad G = \frac{2 g_{m1} g_{m2}}{g_{m1} + g_{m2}}

The paper takes the equation from a source that is not among the project's references, and it defines only G. The symbols are read as follows.

.. list-table::
   :header-rows: 1
   :widths: 12 10 50 28

   * - symbol
     - argument
     - meaning
     - value taken from
   * - α
     - ``-alpha``
     - Noise-folding factor of the switching quad: the share of the RF pair's noise that the commutation folds into the IF from the harmonics of the LO. It is 1 for abrupt switching. It is the mixer's α, not the LNA's g_m/g_d0.
     - 1, which the sizer uses at every corner.
   * - c
     - ``-c``
     - Conversion coefficient of the commutation, the IF current per unit of RF current. It is 2/π for abrupt switching. It is not the LNA's gate-noise correlation coefficient c = -j0.55.
     - 2/π, as in equation 6.
   * - γ3
     - ``-gamma3``
     - Channel thermal noise coefficient of the RF pair (M3, M6).
     - The tables, as sid_1g_w / (4kT·g_m/W) at the pair's bias.
   * - g_m3
     - ``-gm3``
     - Transconductance of one RF device, in S.
     - The tables at the pair's V_DS, V_SB and current density.
   * - r_g3
     - ``-rg3``
     - Gate resistance of one RF device, in Ω.
     - The sizer's estimate from the poly sheet resistance and the device's fingers (``doc/sizing.rst``).
   * - γ1
     - ``-gamma1``
     - Channel thermal noise coefficient of the switches (M1, M2, M4, M5).
     - The tables at the switch bias at the LO crossing.
   * - g_m1, g_m2
     - ``-gm1``, ``-gm2``
     - Transconductances of the two switches of a pair, in S. At the LO crossing they are equal and G equals each of them.
     - The tables at the crossing, where each switch carries half the branch current.
   * - r_g1
     - ``-rg1``
     - Gate resistance of one switch, in Ω.
     - As r_g3.
   * - R_L
     - ``-rl``
     - Load resistance of one IF output, in Ω.
     - The sizing dict.
   * - R_S
     - ``-rs``
     - Source resistance of the RF input, in Ω.
     - The specification's 50 Ω differential source (``source_ohm`` of ``design/mixer.tcl``).

Every term inside the bracket of the numerator has the unit of a conductance (S), and R_S·g_m3² has the same unit, so the fraction is dimensionless. The factor 4 on r_g1·G² is taken as printed. No term of the equation was changed, because the cited source could not be read here.

``dsb_from_ssb`` gives the DSB noise figure from the SSB one. With equal conversion gain in both sidebands the DSB signal is twice as large against the same output noise, so NF_DSB = NF_SSB - 10·log10 2 = NF_SSB - 3.01 dB. It fails for an SSB figure under 3.01 dB, which would give a noise factor under 1.

LNA noise factor
----------------

``lna_q -omega0 -cgs -rs`` is equation 2 of section III-A, Q_in = 1/(2·ω0·C_gs·R_s). ``lna_noise_factor`` is equation 1:

.. math::

   F = 1 + \frac{\omega_0}{\omega_T}\, \frac{\gamma}{2\alpha Q}\, \left\{1 - 2|c|\chi_d + (4Q^2 + 1)\chi_d^2\right\},
   \qquad \chi_d = \alpha\sqrt{\delta / 5\gamma}

Here α is the LNA device's g_m/g_d0, δ the gate-noise coefficient, and c the gate-noise correlation coefficient, whose magnitude defaults to 0.55 for c = -j0.55. The printed equation has a Y in place of γ in the first fraction, which is read as γ because no Y is defined there. The mixer has no LNA of its own, so this function is a library function for the receiver's front end and is not used by the sizer.

Extensions
----------

These terms are not in the paper's equations and are kept as separate procedures, so that the sizer can show each one on its own.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - procedure
     - what it returns
   * - ``switch_flicker -current -amplitude -density``
     - The output current noise density of a switching pair, (2/π·I/A_LO)² times the pair's differential gate noise density, after Darabi and Abidi. I is the pair's current in A, A_LO the peak differential LO amplitude in V, and the density is in V²/Hz.
   * - ``coupling_ratio -frequency -capacitor -load -bias -source``
     - The magnitude of the gate voltage over the source EMF for a coupling capacitor from a source resistance into the gate capacitance, with the bias resistor to an AC ground.
   * - ``if_pole -resistance -capacitance``
     - The IF pole 1/(2π·R·C) of the load and the IF node capacitance.
   * - ``pole_loss -frequency -pole``
     - The magnitude of a single pole at the IF, 1/√(1 + (f/f_p)²).

Tests
-----

``tests/equations.test`` compares every procedure at one point with a hand calculation whose inputs and intermediate numbers are written out in the test, and checks that a zero, a negative, a non-numeric and a missing argument each fail with the argument's name in the error. Every case passed in the CI run of commit 84db48f.
