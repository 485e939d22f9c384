Design review
=============

This table lists every failing case that a review of the design or of a release has found, and what now covers it. Use it to see which tests and runs hold each fix, and which parts still wait in ``signoff/pending``.

The design was reviewed once before any code was written (R1 to R10), and a second reading of the plan added three cases (S1 to S3). The first release was then read and run at review, which added V1 to V6, a review of the change to net families added N1 to N5, the work on several aggressors and driven nets added M1 to M4, and the work on the three later cells added L1 to L4. A review of commit e9ef669 read the benches, CI and records, ran the method on new nets and drew single-line faults at random, which added T1 to T16, and a review of the solvers added U1. A row whose part is not built yet names the row of ``signoff/pending`` that waits for it. Figures quoted in a row either name the run that made them or are left out.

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
     - The stop is on the residual (1e-5 C), and g' is reported for every case. The fixed point is under-relaxed, its factor halved each time the residual changes sign and doubled back once it keeps its sign, and must reach Newton-Raphson's Ceff within 0.1%. Near g' = +1 it can still stop at its 60 iterations.
     - miller-6.1 to miller-6.6 (slopes -0.5, -0.95, -3 and +0.95), miller-10.3 to miller-10.8 (counts at the limit), miller-14.1 to miller-14.7, miller-15.1 to miller-15.4, drivers-3.2 and drivers-3.7 to drivers-3.11; the solvers and ``*_fixed_point`` rows of ``signoff/elcouple.toml``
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
     - The driver studies (a pair and a row of four nets, each driven by a built cell) are solved together, and their reference is one transistor-level deck with every driver, wire and coupling. The gate judges the quiet validation points of every net per study, corner and edge, and the bench and the report give each net's worst error on its own. The slews of the driven nets are gated the same way, each slew threshold solved with the net's neighbours held at their delay solution.
     - drivers-4.1 (the reference deck against a hand-written testbench), the ``drivers_*`` rows of ``signoff/elcouple.toml`` and the ``neighbour_glitch`` fault; the per-net tables of ``reports/drivers.txt``; the ``drivers_slew*`` rows; ``plan:slew-classes``
   * - V1
     - The bench's reference shares the product's deck builder, so a swapped aggressor direction or a delay taken at the first crossing would pass every test and the sign-off.
     - high
     - A hand-written coupled testbench for lpflow_clkbufkapwr_4 (four cases at one arrival on Rv 700 ohm, Cv 110 fF, Cx 90 fF, both opposite cases recrossing 50%) was added, and the product's deck builder and measurement must match it within 0.5 ps. The bench now sizes the nets, sweeps F and counts roots from its own model on the netlist that ``signoff`` supplies, and no longer reads the root count from the CSV.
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
   * - T1
     - ``couple::terms`` clipped each aggressor's change to VDD before beta was formed, which is exactly the charge bounds, so ``factors_out_of_bounds`` could not fail: a neighbour that moved 3.6 V inside the window still gave 1 - beta = -1.
     - high
     - No factor is clipped. A driven neighbour whose own glitch moves it more than VDD inside the window breaks the assumption of the bounds, so the model gives such a net the class ``overswing`` and its factors are printed apart as ``overswing_factors``. No driven net of any driver study reached it (largest move 0.995 of VDD, development and validation of both studies on the working tree of this change), so no row lists it.
     - gates-1.1 to gates-1.3 (a ramp of twice the swing gives beta 4 and a count of 1, against 0 with the old clip), gates-2.1 to gates-2.5, aggressors-1.4
   * - T2
     - The pending filter of CI refused a list of patterns, so rows such as ``elcouple:spec`` or ``elcouple:spec:drivers_newton`` passed it, signoff printed SIGNOFF OPEN, which exits 0, and CI was green.
     - high
     - A row under a configuration's name (``*`` read as signoff reads it) may only leave a cell or corner out of the Liberty in signoff's form or give a reason that starts with ``tool:``. CI reads the last line of each configuration's log and fails unless it is SIGNOFF PASS, or SIGNOFF OPEN with only such rows.
     - runner-4.1 to runner-4.16, runner-6.1 to runner-6.12, runner-7.1 to runner-7.6 (a copy of the old ``.ci/run`` exits 0 on the three keys and on a missing log)
   * - T3
     - Each stage of ``make check`` ran in ``( ... ) || failed=...``, which turns ``-e`` off, so only a stage's last command counted.
     - high
     - Each stage runs as a make of its own under ``-eu -o pipefail``, so every command counts, and ``check`` still goes on to the signoff verdict and the pending list.
     - make-2.2 (``false`` as the first command of the datasheet stage of a copy of the Makefile makes ``make check`` fail; the old Makefile exited 0), make-2.3 to make-2.7
   * - T4
     - The benches filled any case missing from the written CSV from the couple stage's record, listed or not, and printed the count of quiet values withheld without holding it, so a views bug that blanked or dropped a passing edge's values passed.
     - high
     - A case missing from the written CSV is added only for an item that ``signoff/pending`` lists as left out, by name, and any other missing case fails the bench. Quiet values withheld from an unlisted item are counted in ``quiet_withheld_points``, which a ``*_withheld`` row of every bench holds to 0.
     - gates-3.3 (blanked values of an edge are counted), playback-4.14 to playback-4.17; fault ``blank_written_values`` (caught by ``isobufsrc_8_withheld``)
   * - T5
     - The benches checked each written net's wire against its study, but not the slews, arrival units and count of the cases that the study plans at CI scope.
     - medium
     - Every bench holds the written cases and the stage's record to the study's CI plan before it simulates: each planned case once, with its slew, direction, arrival unit (or aggressor count, or edge and skew), and no other case.
     - gates-4.1 to gates-4.6 (a dropped case, a changed slew, an extra case, a changed arrival or direction), playback-4.18
   * - T6
     - The benches decided each point's class with the product's own model, and every quiet-points row asked for one point an edge, so a fault that moved bad quiet points into another class passed.
     - high
     - ``tclsh studies/nets.tcl classes build`` writes the class of every CI validation case from the couple stage's record of a ``make datasheet`` run into a list that each study file names (``studies/*.classes.csv``). Every bench counts the cases whose class, from its own model or as written, differs from the list, and a ``*_classes`` row holds the count to 0.
     - gates-5.1 to gates-5.6, stage-1.4; fault ``overlap_widened`` (caught by ``isobufsrc_8_classes``)
   * - T7
     - The driver bench had no row on its cases outside the bracket, and its quiet points were summed over studies and edges, so a pair run whose falling edge had no quiet net passed. The README said the plain approximation was solved on every case.
     - medium
     - ``drivers_bounds_bracket`` holds the cases outside the bracket to 0, and ``drivers_pair_rise_points`` and ``drivers_pair_fall_points`` hold each edge of the CI study to at least one quiet net. The README now says that driven nets are solved with the start term only.
     - the rows of ``signoff/elcouple.toml``; the bench prints ``STUDY_EDGE_quiet_points`` for every study it runs
   * - T8
     - ``bin/elcouple`` printed MISS and exited 0 at every scope, so a new miss in ``make studies`` on a net of an item already left out passed everything.
     - high
     - At the studies scope every net that misses in a set other than development must stand in ``signoff/pending`` as ``plan:miss:KIND:OWNER/CORNER/EDGE/NET`` with a reason, or the command exits non-zero after writing every view; a listed net that no longer misses fails too. The CI scope still leaves the verdict to the bench.
     - elcouple-1.1 to elcouple-3.1; ``plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2``, ``plan:miss:drivers:row4/tt_025C_1v80/rise/row4.n1``
   * - T9
     - A left-out item's CI cases still held the gated worst, so leaving out could not clear a miss at CI scope.
     - medium
     - The CI cases of an item listed as left out leave the gated worst and are printed as ``left_out_quiet_worst_error_pct``; a ``[[spec]]`` row holds that figure to the error that the pending row quotes. Quiet points per edge count them.
     - gates-3.1, gates-3.2, gates-6.1 (every left-out item with CI cases has a row holding its quoted error); ``aggressors_isobufsrc_8_left_out_error``
   * - T10
     - The ngspice cost benchmark took 4.4 minutes of CI and gated nothing, and whole-run pairs could not resolve 5%.
     - medium
     - The benchmarks run in ``make bench``, outside ``make check``. The cost benchmark reads the stage's own CPU and that of its ngspice children from one run, and tcllib-critcl is installed for the cache keys.
     - make-2.8 (check runs no benchmark), make-3.1, make-3.2; ``benchmarks/ngspice_cost.txt`` (split 1.040, target 1.05) and ``benchmarks/model_load.txt``
   * - T11
     - The driver studies' validation draws of seeds 7341 and 7343 and the net families' draws of seeds 6211 and 6223 were replaced and no longer ran, and their misses stood on no list.
     - medium
     - Each replaced draw stays in its study file as a named set (draw6211, draw6223, draw7341, draw7343), rebuilt from its seed by ``studies/nets.tcl`` (draw6211, draw6223 and draw7343 match their committed history line for line; draw7341 was never committed). Only ``make studies`` runs them, the gate does not judge them, and the reports list each of their nets beside the current draws. Their misses stand in ``signoff/pending`` as ``plan:miss`` rows.
     - nets-11.1 to nets-11.3, studies-8.1 to studies-8.7 and studies-11.1 to studies-11.4; ``plan:miss:drivers:row4/tt_025C_1v80/rise/row4.n4`` and ``plan:miss:drivers:row4/tt_025C_1v80/fall/row4.n1``
   * - T12
     - No test held the drivers' leaning rule, their recrossing guard of 0.15, Newton-Raphson's restart from Cmax and its combined limit, the plain update after ten halvings, the stage's stop on Cv + 3 Cx past the sizing load, or ``csv::leftout`` on an unknown cell or corner.
     - medium
     - Each limit is tested at it and just past it, in both orders where a neighbour is picked. ``csv::leftout`` now refuses an owner that is no cell (or, for the driver views, no driver study) and a corner that is not in the corner table, naming the line.
     - limits-1.1 to limits-1.6, limits-2.1, limits-2.2, limits-3.1 to limits-3.4, limits-4.1, limits-4.2, limits-6.1, limits-6.2, stage-1.6, limits-7.3 to limits-7.7 (``lpflow_isobufsrc8/tt_025C_1v80/rise`` fails)
   * - T13
     - The plain approximation's Ceff, the real cell's holding resistance with the rail each model reads, and the ss sizing clips had no second calculation.
     - medium
     - The plain and corrected Ceff of one lpflow_isobufsrc_8 case are worked out from a committed F table (221.633 fF and 239.637 fF, 8.1% apart). A hand-written testbench forces 4 uA into X (175.2 ohm low and 1042.1 ohm high, against the product's 175.7 and 1048.8 ohm). Both ss clips are simulated again at ss_100C_1v60 and give 1499.99 ps from 20% to 80%.
     - handcalc-1.1 to handcalc-1.6 (a start term in the plain map, or the two swapped, fails), handcalc-2.1 to handcalc-2.7 and stage-1.8 (each table's resistance and far rail), handcalc-3.1 to handcalc-3.5 (twice the load or the other edge misses by 20% to 99%)
   * - T14
     - Records were untrue: the study files said their draws had judged no commit, the pending list quoted class errors that no committed report held and CPU times without a run, ``plan:histogram-slews`` said iteration plots were not built, no record showed the changed faults caught, and ``first_aggressor_only.patch`` said the later aggressors held their level.
     - low
     - The study files name the commit their draws first judged. The reports of several aggressors and of the driver studies give the worst error of each class, and the pending rows quote the committed ``make studies`` reports. The cost row is gone, since ``make bench`` now meets its target in one run. The iteration plots are named as built. The fault patches were rewritten for the unclipped factor and say what they change. The CI run's fault verdicts are kept in ``samples/signoff/faults.txt``.
     - ``samples/studies/``, ``samples/signoff/faults.txt``, gates-7.1 (every patch says it is a deliberate test bug, applies to the tree and has a fault entry)
   * - T15
     - Two single-line faults of the review's random draw survived: dropping ``set sources {}`` before each neighbour of a driven net (the row of four only), and dropping ``continue`` in ``csv::leftout``.
     - medium
     - A three-net row checks each neighbour waveform of its middle net against the one built for that neighbour alone, and pending lists with a blank first line and a ``#`` comment without a space are read.
     - limits-5.1 (0.520 V against 0.208 V with the line dropped), limits-7.1, limits-7.2
   * - T16
     - No unit test reached ``couple::study`` or ``aggressors::row``, and the datasheet exited 0 after writing an empty table of several aggressors.
     - medium
     - A small study of one short net, one victim with two aggressors and a two-net driver study runs the stage at CI scope in the unit tests. ``bin/elcouple`` exits non-zero, naming the table, when a table that its scope plans has no rows. The small study found a driven net (duo.n1) that the model calls quiet at 2.30 of the bound, which stays in as a listed miss.
     - stage-1.1 to stage-1.8, stage-2.1, stage-2.2, elcouple-4.1, elcouple-4.2; ``tests:stage-1.7``
   * - U1
     - The fixed point stopped unconverged where g' < -1, and its stand-in used Newton-Raphson's slope.
     - high
     - Its factor is halved when the residual changes sign and restored as it settles.
     - ``*_fixed_point`` rows, fault ``fixed_point_plain``, miller-15.1 to miller-15.4, drivers-3.11

CI budget
---------

The measured lines come from ``CI_CORES=0,1 bash .ci/run`` with an empty HOME on a clean clone of commit 0088bab (2026-12-21), with nothing else running on the machine. It passed (1107 items: 1106 unit tests and the signoff item, with the listed miss ``tests:stage-1.7``, and SIGNOFF PASS from both configurations) in 16 min 43 s on two cores. A run of commit b8b2479, whose solver lacks only the recovery of the fixed point's factor, took 23 min 3 s while ``make studies`` ran on other cores, and two runs of the same code (commits 36dbaae and 2a79b29) took 29 min 47 s and 40 min 38 s, so the time of the same code on this machine varies by more than a third. The lines not built yet keep their estimates from the run of 36dbaae (1.0 s a point and 70 s a fault copy on two cores), which are slower than this run's 0.55 s and 40 s.

.. list-table::
   :header-rows: 1

   * - stage in CI
     - points
     - two-core time
   * - unit tests
     - few, and ngspice checks of the decks, the extraction, the level-shifter bench, the small study, the second simulations and the slews' testbenches
     - 77 s, measured
   * - datasheet: one-aggressor nets of five cells (320 points), two-aggressor victims (48 cases) and the pair of driven nets (16 cases) at tt, and the level shifter at tt_025C_1v80_lowlv_1v20, each with its delay and its slew
     - 384
     - 248 s, measured
   * - ``signoff run`` of ``signoff/elcouple.toml``: seven benches, and eleven fault entries
     - its own
     - 552 s, measured (benches 124 s, faults 428 s)
   * - ``signoff run`` of ``signoff/elcouple_lowlv.toml``: the level shifter's coupled and level benches, and two fault entries
     - its own
     - 125 s, measured (benches 34 s, faults 91 s)
   * - the ss corner for five cells, with its benches
     - about 400
     - about 11 min
   * - Liberty characterisation of five cells at tt and ss, and the level shifter at lowlv
     - about 2,100
     - 10 to 16 min

That comes to about 38 to 44 minutes on two cores. A third slower, as the run of 2a79b29 was, it would be about 52 to 60 minutes, at the 60 minutes that CI allows, so ``plan:ci-budget`` stands until the ss stage is measured. The fault copies are the largest stage (8.7 minutes for thirteen entries), and the slews' Tcl solves are the largest part of the datasheet's growth, so reusing the datasheet's sweeps and solves in the fault copies, and solving the cases of a run in parallel workers, are the next savings.
