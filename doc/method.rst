Method notes
============

The couple stage gives you, for each cell, net, edge and aggressor, the effective capacitance Ceff at which the cell driving its net with the coupling capacitor grounded reproduces the delay of the coupled net. It follows the decoupling approximation of "Miller Factor for Gate-Level Coupling Delay Calculation" (Chen, Kirkpatrick and Keutzer), with the start correction of its Section 4. These notes describe the nets, the decks, the solve, the classes and the reference runs that judge them, with the figures of named runs, and then the same for victims with several aggressors and for nets driven by cells and solved together.

Nets and points
---------------

Each cell drives its A to X arc, with a 100 ps input slew (20% to 80%), into a family of lumped nets, and one ideal ramp drives the aggressor. The aggressor's slew, like the input's, is its 20% to 80% time, so its ramp runs from rail to rail in the slew / 0.6. ``studies/nets.tcl`` builds every net from the kit's wire data: the sheet resistance and minimum width and spacing of met2 and met3 from the Magic technology file, and the coupling and ground capacitance per um over the substrate from the kit's OpenRCX rules, at minimum and at twice minimum spacing. A net of length L has

::

    Rv = sheet / width * L,   Cx = coupling * L,   Cv = (ground + coupling) * L

because its second neighbour is quiet and couples to ground. nets-2.1 and nets-2.2 check one met2 and one met3 net against this calculation from the kit's numbers. Every net lies at Cx / (Cv + Cx) of 0.465 to 0.481. Each family is clipped so that Cv + 3 Cx stays within the load at which the cell's output slew reaches 1.5 ns at ss_100C_1v60 (396.2 fF for lpflow_isobufsrc_8 and 415.3 fF for lpflow_clkbufkapwr_4, both on the rising output), which limits the nets to 879 um to 1264 um by layer and spacing.

An arrival u places the aggressor's 50% crossing at d0 + u T after the input's 50% crossing, where d0 and T are the far node's delay and 20% to 80% transition with the aggressor quiet (the F sweep at Cv + Cx). Both directions are run at every arrival and slew.

.. list-table::
   :header-rows: 1

   * - set
     - nets
     - aggressor slews
     - arrivals
     - runs in
   * - development
     - seven at fixed lengths: met2 minimum spacing 250, 500 and 850 um, met2 double 1100 um, met3 minimum 400 and 800 um, met3 double 650 um
     - 40, 150 and 500 ps
     - 17, from -1.5 to +1.5 in steps of 0.1875
     - ``make studies``
   * - validation
     - four per cell, one on each layer and spacing, drawn with seed 7211 (lpflow_isobufsrc_8) or 7223 (lpflow_clkbufkapwr_4) from 200 um to the longest net of the layer and spacing, none equal to a development net
     - two per cell drawn from 60 to 400 ps with the same seed (371 and 141 ps; 244 and 333 ps)
     - 12 drawn with the same seed, none within 0.02 of a development arrival
     - ``make studies``
   * - CI
     - the validation net with the largest Rv Cx (v2, met2 at double spacing, of both cells)
     - the two validation slews
     - the first 8 validation arrivals
     - ``make datasheet`` and ``make check``

Decks
-----

Every simulation is a filled template from ``templates/``, run as its own ngspice session with one thread.

.. list-table::
   :header-rows: 1

   * - deck
     - what it runs
     - what it gives
   * - sizing
     - seven pin loads from 50 fF to 1.2 pF
     - the load at which the output slew reaches 1.5 ns, and the drive resistance (the largest slew / (ln 4 C) over the loads)
   * - hold
     - a DC sweep of a test current into X before each edge
     - the driver's holding resistance at each rail; the rail before the other edge is the far rail of this one
   * - F
     - Rv into a grounded far-end C, over 41 uniform points from 1 fF to the largest charge bound of the 20%, 50% and 80% thresholds, plus Cv, Cv + Cx, Cv + 2 Cx and Cv + 3 Cx; one session per cell, edge and Rv over the union of its nets' grids
     - the far node's 20%, 50% and 80% crossings at each C, and the extrapolated start
   * - coupled
     - a quiet run, then one run per arrival, for one slew and direction
     - the start offset at ts0, the first and last crossing of each threshold
   * - final
     - Rv into each converged Ceff, corrected and plain
     - the decoupled delays that are written

The stage stops if a net asks for Cv + 3 Cx beyond the sizing load, and it checks that each coupled deck's quiet delay agrees with F at Cv + Cx within 0.2% or 0.2 ps. Every session's stop and maximum step come from its slews and its largest time constant. A deck whose transient asks for more than 200,000 points (TSTOP over TSTEP) is refused before ngspice starts, so a runaway window fails at once with the deck's name.

The Miller factor and the start term
------------------------------------

The victim's start ts is extrapolated from its 20% and 80% crossings in F as a straight ramp, and tth is its 50% crossing. The Miller factor is beta = dVa / dVv, where dVa is the aggressor's change over [ts, tth] and dVv the victim's change from its rail to 50%. The decoupled net replaces Cx by (1 - beta) Cx. The charge equation bounds 1 - beta to [-1, 3] at a 50% threshold, so Ceff lies in [Cv - Cx, Cv + 3 Cx], never below 1 fF.

An aggressor that moves before ts couples charge onto the victim while the driver still holds its rail. The paper's Section 4 models this with the holding resistance plus Rv against Cv + Cx, driven through Cx by the aggressor's ramp, which gives the victim's offset V0 at ts. That charge is not asked of the driver, so each case solves

::

    Ceff = Cv + (1 - beta) Cx - (Cv + Cx) V0 / dVv

The CSV gives ``beta``, ``one_minus_beta`` with its bounds, ``start_offset_mv`` (V0) and ``start_term_ff`` (the last term). Every case is also solved without the start term, which is the plain decoupling approximation, and its Ceff, simulated delay and error are written beside the corrected ones. The model is checked against a linear ngspice circuit in couple-4.1.

Solvers
-------

The fixed point and Newton-Raphson both start at Cmax and stay on the bracket [Cmin, Cmax]. Both stop when the residual is below 1e-5 C, and the fixed point must reach Newton-Raphson's Ceff within 0.1%. Newton-Raphson takes g' by central difference over 0.5% of C, and its Ceff is the one written. Before solving, f is scanned over the F grid inside the bracket, and a case whose f changes sign more than once goes to its own class.

