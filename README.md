# elcouple-datasheet

elcouple-datasheet gives you reference timing data for five sky130_fd_sc_hd lpflow cells (lpflow_inputiso1p_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4, lpflow_isobufsrckapwr_16 and the level shifter lpflow_lsbuf_lh_isowell_4) that drive long nets coupled to other nets. For each cell it simulates, in ngspice, the victim driving a family of met2 and met3 nets built from the kit's own wire data (each a lumped Rv to a far node, with Cv to ground and Cx to one switching neighbour), finds the effective capacitance and Miller factor that make a decoupled net reproduce the coupled delay, and checks that decoupled delay against direct coupled runs. The same method covers a victim with two or three switching neighbours, and nets driven by the cells themselves and coupled to each other, which are solved together with one Ceff per net. The method is the decoupling approximation of "Miller Factor for Gate-Level Coupling Delay Calculation" (Chen, Kirkpatrick and Keutzer). Every number comes from the project's own ngspice runs on the kit's transistor netlists, except for the level shifter, which is simulated from a netlist extracted from the kit's layout (see Level shifter).

## Quick start

You need the sky130A kit under `$PDK_ROOT`, ngspice 45 and the `signoff` command on your PATH. The make targets install the Debian packages they use (tcllib, its C accelerators tcllib-critcl, and gnuplot-nox) when they are missing.

| command | what it does |
|---|---|
| `make datasheet` | runs the CI net of each cell (one validation net, its first 8 arrivals) and writes every view, for four cells at tt_025C_1v80 and for the level shifter at tt_025C_1v80_lowlv_1v20 |
| `make check` | runs every unit test, the datasheet and `signoff run` on `signoff/elcouple.toml` and `signoff/elcouple_lowlv.toml`, keeping each run's output in `build/signoff-NAME.log`, then prints `signoff/pending` and each stage's time; a failed command of any stage fails it, and every later stage still runs unless deps failed |
| `make bench` | runs the model-load and ngspice-cost benchmarks and writes their reports to `benchmarks/`; it is not part of CI |
| `make studies` | runs every development and validation net, victim and driver study into `build/studies/` and copies the reports to `samples/studies/`; it fails on a net that misses and is not listed in `signoff/pending` (see Outputs), and it is not part of CI |

`make netlists` extracts the level shifter from the kit's GDS again (Magic on the PATH); its output is committed, so neither the datasheet nor CI runs it.

`make datasheet JOBS=2` limits the ngspice sessions that run at once (the default is the core count). While sessions run, the pool prints how many of them are done, how many came from the cache and the time since the call began, on one line that it redraws on a terminal and as a few plain lines in a log. `bin/elcouple datasheet --cells lpflow_isobufsrc_8 --corner tt_025C_1v80` selects cells and the corner directly, and `--scope studies` runs the whole families. With `CELLS` or `CORNER` given, `make datasheet` runs that one selection only.

## Outputs

| path | content |
|---|---|
| `build/tt_025C_1v80/csv/CELL.csv` | every case with its net, its aggressor's arrival, slew (`aggressor_slew_ps`, 20% to 80%, as the input slew) and direction, the class from the model beside the class its coupled run would give (`measured_class`), the Miller factor `beta` and the Cx multiplier `one_minus_beta` with its bounds, the start term, Ceff, both iteration counts with the fixed point's last relaxation factor (`fp_relaxation`), g', the fixed point's disagreement with Newton-Raphson, the decoupled delay (simulated at Ceff and interpolated from F), the plain approximation's Ceff, delay and error, the coupled delay, the fixed 0X, 1X and 2X delays and every error; then the same solve at each slew threshold (`slew_lower_*` and `slew_upper_*`: class, factor and bounds, Ceff, both iteration counts, relaxation factor, solver agreement, plain Ceff), the slew's class, the coupled, decoupled (simulated and interpolated), plain and fixed-factor slews with their errors; the columns `unwritten` and `slew_unwritten` say why a row carries no decoupled delay or slew |
| `build/tt_025C_1v80/plots/*.svg` | decoupled against coupled delay and slew over every validation point, coloured by class, and the error histograms of delays and slews with the fixed factors, drawn by gnuplot; a run with development points also draws delay against aggressor arrival for each net |
| `build/tt_025C_1v80/reports/CELL.txt` | the nets, the share of each class, how often the model's class differs from the coupled run's, the worst error of each class and of each validation net, the validity of the method by net region, and the solver figures, with the command, date and revision of the run |
| `build/tt_025C_1v80/csv/CELL.aggressors.csv` | every case of a victim with several aggressors: each aggressor's Cx, arrival, slew (20% to 80%), direction and `1 - beta`, with the same class, solver and delay columns |
| `build/tt_025C_1v80/csv/drivers.csv` | one row per net of each case of a driver study: its cell, edge and input skew, its neighbours, class, Ceff and the factor of each neighbour, both solvers' iteration counts for the case, the net's last relaxation factor and its fixed point's disagreement with Newton-Raphson, and the decoupled, coupled and fixed-factor delays |
| `build/tt_025C_1v80/reports/CELL.aggressors.txt`, `reports/drivers.txt` | the victims or studies, class shares, the worst quiet error of each victim or of each net on its own, and both solvers' iteration counts |
| `build/tt_025C_1v80/plots/CELL_aggressors_decoupled_vs_coupled.svg`, `plots/drivers_STUDY_iterations.svg` | decoupled against coupled delay of the victims with several aggressors, and the iteration counts of the fixed point and Newton-Raphson side by side for each driver study |
| `build/tt_025C_1v80/couple/` | the couple stage's own record of every case, which the views and the benches read |

