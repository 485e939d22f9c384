Method notes
============

The couple stage gives you, for each cell, net, edge and aggressor, the effective capacitance Ceff at which the cell driving its net with the coupling capacitor grounded reproduces the delay of the coupled net. It follows the decoupling approximation of "Miller Factor for Gate-Level Coupling Delay Calculation" (Chen, Kirkpatrick and Keutzer), with the start correction of its Section 4. These notes describe the nets, the decks, the solve, the classes and the reference runs that judge them, and they end with the figures of two named runs.

Nets and points
---------------

Each cell drives its A to X arc, with a 100 ps input slew (20% to 80%), into a family of lumped nets, and one ideal ramp drives the aggressor. ``studies/nets.tcl`` builds every net from the kit's wire data: the sheet resistance and minimum width and spacing of met2 and met3 from the Magic technology file, and the coupling and ground capacitance per um over the substrate from the kit's OpenRCX rules, at minimum and at twice minimum spacing. A net of length L has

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

The fixed point and Newton-Raphson both start at Cmax and stay on the bracket [Cmin, Cmax]. Both stop when the residual is below 1e-5 C. Where the plain fixed point reaches its 60 iterations, the relaxed update C + (g - C) / (1 - g') is solved beside it, and wherever two solvers converge they must agree within 0.1%. Before solving, f is scanned over the F grid inside the bracket, and a case whose f changes sign more than once goes to its own class.

Newton-Raphson keeps a bracket around the root and bisects when its step would leave it. On the first release's nets (Cv 150 fF, Cx 40 fF) a fast same-direction aggressor lay wholly inside [ts, tth] at every load, so the factor sat on its lower bound, g was flat at Cmin and the root lay exactly on the bracket's lower end. Every Newton step then landed on Cmin, was taken as leaving the bracket, and was replaced by a bisection, so the solve took 18 iterations (five development cases with 40 ps same-direction aggressors, against a median of 1 to 2, in ``bin/elcouple datasheet`` at commit c999c5f). A step that reaches a bracket end where f is already within the stop now takes that end. Replayed through the changed solver, those 600 solves took at most 7 iterations and no root moved by more than 1e-5 of itself. miller-13.1 holds the case.

Classes
-------

A delay calculator that uses the method has no coupled run to consult, so each point's class is decided from its inputs and the decoupled model alone, before any coupled result is read. The rules are tried in this order.

.. list-table::
   :header-rows: 1

   * - class
     - rule, from the model
     - treatment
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

``signoff/coupled_bench.tcl`` judges what was written. It runs on the models and netlist that ``signoff`` supplies, so none of its decks come from the datasheet's cache. For every net in the written CSV it sizes both edges, measures the holding resistance at both rails and sweeps F again, decides each point's class from that model alone, and runs fresh coupled decks at the written validation arrivals. A quiet point is judged on its written value, or on the couple stage's recorded value where the views withheld it, and every written value is held to its bound whatever class the bench gives it, so a miss shows as a value and a planted fault is caught by value. Its deck builder and crossing measurement are the product's, so they are checked against a coupled testbench written by hand (``tests/cases/coupled/``) for lpflow_clkbufkapwr_4 on Rv 700 ohm, Cv 110 fF and Cx 90 fF: four cases at one arrival, in which both opposite cases recross 50%. The product's last-crossing delays match the hand deck within 0.5 ps (testbench-2.1 to testbench-4.2).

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

The figures below come from ``make studies`` on a clone of commit 2164413 (2026-12-20), over every development and validation net. ``samples/studies/`` holds its reports.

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

Over all 3,624 cases of the run, no 1 - beta lay outside its bounds and no case lay outside the bracket, with or without the start term. The largest disagreement between converged solvers was 0.0051%. The plain fixed point reached its 60 iterations on 202 cases, with |g'| from 0.82 to 5.7, and the relaxed update converged on each in 2 to 20 iterations. Newton-Raphson took at most 6 iterations.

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