The fixed point is the paper's map under-relaxed, C + w (g(C) - C), with w starting at 1, halved each time the residual changes sign and doubled back toward 1, never past it, once the residual has kept its sign for two steps. The plain update C = g(C) swings ever wider round a root where g' lies below -1, which fast same-direction aggressors give (g' of -1.2 to -2.3 on the CI nets). Each halving moves the step's gain 1 + w (g' - 1) halfway to 1, so after a few the gain lies between 0 and 1 and the iterate closes on the root from one side. The factor comes from the signs of the residuals alone and takes nothing from Newton-Raphson. Where g' lies just below +1 the residual never changes sign, and the fixed point can still stop at its 60 iterations short of the root. The CSV gives the last factor as ``fp_relaxation``, both iteration counts, g' at the root as ``slope`` and the fixed point's disagreement as ``agreement_pct``.

Newton-Raphson keeps a bracket around the root and bisects when its step would leave it. On the first release's nets (Cv 150 fF, Cx 40 fF) a fast same-direction aggressor lay wholly inside [ts, tth] at every load, so the factor sat on its lower bound, g was flat at Cmin and the root lay exactly on the bracket's lower end. Every Newton step then landed on Cmin, was taken as leaving the bracket, and was replaced by a bisection, so the solve took 18 iterations (five development cases with 40 ps same-direction aggressors, against a median of 1 to 2, in ``bin/elcouple datasheet`` at commit c999c5f). A step that reaches a bracket end where f is already within the stop now takes that end. Replayed through the changed solver, those 600 solves took at most 7 iterations and no root moved by more than 1e-5 of itself. miller-13.1 holds the case.

Classes
-------

A delay calculator that uses the method has no coupled run to consult, so each point's class is decided from its inputs and the decoupled model alone, before any coupled result is read. The rules are tried in this order.

.. list-table::
   :header-rows: 1

   * - class
     - rule, from the model
     - treatment
   * - overswing
     - a driven neighbour (a net of a driver study) moves by more than VDD between ts and tth at the root, which the charge bounds of 1 - beta exclude; ideal-ramp aggressors never reach it
     - not written; its factors are counted apart from the bound count
   * - non-zero initial voltage
     - the Section 4 glitch offset at the decoupled start, at the root, exceeds 3.5% of VDD
     - not written; listed with its worst validation error
   * - several roots
     - f changes sign more than once over the F grid inside the bracket
     - not written; listed
   * - recrossing
     - the recrossing model leaves the victim less than 10% of VDD from its threshold after tth, or brings it back across
     - not written; listed
   * - overlap
     - the aggressor's ramp ends at a place p in [-1, 0.9) of the decoupled window, where p = (t_end - ts) / (tth - ts) at the root
     - not written; listed
   * - quiet
     - none of the above
     - written and gated

The recrossing model takes the decoupled waveform at the root past tth as an exponential toward the far rail through its 50% and second slew crossings in F, and adds the glitch that the aggressor's change after tth couples through the driver holding the far rail (the Section 4 circuit with the far rail's holding resistance plus Rv against Cv + Cx). An aggressor moving with the victim cannot bring it back. The rule exists because a late opposite aggressor that starts after tth at every C in the bracket gives G = 0, one root and no start offset: on lpflow_clkbufkapwr_4 rising into Rv 700 ohm, Cv 110 fF and Cx 90 fF with a falling 80 ps aggressor at u = 0.7, the decoupled delay is 510.6 ps while the coupled far node dips below 50% and crosses again at 1055.1 ps (-51.6%). classes-4.1 to classes-4.3 run that case in ngspice: the model puts it in the recrossing class with a negative margin, and the coupled run recorded beside it crosses 50% twice.

The coupled run's own class (a start more than 5% of VDD off the rail at ts0, or a threshold crossed more than once) is written beside the model's as ``measured_class``, and each report counts where the two differ. It never chooses which points are judged.

The sign-off bench
------------------

``signoff/coupled_bench.tcl`` judges what was written. It runs on the models and netlist that ``signoff`` supplies, so none of its decks come from the datasheet's cache. For every net in the written CSV it sizes both edges, measures the holding resistance at both rails and sweeps F again, decides each point's class from that model alone, and runs fresh coupled decks at the written validation arrivals. Before it simulates, it holds the written cases and the couple stage's record to the study's CI plan, and afterwards it counts every case whose class, from its own model or as written, differs from the study's committed class list. A quiet point is judged on its written value, or on the couple stage's recorded value where the views withheld it, and such withheld points are counted and held to 0 unless ``signoff/pending`` lists their cell, corner and edge as left out, in which case they are judged apart and printed as their own figure. Every written value is held to its bound whatever class the bench gives it, so a miss shows as a value and a planted fault is caught by value. Its deck builder and crossing measurement are the product's, so they are checked against a hand-written coupled testbench (``tests/cases/coupled/``) for lpflow_clkbufkapwr_4 on Rv 700 ohm, Cv 110 fF and Cx 90 fF: four cases at one arrival, in which both opposite cases recross 50%. The product's last-crossing delays match the hand-written deck within 0.5 ps (testbench-2.1 to testbench-4.2).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
   * - worst error over its bound, of every quiet-class point and every written value
     - at most 1
   * - quiet-class points with no decoupled value to judge
     - 0
   * - quiet-class points that each edge's gate judges
     - at least 1
   * - cases whose 1 - beta at the root lies outside its charge bounds
     - 0
   * - cases whose f has no root in [Cmin, Cmax]
     - 0
   * - largest disagreement between converged solvers
     - at most 0.1%

The bench also prints the share and worst error of each class, of each edge and of each validation net, the count of points whose fresh class differs from the written one, the count where the fresh coupled run's own class differs from the model's, and the plain approximation's worst quiet error.

How the settings were chosen
----------------------------

Every rule of the classes was chosen on the development nets alone, with the validation nets not yet run. The start limit of 5%, the several-roots rule and a recrossing rule on the sign of the margin were tried first. On the development nets the quiet class then missed its bound in three places, and each was traced to a quantity of the model:

* Late opposite aggressors that the coupled run turned back across 50% (up to -61%) mostly had a negative margin in the model, but some kept up to 7.8% of VDD above the threshold, so the recrossing rule takes a guard of 10% of VDD.
* Aggressors that end inside the victim's window, before tth, missed by up to 21% (same direction, ending early) and 16% (opposite), and the misses stopped where the aggressor ended at 0.9 of the window or more than one window before ts, so that region is the overlap class.
* On lpflow_isobufsrc_8 rising, the glitch model's start offset was about half the coupled run's (4.2% against 8.7% of VDD on d5 with a 150 ps same-direction aggressor at u = -0.75, an error of 8.5%), so the quiet class stops at a model offset of 3.5% of VDD.

With these rules the worst quiet error over the development nets was 0.58, 0.53, 0.53 and 0.62 of the bound (rise and fall of lpflow_isobufsrc_8, then of lpflow_clkbufkapwr_4), and the settings were fixed.

The validation draw of the first release (seeds 8101 and 4102, slews of 80 and 300 ps) had been seen by an early probe, and its slews were also run once on a temporary net while the rules were explored, so a new draw (seeds 6211 and 6223) first judged commit e6f3c2a, where its worst quiet error was 0.69 of the bound. A review of that commit then found that the recrossing margin was sampled on a uniform time grid that could miss the aggressor's end, where the glitch peaks, so the margin now samples it too. That moved one or two development points a cell and edge out of the quiet class and changed no worst error there, but it changes the model after that draw was run, so the validation nets, slews and arrivals were drawn once more, with seeds 7211 and 7223 and one net on each layer and spacing. That draw first judged commit 2164413, and the study files record it.

Results
-------

The figures below come from ``make studies`` on a clone of commit 2164413 (2026-12-20), over every development and validation net. Later runs at commits 2c2f767, ffc9a94 and 54bc8e1, and on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee, gave the same figures, apart from the solvers' in the last, and ``samples/studies/`` holds the reports of the last.

.. list-table:: Validation points over the four validation nets of each cell
   :header-rows: 1

   * - cell
     - edge
     - quiet
     - non-zero start
     - recrossing
     - overlap
     - worst quiet error
     - worst quiet error, plain
     - worst error over bound
   * - lpflow_isobufsrc_8
     - rise
     - 60 of 192
     - 61
     - 34
     - 37
     - 3.31%
     - 6.76%
     - 0.66
   * - lpflow_isobufsrc_8
     - fall
     - 13 of 192
     - 164
     - 14
     - 1
     - 0.47%
     - 1.92%
     - 0.09
   * - lpflow_clkbufkapwr_4
     - rise
     - 63 of 192
     - 94
     - 31
     - 4
     - -2.51%
     - 5.45%
     - 0.50
   * - lpflow_clkbufkapwr_4
     - fall
     - 41 of 192
     - 122
     - 27
     - 2
     - 0.46%
     - 2.82%
     - 0.09

No validation point had several roots. The worst validation errors of the classes that are not gated were 11.1% and 15.3% (non-zero start), -45.8% and -32.2% (recrossing) and 10.1% and 3.8% (overlap), for lpflow_isobufsrc_8 and lpflow_clkbufkapwr_4 in turn. Of the quiet validation points, 52 of 60 and 11 of 13 (lpflow_isobufsrc_8, rise and fall) and 29 of 63 and 20 of 41 (lpflow_clkbufkapwr_4) lie where the quiet-aggressor load Cv + Cx misses the bound, so those test the coupling and the rest would pass with any factor near 1. The model's class differed from the coupled run's own class on 120 of 384 validation points of lpflow_isobufsrc_8 and 86 of 384 of lpflow_clkbufkapwr_4, counting every overlap point as a difference because the coupled run has no such class.

The validity of the method by net region, over the validation points of both edges, is below. Every net lies at Cx / (Cv + Cx) of 0.465 to 0.481, so the table is split by Rv Cx over the aggressor slew. Errors are the worst in size, with their sign.

.. list-table:: Validity by region, validation points of lpflow_isobufsrc_8
   :header-rows: 1

   * - Rv Cx / slew
     - class
     - points
     - plain
     - with start term
     - 0X
     - 1X
     - 2X
   * - below 0.1
     - quiet
     - 45
     - 6.76%
     - 3.31%
     - -60.7%
     - 47.2%
     - 97.1%
   * - below 0.1
     - non-zero start
     - 144
     - 21.4%
     - 11.1%
     - -58.9%
     - 105.8%
     - 175.6%
   * - below 0.1
     - recrossing
     - 26
     - -4.38%
     - -2.02%
     - -59.6%
     - -38.8%
     - 33.9%
   * - below 0.1
     - overlap
     - 25
     - 14.4%
     - 10.1%
     - -60.8%
     - -40.6%
     - 47.8%
   * - 0.1 to 0.3
     - quiet
     - 15
     - 0.48%
     - 0.48%
     - -32.4%
     - 45.6%
     - 92.6%
   * - 0.1 to 0.3
     - non-zero start
     - 61
     - 25.9%
     - 4.65%
     - -56.7%
     - 89.7%
     - 151.1%
   * - 0.1 to 0.3
     - recrossing
     - 14
     - -2.51%
     - -2.51%
     - -59.6%
     - -39.2%
     - 32.3%
   * - 0.1 to 0.3
     - overlap
     - 6
     - 2.17%
     - 2.94%
     - -59.1%
     - -39.4%
     - -19.8%
   * - 0.3 to 1
     - quiet
     - 13
     - 0.62%
     - 0.62%
     - -33.5%
     - 50.0%
     - 100.1%
   * - 0.3 to 1
     - non-zero start
     - 20
     - 35.5%
     - 7.63%
     - -57.5%
     - 111.7%
     - 182.5%
   * - 0.3 to 1
     - recrossing
     - 8
     - -45.8%
     - -45.8%
     - -64.0%
     - -45.8%
     - 33.4%
   * - 0.3 to 1
     - overlap
     - 7
     - 2.92%
     - 5.90%
     - -60.3%
     - -40.3%
     - -20.3%

.. list-table:: Validity by region, validation points of lpflow_clkbufkapwr_4
   :header-rows: 1

   * - Rv Cx / slew
     - class
     - points
     - plain
     - with start term
     - 0X
     - 1X
     - 2X
   * - below 0.1
     - quiet
     - 67
     - 5.45%
     - 2.06%
     - -63.8%
     - 50.3%
     - 104.9%
   * - below 0.1
     - non-zero start
     - 172
     - 56.4%
     - 15.3%
     - -59.3%
     - 88.4%
     - 156.8%
   * - below 0.1
     - recrossing
     - 46
     - -20.7%
     - -20.7%
     - -64.7%
     - -44.5%
     - 36.3%
   * - below 0.1
     - overlap
     - 3
     - 2.68%
     - 2.68%
     - -62.2%
     - -40.5%
     - -18.9%
   * - 0.1 to 0.3
     - quiet
     - 37
     - -2.51%
     - -2.51%
     - -63.3%
     - 52.7%
     - 107.0%
   * - 0.1 to 0.3
     - non-zero start
     - 44
     - 57.2%
     - 10.6%
     - -57.9%
     - 97.9%
     - 168.3%
   * - 0.1 to 0.3
     - recrossing
     - 12
     - -32.2%
     - -32.2%
     - -64.8%
     - -45.3%
     - 35.6%
   * - 0.1 to 0.3
     - overlap
     - 3
     - 3.75%
     - 3.75%
     - -61.0%
     - -39.4%
     - -17.9%

The validation nets reach Rv Cx over the slew of 0.38 on lpflow_isobufsrc_8 and 0.28 on lpflow_clkbufkapwr_4, against 2.16 on the development nets, so the gate says nothing beyond those values, and ``signoff/pending`` says so. The reports in ``samples/studies/`` give the same table for the development points.

Over all 3,624 cases of the run, no 1 - beta lay outside its bounds and no case lay outside the bracket, with or without the start term. In the run on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee, the fixed point converged on all but one of the 4,392 cases of the two cells at the delay threshold, and the largest disagreement with Newton-Raphson where it converged was 0.0051%. The one left at its 60 iterations is a development case of the recrossing class, lpflow_clkbufkapwr_4 falling on d6 (point 10, 150 ps opposite), with g' of +0.92. Newton-Raphson took at most 6 iterations.

The CI run, ``make check`` on a clean clone of commit 69b16f6 pinned to two cores, judged the CI nets (v2 of each cell, 64 points each): the worst quiet error was 0.11 of the bound on lpflow_isobufsrc_8 and 0.13 on lpflow_clkbufkapwr_4, and ``signoff`` caught each planted fault by value.

.. list-table:: Planted faults, caught on the CI nets
   :header-rows: 1

   * - fault
     - cell
     - caught by
     - value
   * - the aggressor's change has its sign flipped
     - lpflow_isobufsrc_8
     - worst error over bound
     - 20.44
   * - the delay factor taken at the slew threshold
     - lpflow_isobufsrc_8
     - worst error over bound
     - 3.89
   * - the same-direction start term four times too large
     - lpflow_isobufsrc_8
     - cases outside the bracket
     - 11
   * - the aggressor's change has its sign flipped
     - lpflow_clkbufkapwr_4
     - worst error over bound
     - 8.86

The three later cells
---------------------

lpflow_inputiso1p_1, lpflow_isobufsrckapwr_16 and lpflow_lsbuf_lh_isowell_4 run through the same families, classes, gate and bench, with the class rules above left as they were. Each isolation cell holds SLEEP at 0 V, which passes A, and every rail has its own source in the deck. lpflow_isobufsrckapwr_16 takes its output stage from KAPWR and its A stage from VPWR. The level shifter is simulated from a Magic extraction of the kit's GDS, because the kit's SPICE netlist leaves its output between the rails, and it runs at tt_025C_1v80_lowlv_1v20 with LOWLVPWR at 1.2 V, its input threshold at 50% of LOWLVPWR and its output thresholds at shares of VPWR (the README, section Level shifter).

The sizing rule sets very different families. lpflow_inputiso1p_1 reaches its 1.5 ns slew at 104.0 fF at ss_100C_1v60, so its nets run from 200 um to at most 316 um and its development nets are short ones of 205 um to 300 um. lpflow_isobufsrckapwr_16 stays below the slew at the largest sizing load (1.2 pF), so its nets run to 2 mm and its development nets span 300 um to 1900 um. The level shifter clips at 415.3 fF, as lpflow_clkbufkapwr_4 does, and takes the same development nets as the first two cells. Each validation draw was made after the rules were fixed, with seeds 7231, 7241 and 7251.

The development nets of the three cells were run first, to check that the rules carry over. Their worst quiet errors were 0.63 and 0.06 of the bound (lpflow_inputiso1p_1, rise and fall), 0.76 and 0.61 (lpflow_isobufsrckapwr_16) and 0.51 and 0.09 (the level shifter), so nothing was changed. The validation nets were then run once on the working tree that became commit 8645a1c, and ``make studies`` on a clone of that commit ran them again with the same figures. ``make studies`` on a clone of commit 54bc8e1, whose final runs also hold the slews' loads and so run to a later stop, moved the worst falling error of lpflow_isobufsrckapwr_16 from 1.158% to 1.165% and changed no other figure of the table below. That second run made the table below, and a run on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee, which gave the same figures, made the reports in ``samples/studies/``:

.. list-table:: Validation points of the three later cells, shares of each class
   :header-rows: 1

   * - cell
     - edge
     - quiet
     - non-zero start
     - several
     - recrossing
     - overlap
     - quiet worst error
     - over bound
   * - lpflow_inputiso1p_1
     - rise
     - 55.7%
     - 15.1%
     - 2.1%
     - 7.3%
     - 19.8%
     - -3.17%
     - 0.63
   * - lpflow_inputiso1p_1
     - fall
     - 53.6%
     - 33.3%
     - 0%
     - 10.4%
     - 2.6%
     - 0.28%
     - 0.06
   * - lpflow_isobufsrckapwr_16
     - rise
     - 37.5%
     - 37.5%
     - 0%
     - 25.0%
     - 0%
     - 0.97%
     - 0.19
   * - lpflow_isobufsrckapwr_16
     - fall
     - 35.9%
     - 38.0%
     - 0%
     - 26.0%
     - 0%
     - 1.16%
     - 0.23
   * - lpflow_lsbuf_lh_isowell_4
     - rise
     - 50.0%
     - 16.7%
     - 2.6%
     - 19.8%
     - 10.9%
     - 1.27%
     - 0.25
   * - lpflow_lsbuf_lh_isowell_4
     - fall
     - 35.9%
     - 40.6%
     - 0.5%
     - 18.2%
     - 4.7%
     - -2.83%
     - 0.57

Each edge has 192 validation points. Every validation net of the three cells passed, so each cell's CI net is written. On lpflow_isobufsrckapwr_16 the quiet-aggressor load Cv + Cx misses the bound at only 5 of 72 and 5 of 69 quiet points, against 14 to 32 on the other two cells, so the gate of the drive-16 cell judges little coupling on these nets. The worst errors of the classes that are not gated stand in ``signoff/pending``, and ``samples/studies/`` holds the three reports.

Several aggressors on one victim
--------------------------------

A victim of the aggressor studies (``studies/CELL.aggressors``) has switching neighbours on both sides at its own spacing (``left`` and ``right``), and on three-aggressor victims also a wire across it on the other routing layer (``above`` for a met2 victim, ``below`` for a met3 victim). Every neighbour switches, so Cv is the ground term of the kit's table alone and each side neighbour carries the table's coupling times the length. The wire across couples through the ground that its layer adds to the victim: the ground of the kit's table with that layer present (``Metal 3 UNDER 4`` for met2, ``Metal 4 OVER 3`` for met3) less the ground over the substrate, times the length. nets-7.2 and nets-7.3 check one met2 and one met3 victim against this calculation. With no quiet neighbour, Cx / (Cv + sum of Cx) lies between 0.93 and 0.96, and the reach of a victim is the length at which Cv + 3 times the sum of its Cx meets the cell's clip.

Each cell has four development victims at fixed lengths (e1 met2 minimum spacing and e2 met3 minimum spacing with two aggressors, e3 met2 minimum and e4 met3 double spacing with three) and four validation victims drawn with the cell's validation seed (w1 and w2 with two aggressors on met2 and met3, w3 and w4 with three), each with 24 cases. A case draws, for each aggressor on its own, an arrival of -1.5 to 1.5 victim transition times, a slew of 40 to 500 ps and a direction, so the cases hold aggressors that add and aggressors that cancel. CI runs the two-aggressor validation victim with the largest Rv times the sum of Cx, at its first 12 cases.

The map sums one term per aggressor and one glitch per aggressor, each with the sign of its own direction:

    g(C) = Cv + sum over i of (1 - beta_i) Cx_i - (Cv + sum of Cx) V0 / dVv

where V0 is the sum of the glitch model's offsets at ts, each through the holding resistance plus Rv against the whole node. The bracket comes from the sum of Cx, and each 1 - beta_i is held to its own charge bounds. The classes are the one-aggressor rules applied to the sum: the start guard reads the summed offset, the recrossing margin adds the change after tth of every aggressor that still moves once one moves against the victim, and a point is in the overlap class when any aggressor ends in the overlap part of the window. The reference deck (``templates/aggressors.sp``) runs a quiet run and then up to 12 cases of one victim and edge, each setting every aggressor's ramp at once. aggressors-4.1 checks it against a hand-written testbench at one case (two aggressors on lpflow_clkbufkapwr_4 rising, one with and one against the victim), where the two agree within 0.5 ps.

No setting was chosen for several aggressors: the one-aggressor rules and guards apply unchanged. The first 12 validation cases of each CI victim were run once in development of the stage, before the development cases, and nothing was changed after.

Nets driven by cells
--------------------

The driver studies (``studies/drivers.study``) place nets side by side on met2 at minimum spacing, each driven by one of the built cells through its own wire. The study ``pair`` holds two nets of 840 um (lpflow_isobufsrc_8 and lpflow_clkbufkapwr_4), and ``row4`` four nets of 560 um driven by the two cells in turn. A net on the outside of a study has a quiet grounded neighbour, whose coupling counts in Cv, and each pair of adjacent nets is coupled by the kit's coupling times the length. A case draws each net's output edge and its input skew (0 for n1, -600 to 600 ps for the others).

Each net has one Ceff. The aggressor that net i sees from net j is net j's own decoupled waveform: its F sweep also measures the 5, 10, 20, 50, 80, 90 and 95% crossings, which are interpolated at Ceff of net j and shifted by the skew. Before its 5% crossing the waveform runs back to its rail along the line through its first two crossings, and past its 95% crossing it follows an RC tail through its last two. A ramp through the start and the 50% crossing would reach the rail far too early. drivers-5.1 and drivers-5.2 hold this against ngspice for lpflow_clkbufkapwr_4 driving Rv 700 ohm into 200 fF:

.. list-table::
   :header-rows: 1

   * - after the input's 50% crossing
     - simulated
     - crossing table
     - ramp through the start and 50%
   * - 0.5 ns
     - 0.880 V
     - 0.878 V
     - 0.880 V
   * - 1.0 ns
     - 1.528 V
     - 1.513 V
     - 1.800 V (at the rail from 978.5 ps)
   * - 1.5 ns
     - 1.731 V
     - 1.729 V
     - 1.800 V

A neighbour is driven through its own wire, so it does not hold its level while the victim moves. Until the neighbour starts its own edge, its waveform therefore also carries the glitch that its own neighbours' decoupled waveforms (the victim's among them) put on it, through its driver's holding resistance before its edge plus its Rv, against its Cv plus the sum of its Cx. That is the circuit of the paper's Section 4, applied to the neighbour. Only their change before the neighbour's start is taken, because from then on the neighbour's own waveform, at a Ceff that already holds their pull, takes over. A neighbour's change over the victim's window is never clipped. Where it exceeds one swing, the charge bounds do not hold, and the net takes the overswing class. On every case of both driver studies, development and validation, the largest change was 0.995 of VDD (working tree of this change, base de60c39).