The level shifter's files lie under `build/tt_025C_1v80_lowlv_1v20/` in the same layout. Times are in ps and capacitances in fF in the CSV. Delays run from the input's 50% crossing to the far node's 50% crossing, and the coupled delay is taken at the last crossing. Error is (decoupled - coupled) / coupled.

A decoupled delay is written only for a quiet-class point of a validation net whose cell, corner and edge passed the gate in the same run, and a decoupled slew only for a point whose slew is quiet and whose cell, corner and edge passed the slew gate. A slew left out by a `plan:slew_views`, `plan:aggressor_slew_views` or `plan:driver_slew_views` row in `signoff/pending` keeps its row with the delays, and its slew values are blank with `slew_unwritten` set to `left out`. A miss withholds the values of that cell, corner and edge (or of that driver study, corner and edge) and prints a line `elcouple: MISS ...` naming it. `make datasheet` still exits 0 on a miss, because the sign-off bench judges the written values and fails on withheld values until the item is listed in `signoff/pending` as left out.

No bench judges the nets of `make studies`, so `bin/elcouple` judges them itself at the studies scope. A net misses when one of its quiet points in any set other than development lies over its bound or has no value to judge. The named sets of earlier validation draws are judged too, although they gate nothing. Every net that misses must be listed in `signoff/pending` on a row of its own, with a reason after it:

    plan:miss:KIND:OWNER/CORNER/EDGE/NET  reason

KIND is `single`, `aggressors` or `drivers` for delays and `slews`, `aggressor_slews` or `driver_slews` for slews, OWNER is the cell, or the study for `drivers` and `driver_slews`, and NET is the `net` column of the CSV (for example `w2` or `row4.n1`). After writing every view, the command exits non-zero and names each net that misses without such a row. A row whose net does not miss fails the run too, when the run judged points of that owner, corner and edge, so a run of fewer cells does not fail on another cell's rows. At every scope, the command also exits non-zero when a table that the run plans has no rows: the table of each cell, its table of several aggressors when its victims are planned, and the rows of each driver study whose cells are all in the run.

## Sign-off

`signoff` is a tool that the project needs. `make check` ends with `signoff run signoff/elcouple.toml` (four cells at tt_025C_1v80) and `signoff run signoff/elcouple_lowlv.toml` (the level shifter at tt_025C_1v80_lowlv_1v20), and only a last line of `SIGNOFF PASS` from each is signed off. Its benches (`signoff/coupled_bench.tcl`) size the nets and sweep F again on the netlist and models that `signoff` supplies, decide each point's class from that model alone, run fresh coupled decks at the written validation arrivals, and judge the quiet class. The figures below are held by `[[spec]]` rows, and the bench also prints the share and worst error of each class, of each edge and of each validation net, the plain approximation's worst error, and how often the fresh coupled run's own class differs from the model's.

