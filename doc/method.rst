Method notes
============

These notes describe how the couple stage turns ngspice runs into decoupled delays, and what was measured while it was built. The figures below come from ``make check`` on commit 7c6318c, run on 2026-12-20 (the datasheet stage and ``signoff run signoff/elcouple.toml``), unless a paragraph names another run.

Net and points
--------------

Each cell drives the A to X arc into one net: Rv from X to a far node, Cv from the far node to ground and Cx from the far node to one aggressor. Both studies use Rv = 300 ohm, Cv = 150 fF and Cx = 40 fF with a 100 ps input slew. The couple stage measures the pin load at which the cell's output slew reaches 1.5 ns and stops if Cv + 3 Cx is beyond it.

Arrivals are given in victim transition times and placed around the quiet delay: an arrival u puts the aggressor's 50% crossing at d0 + u T after the input's 50% crossing, where d0 and T are the far node's delay and 20% to 80% transition with the aggressor quiet (the decoupled run at Cv + Cx). The development set is 17 arrivals from -1.5 to +1.5 at aggressor slews of 40, 150 and 500 ps. The validation set is 12 arrivals drawn by ``studies/draw_points.tcl`` with a fixed seed per cell, none within 0.02 of a development arrival, at 80 and 300 ps. Both directions are run for every arrival and slew, so each edge has 102 development and 48 validation cases.

Decks
-----

Every session derives its transient stop and maximum step from its slews and its largest time constant (``deck::window``). The time constant uses the drive resistance that the sizing sweep measures at the pin (the largest of slew / (ln 4 C) over the sizing loads). The sizing sweep itself has no measured drive yet, so it allows for 3.3 kohm at its largest load, and a weaker cell would fail its measurement, naming the deck.

The decoupled load sweep F steps C over 41 uniform points from 1 fF to the largest bound of the 20%, 50% and 80% thresholds (Cv + 6 Cx), plus Cv, Cv + Cx, Cv + 2 Cx and Cv + 3 Cx, so the fixed 0X, 1X and 2X delays are simulated values. Each coupled deck begins with a quiet run of its own, which gives ts0 inside ngspice. The stage checks that this quiet delay agrees with F at Cv + Cx within 0.2% or 0.2 ps for every sweep.

The start correction
--------------------

Without a correction, the quiet-start class missed the 5% gate on the development points of every candidate net. The misses sat at starts between 2% and 5% of VDD off the rail, where the aggressor had already moved the victim before ts and the error grew to about twice that offset (up to 9.9% on clkbufkapwr_4 rising, with a Cv = 100 fF, Cx = 60 fF net). The couple stage therefore applies the glitch model of the paper's Section 4 to every case. The driver is taken as its holding resistance, measured in ngspice as the slope of the output voltage under a test current of plus and minus 50 uA at the level before the edge, and the victim as that resistance plus Rv against Cv + Cx. The aggressor ramp drives this first-order circuit through Cx, and the offset V0 it gives at ts reduces the charge the driver must deliver:

    Ceff = Cv + (1 - beta) Cx - (Cv + Cx) V0 / dVv

The aggressor's whole swing is at most VDD, so the corrected factor (Ceff - Cv) / Cx still lies within the charge bounds, and the solvers keep the same bracket. The model is checked against a linear ngspice circuit in ``couple-4.1``.

How the settings were chosen
----------------------------

Three candidate nets (Cv 100 fF and Cx 60 fF, Cv 150 fF and Cx 40 fF, Cv 30 fF and Cx 40 fF with Rv 200 ohm) were compared on the development points only, with and without the correction, and the second was kept. An early probe, before the classes and the correction existed, ran the first net at the validation slews of 80 and 300 ps on the development arrivals. No validation arrival was run before the net, the grid and the correction were fixed.

Results
-------

.. list-table:: Validation cases of the make check run named above
   :header-rows: 1

   * - cell
     - edge
     - quiet start
     - non-zero start
     - several
     - worst quiet error
     - worst error over bound
   * - lpflow_isobufsrc_8
     - rise
     - 45 of 48
     - 1
     - 2
     - -1.52%
     - 0.30
   * - lpflow_isobufsrc_8
     - fall
     - 33 of 48
     - 15
     - 0
     - -0.61%
     - 0.12
   * - lpflow_clkbufkapwr_4
     - rise
     - 39 of 48
     - 8
     - 1
     - 2.62%
     - 0.52
   * - lpflow_clkbufkapwr_4
     - fall
     - 33 of 48
     - 14
     - 1
     - 1.34%
     - 0.27

The largest disagreement between converged solvers was 0.002%, and no factor lay outside its bounds. The plain fixed point reached its 60 iterations on 13 of the 600 cases, every one with g' between -1.14 and -2.33, and the relaxed update converged on each in 2 to 9 iterations. Both planted faults were caught by value: the flipped aggressor sign raised the worst quiet error of lpflow_isobufsrc_8 to 9.5 times its bound, and the delay factor taken at the slew threshold to 5.0 times.