The map of every net is evaluated at once, with each net's g held to its bracket, so a net whose start term lifts g past Cmax rests there while the others converge, and is reported outside the model. The fixed point updates every net from the last iterate, each under-relaxed as a single net is, with a factor of its own taken from its own residuals. The doubling matters most here, because swings that a neighbour causes also halve a net's factor, which would otherwise stay far below what the net needs. The count of two steps was the first one tried on the development cases of both driver studies, where every case converged, and it was kept. Newton-Raphson solves all nets together with a Jacobian of forward differences (0.5% of each Ceff, toward the inside of its bracket), and halves a step that does not reduce the largest relative residual, up to ten times. Where ten halvings do not help, because a kink of the piecewise-linear g leaves the step no descent, it takes the plain update for that iteration. Both start from every net's Cv plus the sum of its Cx and stop when every residual is below 1e-5 of its Ceff. The fixed point stops unconverged after 60 iterations. Newton-Raphson, where it does not converge in 20, starts once more from every net's Cmax, and the iterations of both starts are counted, so its limit is 40.

Each net is then decided from the model with its neighbours held at the Newton-Raphson solution: the summed start offset, the roots of its own f, the recrossing margin and where each neighbour reaches 95% in its window. A net also joins the non-zero start class when its factor from one neighbour is 0.1 or more in size and that neighbour starts its own edge before the net's threshold crossing with a model offset above 3.5% of VDD, because a neighbour's waveform from its table starts at the rail. The decoupled delay of each net is simulated once more at its Ceff.