| figure | limit |
|---|---|
| `quiet_delay_error_over_bound` | worst validation error over its bound (the larger of 5% of the coupled delay and 2 ps) of every quiet-class point and every written value, at most 1 |
| `quiet_unjudged_points` | quiet-class validation points with no decoupled value to judge, 0 |
| `rise_quiet_points`, `fall_quiet_points` | quiet-class validation points that each edge's gate judges, at least 1 |
| `quiet_withheld_points` | quiet-class validation points with no written value whose item `signoff/pending` does not list as left out, 0 |
| `listed_class_mismatches` | validation cases whose class, from the bench's own model or as written, differs from the study's committed class list, 0 |
| `factors_out_of_bounds` | factors 1 - beta at the root, never clipped, that lie outside their charge bounds, 0 |
| `cases_outside_bracket` | cases whose f has no root in [Cmin, Cmax], 0 |
| `solver_disagreement_pct` | largest disagreement of a converged fixed point's Ceff from Newton-Raphson's, at most 0.1% |
| `fixed_point_misses` | solves of the written validation cases, at the delay threshold and at both slew thresholds wherever f has a root, where the fixed point does not converge or ends more than 0.1% from Newton-Raphson's Ceff, 0 (each miss is named) |
| `quiet_slew_error_over_bound`, `quiet_slew_unjudged_points`, `rise_quiet_slew_points`, `fall_quiet_slew_points`, `slew_withheld` | the same figures for the decoupled slew, whose class is quiet only where the classes at both slew thresholds are, with the same bound on the coupled slew |
| `slew_lower_factors_out_of_bounds`, `slew_upper_factors_out_of_bounds` | factors 1 - beta at each slew threshold outside their charge bounds ([-4, 6] at the threshold reached first, [-0.25, 2.25] at the last), 0 |
| `slew_lower_cases_outside_bracket`, `slew_upper_cases_outside_bracket` | cases at each slew threshold whose f has no root in [Cmin, Cmax], 0, apart from those that the coupling alone carries to the threshold, which are printed as `slew_lower_crossed_by_coupling` and `slew_upper_crossed_by_coupling` |
| `slew_lower_solver_disagreement_pct`, `slew_upper_solver_disagreement_pct` | the same disagreement at each slew threshold, at most 0.1% |
| `slew_lower_listed_class_mismatches`, `slew_upper_listed_class_mismatches` | validation cases whose class at that slew threshold differs from the committed class list, 0 |

Before it simulates, each bench holds the written cases and the couple stage's record to the study's CI plan: every planned case once, with its slew, direction and arrival, and no other case. The cases of an item that `signoff/pending` lists as left out, by cell or study, corner and edge, are judged apart on the values that the couple stage recorded, and their worst error is printed as `left_out_quiet_worst_error_pct`. A `[[spec]]` row holds that figure to the error that the pending row quotes, so the row is changed when the figure moves and removed when the item passes.

The class list of each study (`studies/*.classes.csv`) is written by `tclsh studies/nets.tcl classes build` from the couple stage's record of a `make datasheet` run. When a change of the model moves a CI case to another class, the list is written again in the same commit.

The benches of several aggressors (`signoff/aggressors_bench.tcl`, one per cell) and of the driver studies (`signoff/drivers_bench.tcl`) do the same for their own tables: they check every written victim or net against its study, rebuild the reference decks on the models and netlist that `signoff` supplies, decide classes from their own model and judge every written value. Their `[[spec]]` rows hold the same figures, every aggressor's `1 - beta` against its own bounds, the quiet points of each driver study on each edge (at least 1), its cases outside the bracket (0) and the cases where Newton-Raphson did not converge (0). A driven net whose model moves a neighbour by more than VDD inside its window lies outside the charge bounds' assumption, so it takes the class `overswing` and its factors are printed apart as `overswing_factors`. The driver bench prints each net's worst quiet error on its own, and both solvers' iteration counts.

