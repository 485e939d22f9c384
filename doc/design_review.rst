Design review
=============

This table lists every failing case that a review of the design or of a release has found, and what now covers it. Use it to see which tests and runs hold each fix, and which parts still wait in ``signoff/pending``.

The design was reviewed once before any code was written (R1 to R10), and a second reading of the plan added three cases (S1 to S3). The first release was then read and run at review, which added V1 to V6, a review of the change to net families added N1 to N5, the work on several aggressors and driven nets added M1 to M4, and the work on the three later cells added L1 to L4. A row whose part is not built yet names the row of ``signoff/pending`` that waits for it. Figures quoted in a row either name the run that made them or are left out.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A same-direction aggressor that lies wholly inside the victim's window sends the first solver step from Cmax below the F grid, although the root is inside it.
     - high
     - Both solvers work on the bracket [Cmin, Cmax] from the charge bounds, Newton-Raphson takes a bisection step whenever its update leaves the bracket, and a case is outside the model only when f(Cmin) is negative.
     - miller-7.1 to miller-7.4 (g at Cmax below Cmin), miller-9.1 to miller-9.3 (outside the model at and past the limit); the outside count in every report and the ``*_bounds_bracket`` rows of ``signoff/elcouple.toml``
   * - R2
     - Where the slope g' of the map is 1 or more in size the plain fixed point alternates between the bracket ends, and a stop on the step leaves too much error near g' = 0.95.
     - high
     - The stop is on the residual (1e-5 C). g' is reported for every case, a plain fixed point that reaches 60 iterations is recorded, the relaxed update C + (g - C) / (1 - g') is solved beside it, and the solvers must agree within 0.1% wherever both converge.
     - miller-6.1 to miller-6.6 (slopes -0.5, -0.95, -3 and +0.95), miller-10.3 to miller-10.8 (counts at the limit); the solvers rows of ``signoff/elcouple.toml``
   * - R3
     - A late opposite aggressor pulls the victim back below 50% after its first crossing, and a weak victim with a sharp aggressor gives f several roots.
     - high
     - The coupled delay is taken at the last crossing, f is scanned over the F grid for sign changes, and points with several roots, or that the recrossing model brings back toward the threshold, form their own classes with no decoupled value written.
     - miller-8.1 to miller-8.10 (three-root scan), couple-1.3, couple-1.4 and couple-1.9, classes-1.1 to classes-1.7 (the recrossing model against hand calculations); the class shares in every report and the ``plan:class:several`` and ``plan:class:recrossing`` rows
   * - R4
     - An aggressor that ends just before the victim starts leaves it well off its rail, and the decoupled delay misses by far more than the 5% bound.
     - high
     - Each point is classified from the model before any coupled result is read. Points whose Section 4 glitch offset at the decoupled start exceeds 3.5% of VDD form the non-zero initial voltage class, whose share and worst error gate nothing. Charge coupled before ts is taken from the glitch model for every case.
     - couple-1.1, couple-1.2 and couple-1.5 (the start guard just inside and just past), couple-5.1 and couple-5.2 and couple-1.10 (the measured start at 4.9% and 5.1%), couple-3.5 to couple-3.8 and couple-4.1 (glitch model against hand calculations and against ngspice); the ``plan:class:nonzero_start`` and ``plan:glitch-resistance`` rows
   * - R5
     - A threshold test on input pins names VPWR for an isolation enable that must be on KAPWR, and a 50%-of-rail test fails correct pins.
     - medium
     - Not built yet. The rail check judges outputs by their levels with distinct rails and inputs by which rail moves the trip point.
     - ``plan:rails`` and ``plan:fault:related-power-pin``
   * - R6
     - Icarus compiled with ``-gspecify`` alone drops every INTERCONNECT delay with an SDF error.
     - medium
     - Not built yet. The chain path check compiles with ``-gspecify -ginterconnect`` and fails on any SDF ERROR or SDF WARNING line.
     - ``plan:sdf-specify``
   * - R7
     - The level-shifter corner has no shipped header, and the tt header says LOWLVPWR is 1.8 V.
     - high
     - The corner table owns the rail voltages and names the base header of each corner. The level shifter runs at tt_025C_1v80_lowlv_1v20 in its own configuration, ``signoff/elcouple_lowlv.toml``, which passes 1.2 V through the corner's ``params`` and the cell's ``bias`` and ``levels`` and carries ``unlike_kit``. Every bench holds the conditions that ``signoff`` simulates to the corner table.
     - kit-1.2, cells-5.1 and cells-5.5 (LOWLVPWR 1.2 V at the lowlv corner), couple-0.1 and couple-0.2 (input threshold at 50% of LOWLVPWR), shifter.test (the deck drives LOWLVPWR at 1.2 V from its own source), playback-3.5.1 to playback-3.5.4 (conditions against the corner table)
   * - R8
     - With LOWLVPWR and VPWR swapped the level shifter's 80% threshold is never crossed, so the fault is caught only by a crash.
     - medium
     - ``signoff/shifter_bench.tcl`` builds the level shifter's decks through the product's deck generator and prints X's high and low levels and the 50% delay of each edge, reading X only at 50% of VPWR, and a spec row holds X's high level to at least 1.78 V. The check runs at the lowlv corner alone until the Liberty states the voltage ranges.
     - shifter.test (levels and delays against a hand-written testbench, and the patched rails giving X at 1.2 V); the ``level_shifter_rails`` fault, caught by ``spec:lsbuf_lh_isowell_4_x_high``; ``plan:level-shifter``
   * - R9
     - A transient stop and step sized for tt make the ss grid's measurements fail, and a fine step over the longest ss window makes every point slow.
     - medium
     - Every session derives its stop and maximum step from its slews and its largest time constant, using the drive resistance that the sizing sweep measures. The convergence study is not run yet.
     - deck-3.1 to deck-3.10 (both extremes and the clips); ``plan:convergence-study``
   * - R10
     - Refinement in CI, a bench at every corner and the fault copies would take CI past 60 minutes on 2 cores.
     - high
     - Only the tt corner is built, with the level shifter at tt_025C_1v80_lowlv_1v20, and CI runs one validation net per cell (N4). The fault copies reuse the datasheet's cached sweeps wherever a fault leaves a deck unchanged. The bench runs its own sizing, F and coupled decks on the netlist that ``signoff`` supplies, so they cost their own time. ``make check`` prints each stage's time.
     - ``CI_CORES=0,1 bash .ci/run`` with an empty HOME on a clean clone of commit 519b449 (2026-12-21) took 27 min 50 s on two cores: unit tests 60 s, datasheet 344 s, benchmarks 372 s, signoff 893 s (both configurations, with nine benches and nine fault entries)
   * - S1
     - Cells characterised from plain netlists may put the ss corner beyond the 25% median against the kit, and a late move to extracted netlists would redo every table.
     - high
     - Not built yet. Which netlist the Liberty is characterised from is a measurement still to be made at the Liberty step, because extracted netlists must meet the tighter 10% median. The pending rows say so.
     - ``plan:corner:ss_100C_1v60`` and ``plan:extracted-netlists``
   * - S2
     - Values could be written for cells that CI never validates, so a miss on an unvalidated cell would stay green.
     - medium
     - A cell is written only with its own net study, and every cell with a study has a bench in ``signoff/elcouple.toml`` or ``signoff/elcouple_lowlv.toml`` that plays its written CSV back against fresh coupled runs, so CI validates every cell it writes. The three later cells got their benches and spec rows before any of their values was written.
     - the benches of both configurations
   * - S3
     - Several nets driven by real cells are solved together, but every coupled reference uses ideal ramp aggressors, so an error on one net can hide in the path total.
     - high
     - The driver studies (a pair and a row of four nets, each driven by a built cell) are solved together, and their reference is one transistor-level deck with every driver, wire and coupling. The gate judges the quiet validation points of every net per study, corner and edge, and the bench and the report give each net's worst error on its own. Slews are not gated yet.
     - drivers-4.1 (the reference deck against a testbench written by hand), the ``drivers_*`` rows of ``signoff/elcouple.toml`` and the ``neighbour_glitch`` fault; the per-net tables of ``reports/drivers.txt``; ``plan:slew-factors``
   * - V1
     - The bench's reference shares the product's deck builder, so a swapped aggressor direction or a delay taken at the first crossing would pass every test and the sign-off.
     - high
     - A coupled testbench for lpflow_clkbufkapwr_4 was written by hand (four cases at one arrival on Rv 700 ohm, Cv 110 fF, Cx 90 fF, both opposite cases recrossing 50%), and the product's deck builder and measurement must match it within 0.5 ps. The bench now sizes the nets, sweeps F and counts roots from its own model on the netlist that ``signoff`` supplies, and no longer reads the root count from the CSV.
     - testbench-2.1 to testbench-4.2 (hand deck against ``couple::coupled`` and ``couple::point``, a swapped direction, a first-crossing delay), testbench-5.1 to testbench-5.4 (aggressor levels for rise and fall, same and opposite), testbench-6.1 to testbench-6.7 (first and last crossings that differ, garbled and missing crossings)
   * - V2
     - The bounds count read a factor that the bracket had already clipped, so it could not fail.
     - high
     - The CSV now gives the Miller factor ``beta`` (dVa / dVv at the root) and the Cx multiplier ``one_minus_beta`` with its bounds, and the bench counts 1 - beta at the root, before any clip, against the charge bounds. Cases whose f has no root in the bracket are counted as their own figure and held to zero.
     - playback-2.1 and playback-2.4 (1 - beta at, just inside and just past each bound), playback-2.5 to playback-2.7 (the outside count and garbled rows); the ``start_term_times_four`` fault, caught by ``spec:isobufsrc_8_bounds_bracket``
   * - V3
     - Records quoted figures that no named run made, and the pending list held rows that were not true.
     - medium
     - Each figure in these notes and in the method notes names its run or was removed. The study files and the method notes now say the same about the early probe at the validation slews. The pending rows of the ff corner, the level shifter, the start correction and the ss corner say what is really open.
     - this document, the method notes, the study files and ``signoff/pending``
   * - V6
     - A random draw of eleven single-line changes left seven uncaught, and one hung CI on an unbounded transient.
     - high
     - Every transient is limited by count: a deck whose TSTOP over TSTEP exceeds 200,000 points fails at once, naming the deck and line, before ngspice starts or the cache is read. Each of the seven survivors has a test that fails on it.
     - run-6.1 to run-6.11 (the limit, at and just past it, and its parsing); couple-9.1 (a falling start's deviation), couple-9.2 (the drive from two crossings), couple-9.3 (the load sweep's time constant), couple-9.4 (the coupled window's tail), couple-9.5 to couple-9.7 (agreement at and past its limit), miller-12.1 and miller-12.2 (a 0 F coupling), miller-12.3 and miller-12.4 (equal grid points)
   * - V4
     - The accuracy claim rests on one weakly coupled net picked from three candidates, while long met2 and met3 nets couple at 0.4 or more and miss by up to 34%.
     - high
     - Each cell has a family of nets built from the kit's wire data (``studies/nets.tcl``): seven development nets at fixed lengths and four validation nets drawn with a new seed, all at Cx / (Cv + Cx) of 0.465 to 0.481 and clipped by the sizing rule at ss_100C_1v60. The gate judges the worst quiet validation error over every validation net, per cell and edge, and the report gives the validity of the method by net region.
     - nets-1.1 to nets-6.3 (wire data read from the kit, one met2 and one met3 net against a hand calculation, the draw and the committed studies); ``make studies`` on commit 2164413, whose worst quiet validation error was 0.66 of the bound; ``plan:families:coupling-ratio`` and ``plan:families:validation-reach``
   * - V5
     - The coupled reference run decides which points the gate judges.
     - high
     - Every point's class comes from its inputs and the decoupled model: the glitch offset at the decoupled start, the root scan, the recrossing model and where the aggressor ends in the victim's window. The coupled run's own class is written beside it as ``measured_class`` and counted, and the bench decides classes the same way from its own model.
     - couple-1.1 to couple-1.12, classes-2.1 and classes-2.2; the class agreement table of every report and the bench's ``measured_class_disagreements``
   * - N1
     - A late opposite aggressor after the victim has switched is quiet by the model but recrosses in the coupled run (-52%).
     - high
     - The recrossing model runs the glitch model past tth on the decoupled waveform, and a point whose victim it brings within 10% of VDD of its threshold, or back across, is in the recrossing class, reported and listed, never gated.
     - classes-4.1 to classes-4.3 (lpflow_clkbufkapwr_4 rising into Rv 700 ohm, Cv 110 fF, Cx 90 fF with a falling 80 ps aggressor at u = 0.7: decoupled 510.6 ps, coupled last crossing 1055.1 ps); ``plan:class:recrossing`` rows
   * - N2
     - The quiet class admits starts up to 5% of VDD, where the plain approximation misses by twice the offset, so the start term of Section 4 is part of g for every case.
     - medium
     - The start term is part of g for every case, the plain approximation's error is written beside it, and the quiet class stops at a model offset of 3.5% of VDD because the glitch model's holding resistance is measured with the input at rest.
     - couple-3.5 to couple-3.8 and couple-4.1; the plain columns of every report (worst quiet validation error 6.76% plain against 3.31% corrected on lpflow_isobufsrc_8 rising, ``make studies`` on commit 2164413); ``plan:glitch-resistance``
   * - N3
     - A ramp through the start and the 50% crossing drops the RC tail of an aggressor net: for lpflow_clkbufkapwr_4 into Rv 700 ohm and 200 fF it reaches the rail at 979 ps while the net is at 1.528 V at 1.0 ns and 1.731 V at 1.5 ns, about +8% of delay for a victim that switches 1.5 transition times later.
     - high
     - Each driven net's waveform is kept as its 5, 10, 20, 50, 80, 90 and 95% crossings from its own F sweep, interpolated at its Ceff, with an RC tail past 95%.
     - drivers-1.1 to drivers-1.6 (the table against hand calculations, off the grid in the last interval), drivers-5.1 (within 20 mV of ngspice at 0.5, 1.0 and 1.5 ns) and drivers-5.2 (the ramp is 0.27 V high at 1.0 ns)
   * - N4
     - Gated studies for five cells, two corners, several aggressors and coupled drivers would take 61 to 71 minutes on two cores if all ran in CI.
     - high
     - Development nets never run in CI. CI runs one validation net per built cell with the first 8 of its 12 arrivals, with F sweeps shared per cell, edge and Rv, and ``make studies`` runs the whole families.
     - the two-core CI time in R10 and the budget below

   * - M1
     - Newton-Raphson took 18 iterations on five cases of the first release, where g was flat on the factor's lower bound and the root lay exactly on Cmin, because every step that landed on Cmin was replaced by a bisection.
     - low
     - A step that reaches a bracket end where f is within the stop takes that end.
     - miller-13.1; the method notes, section Solvers
   * - M2
     - A quiet neighbour driven through its own wire does not hold its rail, so taking it at its decoupled waveform alone put the quiet class of the driver studies 5% to 15% slow on the development cases.
     - high
     - Until it starts its own edge, each neighbour's waveform also carries the glitch that its own neighbours' waveforms put on it through its holding resistance and wire (the paper's Section 4 circuit applied to the neighbour).
     - drivers-2.1 to drivers-2.3 (the glitch against a hand calculation, and its cut at the neighbour's start); the ``neighbour_glitch`` fault, caught by ``spec:drivers_delay``
   * - M3
     - On a row of four driven nets a neighbour's RC tail can hold the victim near 50% for about 200 ps while the recrossing model keeps a margin of 10% to 14% of VDD, so quiet points missed by -40% and -48% on the development cases.
     - high
     - The recrossing guard of the driver studies is 15% of VDD, chosen on the development cases, and the validation cases were drawn again after it was set.
     - the recrossing shares of ``reports/drivers.txt``; ``plan:class:drivers:recrossing``
   * - M4
     - Two driven nets that switch within 60 ps of each other in one direction: the glitch added to a neighbour that was already switching counted the victim's pull twice, and the quiet class missed by up to -19.6% on the second validation draw of the driver studies, at CI scope on commit 29aa6e6. No development case held such a pair.
     - high
     - The glitch on a neighbour stops at the neighbour's own start. The development cases were drawn to 48 for the pair and 24 for the row, on which the solvers were also held to their brackets and restarted from Cmax, and a net that leans on a neighbour starting off its rail joined the non-zero start class. The validation cases were drawn a third time.
     - drivers-2.3, drivers-3.6; the study file's record of the three draws; ``make studies`` on commit 2c2f767, where the pair's quiet validation points lie within -0.91%

   * - L1
     - The level shifter's input threshold taken as 50% of VPWR (0.9 V) would time its delay from a point its 1.2 V input reaches late in the ramp.
     - high
     - The input threshold is a share of the input pin's own swing, read from the rails of the arc's pin at the corner, and the output thresholds stay shares of VPWR.
     - couple-0.1 and couple-0.2; the deck text in shifter.test
   * - L2
     - With a ``netlist`` key, ``signoff`` supplies the cell as an ``.include`` of the project's file, and the benches' port check searched only the named file, so the level shifter's bench could not start.
     - medium
     - The port check reads the named netlist with the files it includes, and compares the ports with those of the netlist that the product simulates for that cell.
     - playback-3.5.5 and playback-3.5.6
   * - L3
     - The benches took their rails from the project's corner table and never compared them with the conditions that ``signoff`` simulates, so a LOWLVPWR of the configuration that differed from the table would pass unseen.
     - medium
     - Every bench fails when ``signoff``'s process, VDD, temperature or LOWLVPWR differs from the corner table, and a corner without a LOWLVPWR parameter is held to LOWLVPWR at VDD.
     - playback-3.5.1 to playback-3.5.4
   * - L4
     - The drive-1 lpflow_inputiso1p_1 reaches its 1.5 ns slew near 0.1 pF at ss_100C_1v60, so the fixed development lengths of the first two cells (up to 1100 um) do not fit its family, and no two-aggressor victim of 200 um or more fits at minimum spacing.
     - medium
     - Each cell names its own development set (short, long or wide) that fits its reach, and the drive-1 cell's range (200 um to 316 um) is stated in the README and the pending list. It has no aggressor study.
     - nets-4.5 and nets-4.5.1 (each set's largest net just past and at its clip), nets-6.1 to nets-6.3 for every cell; ``plan:families:drive-1-range`` and ``plan:aggressors:lpflow_inputiso1p_1``

CI budget
---------

The measured lines come from ``CI_CORES=0,1 bash .ci/run`` with an empty HOME on a clean clone of commit 519b449 (2026-12-21), which passed (829 unit tests, and SIGNOFF PASS from both configurations) in 27 min 50 s on two cores. The datasheet stage now holds the one-aggressor CI nets of all five cells, one two-aggressor victim of each of the first two cells (12 cases) and the two-driver study (16 cases). Each line not built yet is estimated from that run: the datasheet's 344 s for about 450 points gives about 0.75 s a point on two cores, and each fault copy about 60 s.

.. list-table::
   :header-rows: 1

   * - stage in CI
     - points
     - two-core time
   * - unit tests
     - few, and ngspice checks of the decks, the extraction and the level-shifter bench
     - 60 s, measured
   * - datasheet: one-aggressor nets of five cells (320 points), two-aggressor victims (48 cases) and the pair of driven nets (16 cases) at tt, and the level shifter at tt_025C_1v80_lowlv_1v20
     - 384
     - 344 s, measured
   * - benchmarks: model load, and the ngspice cost on one core
     - its own
     - 372 s, measured
   * - ``signoff run`` of ``signoff/elcouple.toml``: seven benches, and seven fault entries
     - its own
     - 675 s, measured (benches 233 s, faults 442 s)
   * - ``signoff run`` of ``signoff/elcouple_lowlv.toml``: the level shifter's coupled and level benches, and two fault entries
     - its own
     - 215 s, measured (benches 69 s, faults 146 s)
   * - the ss corner for five cells, with its benches
     - about 400
     - about 10 min
   * - Liberty characterisation of five cells at tt and ss, and the level shifter at lowlv
     - about 2,100
     - 10 to 16 min

That comes to about 48 to 54 minutes on two cores, close to the 60 minutes that CI allows. Moving the benchmarks out of CI (6 min) and reusing the datasheet's sweeps in the fault copies are the next savings.