The reference deck (``templates/drivers.sp``) holds every driver cell, every wire and every coupling, and sets every input at once for up to four cases. drivers-4.1 checks it against a hand-written testbench at one case of the pair, where both nets agree within 0.5 ps (262.70 against 262.67 ps, and 688.30 against 688.26 ps). The gate is held per study, corner and edge over the quiet validation points of every net, and each net's worst error is reported on its own.

The settings were chosen on the development cases (seed 7331), first 16 of the pair and 12 of the row:

* With each neighbour taken at its own decoupled waveform alone, the quiet class missed by +5% to +15%, because a quiet neighbour behind 750 ohm does not hold its rail. On one pair case, net n1 fell at 262.8 ps with n2 still at rest, while the decoupled delay at Cv + Cx was 284.7 ps. The glitch on each neighbour brought the median quiet error to 0.4%.
* Newton-Raphson started at Cmax stalled on two row4 cases, at a point where no step along its direction reduced the largest residual. Started at Cv plus the sum of Cx, it converged on every development case.
* Two quiet points of row4 recrossed in the coupled run (-40% and -48%), where a neighbour's RC tail held the victim near 50% for about 200 ps while the model kept a margin of 13.7% and 10.1% of VDD. The recrossing guard of these studies is therefore 15% of VDD. The worst quiet error over the development cases was then -4.5%.