Ten planted faults (`tests/faults/`), in thirteen fault entries, must each turn one of these rows into a failure: a flipped aggressor sign (on lpflow_isobufsrc_8, lpflow_clkbufkapwr_4, lpflow_isobufsrckapwr_16 and the level shifter), the delay factor taken at a slew threshold, a start term four times too large, only the first of several aggressors counted, a driven neighbour taken without the glitch its neighbours put on it, an overlap class widened to two windows (caught by the class list), the written values of every rising row blanked (caught by the count of withheld values), the Ceff of the two slew thresholds swapped when the decoupled slew is formed (caught by the slew error), the fixed point's factor held at 1 (caught by the count of fixed points that miss), and LOWLVPWR and VPWR swapped in the level shifter's decks (caught by X's high level, below). What is not met or not built yet stands in `signoff/pending`, which CI prints.

CI (`.ci/run`) reads the last line of `build/signoff-elcouple.log` and `build/signoff-elcouple_lowlv.log` and fails unless each is `SIGNOFF PASS`, or `SIGNOFF OPEN` while every row of `signoff/pending` may stand. A missing log or a last line that is no verdict of that configuration fails CI too. A row may stand when its key starts with `plan:` or `tests:` (the project's own rows), when it leaves a cell or corner out of the Liberty in signoff's own form (`NAME:liberty:CELL/CORNER/present` or `NAME:liberty:CORNER/present`, with NAME `elcouple` or `elcouple_lowlv`), or when it names a configuration and its reason starts with `tool:`, unless it could cover an accuracy gate (a `spec` row on delay, bounds or solvers, or the `reference` and `arcs` checks), which never stands on the list. A key names a configuration when its NAME, the part before the first colon, can match a configuration's name with `*` read as signoff reads it, so `elc*:spec` counts. Every other row fails CI, because a row under a configuration's name turns a failed check into `SIGNOFF OPEN`, which exits 0.

## Cells and supplies

Each cell is studied on its A to X arc, with its other input held at the level that passes A. Every rail is driven by its own source, named after the rail in the deck (`vvpwr`, `vkapwr`, `vlowlvpwr`), so a deck shows which supply feeds which stage.

| cell | function | side input | rails of the deck |
|---|---|---|---|
| lpflow_inputiso1p_1 | X = A \| SLEEP | SLEEP at 0 V | VPWR |
| lpflow_isobufsrc_8 | X = A & !SLEEP | SLEEP at 0 V | VPWR |
| lpflow_clkbufkapwr_4 | X = A | none | KAPWR for A and X, VPWR |
| lpflow_isobufsrckapwr_16 | X = A & !SLEEP | SLEEP at 0 V | KAPWR for the output stage, VPWR for the A stage |
| lpflow_lsbuf_lh_isowell_4 | X = A | none | LOWLVPWR for the A stage, VPWR for the output stage |

### Level shifter

The kit's SPICE netlist of lpflow_lsbuf_lh_isowell_4 does not switch in ngspice. It places the sources of the output pull-down and input nfets on an internal net (`a_424_82#`) that never reaches VGND, and at tt its output stays at 0.43 V with A low and 0.90 V with A high. The cell is therefore simulated from `netlists/lpflow_lsbuf_lh_isowell_4.spice`, which `netlists/extract.tcl` extracts with Magic from the kit's GDS (`extract all`, `ext2spice lvs`, devices only, no parasitics) and which is committed with that script. The extraction has the kit's ports in the kit's order and the kit's 22 devices with the same models, W and L. The one difference is that Magic joins the cell's two VGND rails, which both carry the VGND label, so those sources reach VGND. `tests/netlist.test` holds the ports and the device counts, checks that the extraction switches to within 20 mV of both rails and that the kit's netlist still does not, and reruns the script to compare its output with the committed file. `signoff/elcouple_lowlv.toml` names the same netlist for the cell (its `netlist` key), so the sign-off benches simulate the netlist that the datasheet uses.

The level shifter runs at tt_025C_1v80_lowlv_1v20: tt models at 25 C, VPWR 1.8 V and LOWLVPWR 1.2 V. The kit ships no tables at that corner, so its measurement definitions come from the tt_025C_1v80 header, its rails from the project's corner table, and its configuration carries `unlike_kit`. The input ramps between 0 V and LOWLVPWR, the input threshold is 50% of LOWLVPWR (0.6 V), and the output thresholds are shares of VPWR (0.36, 0.9 and 1.44 V). Every bench checks that `signoff` simulates the corner at the corner table's VDD, temperature, process and LOWLVPWR.

A second bench, `signoff/shifter_bench.tcl`, builds the cell's decks through the same generator, drives X into 10 fF and prints X's high and low levels and the 50% delay of each edge. Its `[[spec]]` rows hold X's high level to at least 1.78 V and its low level to at most 20 mV. With LOWLVPWR and VPWR swapped in the decks (the `level_shifter_rails` fault) X rises only to 1.2 V, which that row catches by value. `tests/shifter.test` gave 1.800 V and 0 V, and delays of 229.9 ps rising and 434.6 ps falling, within 0.5 ps of a hand-written testbench.

## Net families

`studies/nets.tcl` reads the sheet resistance and minimum width and spacing of met2 and met3 from the kit's Magic technology file (`sky130A.tech`), and their coupling and ground capacitance per um from the kit's OpenRCX rules (`rules.openrcx.sky130A.nom.calibre`, over the substrate). A net is a layer, a length, a spacing (minimum or twice minimum) and one switching neighbour at that spacing; the second neighbour is quiet and its coupling counts in Cv. The generator writes `studies/CELL.study` and `studies/CELL.points.csv`; rerun it rather than editing them.

| layer | sheet (ohm/sq) | width (um) | min spacing (um) | Cx at min / double spacing (fF/um) | Cv at min / double spacing (fF/um) |
|---|---|---|---|---|---|
| met2 | 0.125 | 0.14 | 0.14 | 0.1045 / 0.0801 | 0.1129 / 0.0904 |
| met3 | 0.047 | 0.30 | 0.30 | 0.1103 / 0.0792 | 0.1198 / 0.0911 |

So Cx / (Cv + Cx) lies between 0.465 and 0.481 on every net. Each family is clipped so that Cv + 3 Cx stays within the load at which the cell's output slew reaches 1.5 ns at ss_100C_1v60, the slowest corner that will run it. The clip and the longest net of each layer and spacing are:

| cell | clip (fF, rising output) | met2 min | met2 double | met3 min | met3 double |
|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | 104.0 | 243 um | 314 um | 230 um | 316 um |
| lpflow_isobufsrc_8 | 396.2 | 929 um | 1198 um | 879 um | 1206 um |
| lpflow_clkbufkapwr_4 | 415.3 | 973 um | 1255 um | 921 um | 1264 um |
| lpflow_isobufsrckapwr_16 | 1200 (largest load swept) | 2000 um | 2000 um | 2000 um | 2000 um |
| lpflow_lsbuf_lh_isowell_4 | 415.3 | 974 um | 1255 um | 921 um | 1264 um |

The drive-1 lpflow_inputiso1p_1 is clipped hard: its nets run from 200 um to at most 316 um, with Rv of 31 ohm to 280 ohm, so its reference data says nothing about longer nets from that cell. The drive-16 lpflow_isobufsrckapwr_16 stays below a 1.5 ns slew up to the largest load of the sizing sweep (1.2 pF), so its nets reach the 2 mm longest net on every layer and spacing. The level shifter is sized at ss_100C_1v60 as well, where the corner table holds LOWLVPWR at VDD, although its studies run at tt_025C_1v80_lowlv_1v20.

Each cell has seven development nets at fixed lengths with aggressor slews of 40, 150 and 500 ps at 17 arrivals, and four validation nets, one on each layer and spacing, drawn with a fixed seed from 200 um to the longest net and none equal to a development net, with two aggressor slews drawn from 60 to 400 ps and 12 drawn arrivals. The development lengths depend on the cell's reach:

| set | cells | met2 min (um) | met2 double (um) | met3 min (um) | met3 double (um) |
|---|---|---|---|---|---|
| long | lpflow_isobufsrc_8, lpflow_clkbufkapwr_4, lpflow_lsbuf_lh_isowell_4 | 250, 500, 850 | 1100 | 400, 800 | 650 |
| wide | lpflow_isobufsrckapwr_16 | 300, 900, 1500 | 1900 | 600, 1300 | 1800 |
| short | lpflow_inputiso1p_1 | 205, 225, 240 | 300 | 210, 228 | 280 |

CI runs the validation net with the largest Rv Cx of each cell at its first 8 arrivals.

## Accuracy

The table gives the validation points of `make studies` on a clone of commit 2164413 (2026-12-20), over all four validation nets of each cell. Every class rule was chosen on the development nets before this validation draw was run. The bound of each point is the larger of 5% of its coupled delay and 2 ps. The plain column solves the same points without the start term of the paper's Section 4, and is reported only. The last column counts the quiet points where the quiet-aggressor load Cv + Cx misses the bound, which are the points that test the coupling. `doc/method.rst` gives the validity table by net region.

| cell | edge | quiet points | worst error | worst error, plain | worst error over bound | quiet points that test the coupling |
|---|---|---|---|---|---|---|
| lpflow_isobufsrc_8 | rise | 60 of 192 | 3.31% | 6.76% | 0.66 | 52 |
| lpflow_isobufsrc_8 | fall | 13 of 192 | 0.47% | 1.92% | 0.09 | 11 |
| lpflow_clkbufkapwr_4 | rise | 63 of 192 | -2.51% | 5.45% | 0.50 | 29 |
| lpflow_clkbufkapwr_4 | fall | 41 of 192 | 0.46% | 2.82% | 0.09 | 20 |

The three later cells were judged by `make studies` on a clone of commit 8645a1c (2026-12-21), with the level shifter at tt_025C_1v80_lowlv_1v20. Their validation draws were made after the class rules had been fixed on the development nets of the first two cells, and the rules were not changed once their own development nets had been run. `make studies` on a clone of commit ffc9a94 gave the same figures. `make studies` on a clone of commit 54bc8e1, whose final runs also hold the slews' loads and so run to a later stop, moved the worst falling error of lpflow_isobufsrckapwr_16 from 1.158% to 1.165% and its plain error from 1.925% to 1.933%, and no other figure of these tables. `make studies` on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee gave the same figures, and `samples/studies/` holds its reports, whose revision reads 2a79b29-dirty.

| cell | edge | quiet points | worst error | worst error, plain | worst error over bound | quiet points that test the coupling |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | rise | 107 of 192 | -3.17% | 4.64% | 0.63 | 17 |
| lpflow_inputiso1p_1 | fall | 103 of 192 | 0.28% | 0.28% | 0.06 | 19 |
| lpflow_isobufsrckapwr_16 | rise | 72 of 192 | 0.97% | 1.58% | 0.19 | 5 |
| lpflow_isobufsrckapwr_16 | fall | 69 of 192 | 1.16% | 1.93% | 0.23 | 5 |
| lpflow_lsbuf_lh_isowell_4 | rise | 96 of 192 | 1.27% | 2.39% | 0.25 | 32 |
| lpflow_lsbuf_lh_isowell_4 | fall | 69 of 192 | -2.83% | -2.83% | 0.57 | 14 |

On the drive-16 cell few quiet points test the coupling, because on its validation nets the quiet-aggressor load already lands within the bound at most points, and `signoff/pending` says so.

The quiet class holds where the aggressor ends well before the victim's window or overlaps its threshold crossing late in the window. Where an aggressor ends inside the window on these nets, the decoupled delay misses by up to 10% on the validation nets, and a late opposite aggressor can turn the victim back by up to -46%; those points stand in their own classes (below), with their worst errors in `signoff/pending`.

### Several aggressors and driven nets

`make studies` on a clone of commit 2c2f767 (2026-12-21) judged the victims with two and three switching neighbours and the studies of two and four nets driven by the cells. It gave the same one-aggressor figures as above. `make studies` on a clone of commit ffc9a94 gave the same figures again and adds the replaced draws and the worst error of each class. `make studies` on a clone of commit 54bc8e1 gave the same figures of this table too, and so did the run on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee, whose reports `samples/studies/` holds. `doc/method.rst` gives their design, how their settings were chosen and the full tables.

| table | cell or net | edge | quiet validation points | worst quiet error | error over bound |
|---|---|---|---|---|---|
| several aggressors | lpflow_isobufsrc_8 | rise | 11 | 6.45% | 1.29, left out and listed |
| several aggressors | lpflow_isobufsrc_8 | fall | 3 | 0.34% | 0.07 |
| several aggressors | lpflow_clkbufkapwr_4 | rise | 7 | 0.37% | 0.07 |
| several aggressors | lpflow_clkbufkapwr_4 | fall | 4 | 0.14% | 0.03 |
| pair | n1 (lpflow_isobufsrc_8) | both | 5 | -0.63% | 0.13 |
| pair | n2 (lpflow_clkbufkapwr_4) | both | 5 | -0.91% | 0.18 |
| row of four | n1 to n4 | rise | 10 | -5.24% (n1) | 1.05, left out and listed |
| row of four | n1 to n4 | fall | 8 | 1.49% (n3) | 0.30 |

A driven net sees each neighbour as that neighbour's own decoupled waveform, kept as its 5% to 95% crossings from its F sweep at its Ceff, with the glitch that the victim and its other neighbours put on it before it starts. Every net of a case is solved at once by the fixed point and by Newton-Raphson with a finite-difference Jacobian. In the run on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee, both solvers converged on every one of the 156 cases of both studies, the fixed point in at most 26 iterations (median 9 to 12 by study and set) and Newton-Raphson in at most 25 over its two starts (median 3 to 4).

### Slews

`make studies` on a clone of commit 54bc8e1 (2026-12-21) judged the decoupled slews of every validation set, with the delays' class rules at both slew thresholds. The bound is the larger of 5% of the coupled slew and 2 ps. Only the slews of lpflow_clkbufkapwr_4 with several aggressors and of the pair of driven nets stay within it, so those are the only slews written; every other cell, edge and table below is left out of the written slews and stands in `signoff/pending` with its measured error, while its delays are still written where they pass. On the development nets of that run the quiet slews missed by up to 5.93 of the bound as well, and `doc/method.rst` (Slews) says where and why a slew class of its own is still to be chosen.

| table | cell or study | edge | quiet validation slews | worst quiet error | worst, plain | error over bound | written |
|---|---|---|---|---|---|---|---|
| one aggressor | lpflow_isobufsrc_8 | rise | 62 | +6.86% | +6.86% | 1.37 | left out |
| one aggressor | lpflow_isobufsrc_8 | fall | 12 | +10.12% | +10.12% | 2.02 | left out |
| one aggressor | lpflow_clkbufkapwr_4 | rise | 54 | -15.49% | -15.49% | 3.10 | left out |
| one aggressor | lpflow_clkbufkapwr_4 | fall | 38 | -8.42% | -8.42% | 1.68 | left out |
| one aggressor | lpflow_inputiso1p_1 | rise | 66 | -8.76% | -8.76% | 1.75 | left out |
| one aggressor | lpflow_inputiso1p_1 | fall | 76 | -6.12% | -6.12% | 1.22 | left out |
| one aggressor | lpflow_isobufsrckapwr_16 | rise | 64 | -17.57% | -17.57% | 3.51 | left out |
| one aggressor | lpflow_isobufsrckapwr_16 | fall | 61 | -14.23% | -14.23% | 2.85 | left out |
| one aggressor | lpflow_lsbuf_lh_isowell_4 | rise | 81 | -17.52% | -17.52% | 3.50 | left out |
| one aggressor | lpflow_lsbuf_lh_isowell_4 | fall | 56 | -15.36% | -15.36% | 3.07 | left out |
| several aggressors | lpflow_isobufsrc_8 | rise | 8 | +5.79% | +5.79% | 1.16 | left out |
| several aggressors | lpflow_isobufsrc_8 | fall | 3 | +7.31% | +6.44% | 1.46 | left out |
| several aggressors | lpflow_clkbufkapwr_4 | rise | 5 | +4.04% | +4.04% | 0.81 | yes |
| several aggressors | lpflow_clkbufkapwr_4 | fall | 3 | +2.02% | +2.02% | 0.40 | yes |
| driven nets | pair | rise | 2 | +1.38% | - | 0.27 | yes |
| driven nets | pair | fall | 2 | -4.74% | - | 0.95 | yes |
| driven nets | row of four | rise | 4 | -30.42% | - | 6.08 | left out |
| driven nets | row of four | fall | 3 | -13.48% | - | 2.70 | left out |

### Cost of the method

`benchmarks/ngspice_cost.tcl` runs the couple stage of lpflow_isobufsrc_8 once through `bin/elcouple` on one core with an empty build folder, and runs the same decks once as bare `ngspice -b` calls on the same core. The stage runs under `benchmarks/stage_cpu.tcl`, which reads the process's own CPU time and that of the ngspice sessions it waited for from `/proc/self/stat` when the stage ends. The target of 1.05 is judged on the split (own + ngspice) / ngspice of that one run, because both parts move alike with the machine's speed, while the wall and CPU ratios of the two runs, which the benchmark prints beside it, swing by up to 30% between runs of the same decks. `make bench` runs it after the model-load benchmark, outside CI, and `benchmarks/ngspice_cost.txt` and `benchmarks/model_load.txt` keep the reports of their last runs, which name those runs. On the working tree of the change that moved the benchmarks out of CI, based on commit de60c39 (2026-12-21), the stage's own Tcl took 5.28 s against 133.31 s of ngspice, a split of 1.040, and the wall ratio was 1.055.

`make deps` and CI install tcllib's C accelerators (`tcllib-critcl`), because the cache key of every deck is a SHA-256 of its text. With them, hashing the 22 decks of this stage takes 0.005 s instead of 0.34 s to 0.40 s in tcllib's Tcl code (11 ms a deck of 2.7 kB), which is about 7% of the stage's own Tcl on a full cache.

## How a case is solved

The victim's start ts is extrapolated from the 20% and 80% crossings of the decoupled waveform as a straight ramp, and dVa, the aggressor's change over [ts, t50], is exact for a ramp. The Miller factor is beta = dVa / dVv, where dVv is the victim's change from its rail to the 50% threshold, and the decoupled net replaces Cx by (1 - beta) Cx. Charge that the aggressor couples onto the victim before ts, while the driver still holds its rail, is taken from the glitch model of the paper's Section 4 (a first-order circuit of the driver's holding resistance, measured in ngspice, plus Rv, against Cv + Cx). That charge is not asked of the driver, so each case solves

    Ceff = Cv + (1 - beta) Cx - (Cv + Cx) V0 / dVv

where V0 is the glitch model's offset at ts. The last term is the CSV's `start_term_ff`. The plain decoupling approximation, without that term, is solved on every case of one aggressor and of several aggressors too, and its error is reported beside the corrected one. Nets driven by cells are solved with the start term only, so the driver tables and report have no plain columns. The fixed point and Newton-Raphson both start at Cmax and stay on the bracket given by the charge bounds on 1 - beta, which for one aggressor at 50% are [-1, 3], so Ceff lies in [Cv - Cx, Cv + 3 Cx] (never below 1 fF). The fixed point updates C by w (g(C) - C), with w starting at 1, halved each time the residual changes sign and doubled back toward 1 once the residual keeps its sign for two steps, so it also settles where g' at the root lies below -1. Newton-Raphson takes g' by central difference, and its Ceff is the one written. Both stop when the residual is below 1e-5 C, and the fixed point must reach Newton-Raphson's Ceff within 0.1%. The final decoupled delays, corrected and plain, are simulated once more at their converged Ceff.

## How a slew is solved

The slew thresholds and `slew_derate_from_library` come from the kit's Liberty header of the corner (20%, 80% and 1.0 at tt_025C_1v80). Each case is solved once more at each slew threshold, with dVv the victim's change from its rail to that threshold and the start term taken against it, and the charge bounds on 1 - beta become [-4, 6] at the threshold that the victim reaches first (the lower of a rise, the upper of a fall) and [-0.25, 2.25] at the last. The decoupled slew is the time from the first threshold's crossing on the response at its own Ceff to the last threshold's crossing on the response at its own Ceff, times the derate, and both responses are simulated once more at their converged Ceff. The coupled slew is the time between the last crossings of the two thresholds at the far node, times the derate. A net of a driver study is solved at each slew threshold on its own, with its neighbours held at their delay solution. `doc/method.rst` gives the second calculations that check this.

## Classes and limits

Five cells, the A to X arc, one input slew (100 ps) and one ideal-ramp aggressor per victim are built, at tt_025C_1v80 and, for the level shifter, at tt_025C_1v80_lowlv_1v20. Victims with two and three aggressors and the studies of two and four nets driven by cells are built for lpflow_isobufsrc_8 and lpflow_clkbufkapwr_4. Liberty, Verilog, SDF, the ss and ff corners, and several aggressors and driven nets for the three later cells are not built yet, and each stands in `signoff/pending`. Slews are built for every case that the delays cover, but their class rules are the delays' own, and a slew class of their own is still to be chosen (see Slews).

Each point's class comes from its inputs and the decoupled model alone, before any coupled result is read. The coupled run's own start offset and crossing count are recorded beside it and choose nothing. The rules are tried in this order:

| class | rule, from the model | treatment |
|---|---|---|
| non-zero initial voltage | the Section 4 glitch offset at the decoupled start exceeds 3.5% of VDD | not written; share and worst error reported and listed |
| several roots | f changes sign more than once over the bracket | not written; listed |
| recrossing | the glitch model, run past tth on the decoupled waveform, brings the victim within 10% of VDD of its threshold or back across it | not written; listed |
| overlap | the aggressor's ramp ends between one window before ts and 0.9 of the window [ts, tth] | not written; listed |
| quiet | none of the above | written and gated |

The start limit is 3.5% of VDD and not 5% because the glitch model's holding resistance is measured with the input at rest, and on the development nets it gave about half the start offset of the coupled runs on lpflow_isobufsrc_8 rising. A cell, edge or corner whose quiet class misses the gate is left out of the written CSV and listed in `signoff/pending` by name with its measured error.

## Layout

| path | holds |
|---|---|
| `bin/elcouple` | command line |
| `lib/elcouple/` | the Tcl package: kit, corners, cells, deck, run, miller, study, couple, checks, aggressors, drivers, csv, plot, report, playback |
| `netlists/` | the level shifter's netlist extracted from the kit's GDS, and `extract.tcl`, which writes it |
| `templates/` | SPICE deck templates |
| `studies/` | `nets.tcl`, which builds the net families, the aggressor studies and the driver studies from the kit's wire data, and the files it writes |
| `signoff/` | `elcouple.toml`, `elcouple_lowlv.toml`, `pending` and the bench commands |
| `tests/` | tcltest files, `cases/`, `fixtures/` and `faults/` |
| `benchmarks/` | the model-load benchmark and the benchmark of the method's cost against bare ngspice, each with the report of its last run, and `stage_cpu.tcl`, which splits a Tcl script's CPU time from that of its children |
| `doc/` | the design review table and the method notes |
| `samples/` | short reports of named runs, with `samples/studies/` from `make studies` |
