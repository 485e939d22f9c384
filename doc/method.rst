Method notes
============

The couple stage gives you, for each cell, edge and aggressor, the effective capacitance Ceff at which the cell driving its net with the coupling capacitor grounded reproduces the delay of the coupled net. It follows the decoupling approximation of "Miller Factor for Gate-Level Coupling Delay Calculation" (Chen, Kirkpatrick and Keutzer), with the start correction of its Section 4. These notes describe the net, the decks, the solve and the reference runs that judge it, and they end with the figures of one named run.

Net and points
--------------

Each cell drives its A to X arc into one lumped net, and one ideal ramp drives the aggressor.

.. list-table::
   :header-rows: 1

   * - element
     - value in both studies
   * - Rv, from X to the far node
     - 300 ohm
   * - Cv, from the far node to ground
     - 150 fF
   * - Cx, from the far node to the aggressor
     - 40 fF
   * - input slew (20% to 80%)
     - 100 ps

An arrival u places the aggressor's 50% crossing at d0 + u T after the input's 50% crossing, where d0 and T are the far node's delay and 20% to 80% transition with the aggressor quiet (the F sweep at Cv + Cx). Both directions are run at every arrival and slew.

.. list-table::
   :header-rows: 1

   * - set
     - arrivals
     - aggressor slews
     - cases per edge
   * - development
     - 17, from -1.5 to +1.5 in steps of 0.1875
     - 40, 150 and 500 ps
     - 102
   * - validation
     - 12, drawn by ``studies/draw_points.tcl`` with a fixed seed per cell, none within 0.02 of a development arrival
     - 80 and 300 ps
     - 48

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
     - a DC sweep of a test current into X before the edge
     - the driver's holding resistance at its rail
   * - F
     - Rv into a grounded far-end C, over 41 uniform points from 1 fF to the largest charge bound of the 20%, 50% and 80% thresholds, plus Cv, Cv + Cx, Cv + 2 Cx and Cv + 3 Cx
     - the far node's 20%, 50% and 80% crossings at each C, and the extrapolated start
   * - coupled
     - a quiet run, then one run per arrival, for one slew and direction
     - the start offset at ts0, the first and last crossing of each threshold
   * - final
     - Rv into each converged Ceff, corrected and plain
     - the decoupled delays that are written

The stage stops if Cv + 3 Cx exceeds the sizing load, and it checks that each coupled deck's quiet delay agrees with F at Cv + Cx within 0.2% or 0.2 ps. Every session's stop and maximum step come from its slews and its largest time constant. A deck whose transient asks for more than 200,000 points (TSTOP over TSTEP) is refused before ngspice starts, so a runaway window fails at once with the deck's name.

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

Classes
-------

Each validation point is classified before any decoupled value exists, from its coupled run's start offset and crossing count and from the root scan of the model.

.. list-table::
   :header-rows: 1

   * - class
     - rule
     - treatment
   * - quiet start
     - the coupled victim lies within 5% of VDD of its rail at ts0, f has one root, and every threshold is crossed once
     - written and gated
   * - non-zero initial voltage
     - the victim is more than 5% of VDD from its rail at ts0
     - not written; share and worst error reported
   * - several
     - f changes sign more than once, or a threshold is crossed more than once
     - not written; share and worst error reported

The sign-off bench
------------------

``signoff/coupled_bench.tcl`` judges what was written. It runs on the models and netlist that ``signoff`` supplies, so none of its decks come from the datasheet's cache. It sizes both edges, measures the holding resistance and sweeps F again, runs fresh coupled decks at the written validation arrivals, and classifies each point from that run and from its own root scan. Its deck builder and crossing measurement are the product's, so they are checked against a coupled testbench written by hand (``tests/cases/coupled/``) for lpflow_clkbufkapwr_4 on Rv 700 ohm, Cv 110 fF and Cx 90 fF: four cases at one arrival, in which both opposite cases recross 50%. The product's last-crossing delays match the hand deck within 0.5 ps (testbench-2.1 to testbench-4.2), which a swapped aggressor direction or a first-crossing delay would break.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
   * - worst quiet-start error over its bound
     - at most 1
   * - cases whose 1 - beta at the root lies outside its charge bounds
     - 0
   * - cases whose f has no root in [Cmin, Cmax]
     - 0
   * - largest disagreement between converged solvers
     - at most 0.1%

The bench also prints the share and worst error of each class and of each edge, the count of points whose fresh class differs from the written one, and the plain approximation's worst quiet error.

How the settings were chosen
----------------------------

The net was chosen from three candidate nets on the development points, and the start correction was added because the quiet class missed the 5% gate on development points without it. The figures of that comparison were not kept, so none is quoted here. Before the classes and the correction existed, an early probe ran one candidate net (Cv 100 fF, Cx 60 fF) at the validation slews of 80 and 300 ps on the development arrivals. No validation arrival was run before the net, the grid and the correction were fixed, but the validation slews were seen, and the study files say so.

Results
-------

The figures below come from ``make check`` on a clean clone of commit bb53e79 (2026-12-20, eight cores): the datasheet stage and ``signoff run signoff/elcouple.toml``.

.. list-table:: Validation cases
   :header-rows: 1

   * - cell
     - edge
     - quiet start
     - non-zero start
     - several
     - worst quiet error
     - worst quiet error, plain
     - worst error over bound
   * - lpflow_isobufsrc_8
     - rise
     - 45 of 48
     - 1
     - 2
     - -1.52%
     - 8.59%
     - 0.30
   * - lpflow_isobufsrc_8
     - fall
     - 33 of 48
     - 15
     - 0
     - -0.61%
     - -3.18%
     - 0.12
   * - lpflow_clkbufkapwr_4
     - rise
     - 39 of 48
     - 8
     - 1
     - 2.62%
     - 7.16%
     - 0.52
   * - lpflow_clkbufkapwr_4
     - fall
     - 33 of 48
     - 14
     - 1
     - 1.34%
     - 4.63%
     - 0.27

Over all 600 cases, no 1 - beta lay outside its bounds and no case lay outside the bracket, with or without the start term. The largest disagreement between converged solvers was 0.002%. The plain fixed point reached its 60 iterations on 13 cases, every one with g' between -1.14 and -2.33, and the relaxed update converged on each in 2 to 9 iterations. Newton-Raphson took at most 18 iterations. The bench's fresh classes agreed with the written ones on all 192 validation points.

.. list-table:: Planted faults
   :header-rows: 1

   * - fault
     - caught by
     - value
   * - the aggressor's change has its sign flipped
     - worst quiet error over bound, lpflow_isobufsrc_8
     - 9.52
   * - the delay factor taken at the slew threshold
     - worst quiet error over bound, lpflow_isobufsrc_8
     - 5.05
   * - the same-direction start term four times too large
     - cases outside the bracket, lpflow_isobufsrc_8
     - 32