The validation cases first drawn (seed 7341) had been run at CI scope before these settings were chosen, so they were drawn again with seed 7343. That draw judged commit 29aa6e6 at CI scope and failed: on three pair cases both nets switched within 60 ps of each other in one direction, the glitch added to a neighbour that was already switching counted the victim's pull twice, and the quiet class missed by up to -19.6%. No development case had held such a pair. The development cases were then drawn to 48 for the pair and 24 for the row (the same seed), and on them:

* the glitch on a neighbour was cut at the neighbour's own start, which brought the nets switching together to within 1% on the development cases;
* g was held to each net's bracket, after eight cases ended with Newton-Raphson unconverged, most with one net pinned at Cmax; the plain update was taken where halving found no descent; and Newton-Raphson starts again from Cmax where it does not converge, which it needed on one pair case (23 iterations over both starts), after which it converged on every development case;
* a net leaning on a neighbour that starts off its rail was put in the non-zero start class, after two quiet points of row4 missed by +7.4% and +6.2% where such a neighbour (20.6% and 7.8% of VDD off its rail) moved in their window.

The worst quiet error over those development cases was then -0.92% on the pair and -2.89% on the row. The validation cases were drawn a third time, with seed 7345, and the study file records all three draws.

The simple iteration does not converge on every case of such strongly coupled nets, as the paper reports for its two- and four-net studies. Such a case is reported with both results, and only Newton-Raphson's Ceff is written.

Results of several aggressors and driven nets
---------------------------------------------

The figures below come from ``make studies`` on a clone of commit 2c2f767 (2026-12-21). A run on a clone of commit ffc9a94 gave the same figures and added the replaced draws and the worst error of each class. Runs on a clone of commit 54bc8e1 and on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee gave the same figures again, apart from the solvers' in the last, and ``samples/studies/`` holds the reports of the last (``CELL.aggressors`` and ``drivers``).

Several aggressors, over the four validation victims of each cell (96 cases of each edge):

.. list-table::
   :header-rows: 1

   * - cell
     - edge
     - quiet points
     - worst quiet error
     - error over bound
     - worst, plain
     - non-zero start
     - recrossing
     - overlap
   * - lpflow_isobufsrc_8
     - rise
     - 11
     - 6.45% (w2)
     - 1.29, a miss
     - 9.38%
     - 28
     - 48
     - 9
   * - lpflow_isobufsrc_8
     - fall
     - 3
     - 0.34%
     - 0.07
     - 1.22%
     - 67
     - 26
     - 0
   * - lpflow_clkbufkapwr_4
     - rise
     - 7
     - 0.37%
     - 0.07
     - 1.58%
     - 60
     - 26
     - 3
   * - lpflow_clkbufkapwr_4
     - fall
     - 4
     - 0.14%
     - 0.03
     - 1.11%
     - 69
     - 21
     - 2

No case had several roots. With every neighbour switching, most points fall in the non-zero start class. The miss on lpflow_isobufsrc_8 rising lies on victim w2, a short met3 net (Rv 69 ohm), where two same-direction aggressors before the start leave the glitch model at 1.8% to 2.9% of VDD while the coupled runs start 2.8% to 6.3% off the rail (the four quiet points above 0.6 of the bound). It is the weakness of the holding resistance that ``plan:glitch-resistance`` names, summed over two aggressors. That cell and edge is left out of the written views and listed in ``signoff/pending``. The CI victim w1 of that cell passes. Over all 768 cases no 1 - beta lay outside its bounds and no case lay outside the bracket, the converged solvers agreed within 0.0035%, and Newton-Raphson took at most 6 iterations.

Nets driven by cells, over the validation cases (16 of the pair, 12 of the row; each net reported on its own):

.. list-table::
   :header-rows: 1

   * - study
     - net
     - driver
     - quiet points
     - worst quiet error
     - error over bound
   * - pair
     - n1
     - lpflow_isobufsrc_8
     - 5
     - -0.63%
     - 0.13
   * - pair
     - n2
     - lpflow_clkbufkapwr_4
     - 5
     - -0.91%
     - 0.18
   * - row4
     - n1
     - lpflow_isobufsrc_8
     - 6
     - -5.24% (rise)
     - 1.05, a miss
   * - row4
     - n2
     - lpflow_clkbufkapwr_4
     - 4
     - -3.77%
     - 0.75
   * - row4
     - n3
     - lpflow_isobufsrc_8
     - 3
     - -2.26%
     - 0.45
   * - row4
     - n4
     - lpflow_clkbufkapwr_4
     - 5
     - -4.52%
     - 0.90

The rising edge of the row misses its bound on one net, so the row's rising items are left out and listed. Of the 32 net cases of the pair, 10 are quiet, 19 start off their rail and 3 recross; of the 48 of the row, 18, 23 and 7.

.. list-table::
   :header-rows: 1

   * - study
     - set
     - cases
     - fixed point: median, largest
     - fixed point not converged
     - Newton-Raphson: median, largest
   * - pair
     - validation
     - 16
     - 10, 24
     - 0
     - 3, 23
   * - pair
     - development
     - 48
     - 9, 24
     - 0
     - 3, 23
   * - row4
     - validation
     - 12
     - 11, 21
     - 0
     - 4, 25
   * - row4
     - development
     - 24
     - 12, 26
     - 0
     - 4, 14

The solver counts above come from the run on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee, whose drivers report ``samples/studies/`` holds. Both solvers converged on every case. A Newton-Raphson count above 20 is a case that needed its second start from Cmax. They agreed within 0.0027% (pair development case 23), except on development case 7 of the pair, where they reached different roots (10.0% and 34.4% apart on its two nets), which the report names with both Ceff. The run draws the counts of both solvers side by side for each study in ``build/studies/tt_025C_1v80/plots/drivers_STUDY_iterations.svg``.

Replaced validation draws
-------------------------

A validation draw that judged a commit and was then replaced stays in its study file as a set of its own, rebuilt from its seed by ``studies/nets.tcl``: draw6211 and draw6223 of the net families (four nets each, named r1 to r4, on any layer and spacing, as commit e6f3c2a drew them), and draw7341 and draw7343 of the driver studies. Only ``make studies`` runs them. They are no longer unseen, so they judge nothing and write no value, but each report lists their nets beside the current draws, and a net that misses must stand in ``signoff/pending`` as a ``plan:miss`` row.

``make studies`` on a clone of commit ffc9a94 (2026-12-21) gave these results:

.. list-table::
   :header-rows: 1

   * - draw
     - study
     - worst quiet error over the bound
     - misses
   * - draw6211
     - lpflow_isobufsrc_8
     - 0.69 (r4 rising, 3.45%)
     - none
   * - draw6223
     - lpflow_clkbufkapwr_4
     - 0.06
     - none
   * - draw7341
     - pair
     - 0.18
     - none
   * - draw7341
     - row4
     - 3.03 (n4 rising, +15.14%)
     - n1 rising (-5.22%, 1.04 of the bound) and n4 rising
   * - draw7343
     - pair
     - 0.23
     - none
   * - draw7343
     - row4
     - 2.07 (n1 falling, +10.35%)
     - n1 falling

The pair cases of draw7343 that missed by -19.6% when that draw judged commit 29aa6e6 now pass, because the glitch on a driven neighbour, the brackets of the joint solvers and the leaning rule were chosen afterwards on the development cases. The misses of the row of four lie on end nets with one neighbour (n4 rising 0.77 ns to 1.04 ns after n3) or after a neighbour that starts off its rail (n1 falling after n2), where the model's start offset is 2.9% of VDD and the coupled run's 10.9%, the weakness that ``plan:glitch-resistance`` names.

Slews
-----

A delay calculator that takes the victim's output slew to the next stage needs the slew of the coupled net as well as its delay. Each slew threshold gets its own Miller factor and Ceff, as in the paper's subsection on the slew rate, and the decoupled slew is the time between the two threshold crossings, each taken on the response at its own Ceff.

The slew thresholds (``slew_lower_threshold_pct_rise`` and ``_fall``, ``slew_upper_threshold_pct_rise`` and ``_fall``) and ``slew_derate_from_library`` are read from the kit's hd Liberty header of the corner, and a header that lacks one of them, or its time or capacitance unit, stops the run with the key's name. At tt_025C_1v80 the thresholds are 20% and 80% and the derate is 1.0. The CSV keeps its own units, ps and fF, in each column's name.

At a threshold of share s of the victim's swing, dVv is the change from the victim's rail to that threshold, the Section 4 start term is taken against that dVv, and the charge equation for a victim that starts on its rail bounds 1 - beta to [1 - 1/s, 1 + 1/s]:

.. list-table::
   :header-rows: 1

   * - threshold
     - rise
     - fall
     - bounds on 1 - beta
   * - reached first
     - lower (20%)
     - upper (80%)
     - [-4, 6]
   * - reached last
     - upper (80%)
     - lower (20%)
     - [-0.25, 2.25]

Both solvers, the root scan, the classes and the plain approximation run at each threshold as at 50%. The recrossing model at the threshold reached last takes its tail from the 50% and last crossings, since there is no later crossing in F. Every factor is counted against its own bounds before any clip. Where the start offset and the charge that the aggressors couple over [ts, tth] carry the victim to a threshold by themselves, g is not above zero at Cmin and no grounded load of the decoupled circuit gives that crossing. Such a case has no root, and it is counted apart as ``slew_lower_crossed_by_coupling`` or ``slew_upper_crossed_by_coupling``, not as a case outside the bracket. On the CI samples these cases have a model offset of 17.9% to 30.9% of VDD at the threshold reached first, which lies 20% of the swing from the starting rail, and every one is in the non-zero start class.

The decoupled slew is

::

    slew = (t_last(Ceff_last) - t_first(Ceff_first)) * derate

where each crossing comes from a final run of the cell driving Rv into that Ceff, simulated once more as the delays are, and the value interpolated from F is written beside it. The plain approximation solves both thresholds without the start term. The fixed-factor slews take both crossings at Cv, Cv + Cx and Cv + 2 Cx. The coupled reference is the time between the last crossings of the two thresholds at the far node, times the derate, from the same coupled runs as the delays. A net of a driver study is solved at each slew threshold on its own, with its neighbours' waveforms held at their delay solution from the joint solve, and the leaning rule of the driven nets is applied at each threshold.

A slew is in the quiet class only where its class at both thresholds is quiet. Otherwise it takes the first class of the other two in the order of the rules (overswing, non-zero start, several roots, recrossing, overlap). Its gate is that of the delays: the larger of 5% of the coupled slew and 2 ps, on every quiet validation point and every written value, for each cell, corner and edge. A cell, corner and edge whose slews miss is left out of the written slew values by a ``plan:slew_views`` row (``plan:aggressor_slew_views`` and ``plan:driver_slew_views`` for the other tables) that quotes its measured error, while its delays that pass are still written.

The class lists of the studies (``studies/*.classes.csv``) carry each CI case's class at both slew thresholds beside its delay class, and every bench holds both to them. Counted from those lists, every CI sample holds at least one quiet case of each edge at each slew threshold and for the slew as a whole (the fewest are one on each edge of the victim w1 of lpflow_clkbufkapwr_4 with several aggressors), so no sample was extended.

Second calculations
~~~~~~~~~~~~~~~~~~~

``tests/slews.test`` checks the bounds at 20% and 80% of both edges, and the bracket they give, against the charge equation. On the hand-written coupled testbench's net (lpflow_clkbufkapwr_4 rising into Rv 700 ohm, Cv 110 fF and Cx 90 fF, a same-direction aggressor at 625 ps) the product solves 200.0 fF at 20% and 134.0 fF at 80%, and a hand-written decoupled testbench at those two loads gives a slew of 381.044 ps against the product's 381.069 ps. The product's coupled slews of the four cases of that testbench agree with the hand-written deck's within 0.05 ps. A copy of the tt header with thresholds of 10% and 90% and a derate of 0.5 moves the F sweep and the coupled deck to 0.18 V and 1.62 V, the bounds at 10% to [-9, 11], and both slews to half the time between those crossings.

How the slew settings were chosen
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No setting of the slews' own was chosen. Their classes take the delays' rules unchanged at each threshold (the start limit of 3.5% of VDD, the several-roots rule, the recrossing guard of 10% of VDD, or 15% for driven nets, and the overlap window from -1 to 0.9 windows), and these were fixed when the slews were built, before any slew was simulated. The first CI-scope run then printed the slew misses of the CI samples, and a development run followed. On the development nets of ``make studies`` on a clone of commit 54bc8e1 (2026-12-21) the quiet slew class misses its bound on every cell (the level shifter at tt_025C_1v80_lowlv_1v20):

.. list-table:: Quiet slews of the development nets of one aggressor
   :header-rows: 1

   * - cell
     - edge
     - quiet points
     - worst error
     - worst error over bound
   * - lpflow_isobufsrc_8
     - rise
     - 237
     - +23.8%
     - 4.77
   * - lpflow_isobufsrc_8
     - fall
     - 139
     - +29.6%
     - 5.93
   * - lpflow_clkbufkapwr_4
     - rise
     - 224
     - +20.0%
     - 3.99
   * - lpflow_clkbufkapwr_4
     - fall
     - 182
     - +16.5%
     - 3.30
   * - lpflow_inputiso1p_1
     - rise
     - 215
     - -5.0%
     - 1.00
   * - lpflow_inputiso1p_1
     - fall
     - 191
     - +9.8%
     - 1.96
   * - lpflow_isobufsrckapwr_16
     - rise
     - 207
     - +22.4%
     - 4.48
   * - lpflow_isobufsrckapwr_16
     - fall
     - 196
     - +18.1%
     - 3.63
   * - lpflow_lsbuf_lh_isowell_4
     - rise
     - 231
     - +19.8%
     - 3.96
   * - lpflow_lsbuf_lh_isowell_4
     - fall
     - 164
     - +25.2%
     - 5.04

Most misses lie where the aggressor moves between the two threshold crossings, so that the factor is near its bound at one threshold and 1 at the other (on lpflow_isobufsrc_8 falling into d4, a 40 ps same-direction aggressor at u = -0.19 gives 1 - beta of 1.0 at 80% and -0.25 at 20%, and the decoupled slew is 29.6% long). No rule that the model gives separates these points cleanly on the development nets: of the 1986 quiet slews of one aggressor, 278 lie over the bound, 189 of them with factors more than 0.5 apart at the two thresholds, but so do 254 of the 1708 within it. A slew class of its own is therefore still to be chosen on the development nets, and because the CI samples of every current validation draw have been run with the delays' rules, judging it needs a new validation draw. ``plan:slew-classes`` holds this.

Results of the slews
~~~~~~~~~~~~~~~~~~~~

The README's section Slews gives the quiet validation slews of every table, from ``make studies`` on a clone of commit 54bc8e1 (2026-12-21). The run on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee gave the same slews, and ``samples/studies/`` holds its reports with the tables by class, by threshold and by net region. The worst validation errors of each slew class of one aggressor were:

.. list-table:: Worst validation slew error by class, one aggressor
   :header-rows: 1

   * - cell
     - edge
     - quiet
     - non-zero start
     - several roots
     - recrossing
     - overlap
   * - lpflow_isobufsrc_8
     - rise
     - +6.86% (62)
     - +14.71% (64)
     - none
     - +8.43% (30)
     - +15.57% (36)
   * - lpflow_isobufsrc_8
     - fall
     - +10.12% (12)
     - +25.36% (167)
     - none
     - -12.58% (11)
     - -7.17% (2)
   * - lpflow_clkbufkapwr_4
     - rise
     - -15.49% (54)
     - -14.20% (94)
     - none
     - -53.91% (32)
     - +18.41% (12)
   * - lpflow_clkbufkapwr_4
     - fall
     - -8.42% (38)
     - +13.85% (122)
     - none
     - -50.41% (30)
     - +2.20% (2)
   * - lpflow_inputiso1p_1
     - rise
     - -8.76% (66)
     - -9.69% (30)
     - +12.49% (9)
     - +74.81% (26)
     - +73.18% (61)
   * - lpflow_inputiso1p_1
     - fall
     - -6.12% (76)
     - +7.19% (64)
     - none
     - -58.36% (43)
     - -1.30% (9)
   * - lpflow_isobufsrckapwr_16
     - rise
     - -17.57% (64)
     - +26.34% (72)
     - none
     - -58.61% (54)
     - -6.21% (2)
   * - lpflow_isobufsrckapwr_16
     - fall
     - -14.23% (61)
     - +22.29% (73)
     - none
     - -58.51% (57)
     - -5.86% (1)
   * - lpflow_lsbuf_lh_isowell_4
     - rise
     - -17.52% (81)
     - +18.73% (33)
     - -20.42% (18)
     - -53.79% (32)
     - +19.52% (28)
   * - lpflow_lsbuf_lh_isowell_4
     - fall
     - -15.36% (56)
     - +25.32% (80)
     - -22.32% (4)
     - +70.12% (36)
     - +25.96% (16)

The count of validation slews of each class is given in parentheses, out of 192 for each cell and edge. The quiet class misses on every cell, so the slews of one aggressor are left out of the written views everywhere. The quiet slews of lpflow_clkbufkapwr_4 with several aggressors (worst +4.04% and +2.02%, 0.81 and 0.40 of the bound) and of the pair of driven nets (+1.38% and -4.74%, 0.27 and 0.95 of the bound) pass and are written. The plain approximation gives the same worst quiet slews within 0.9 percentage points, because the quiet class admits only small start offsets.
