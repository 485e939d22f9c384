# elcouple-datasheet

elcouple-datasheet gives you reference timing data for sky130_fd_sc_hd lpflow cells that drive long nets coupled to other nets. For each cell it simulates, in ngspice, the victim driving a lumped net (Rv to a far node with Cv to ground and Cx to an aggressor), finds the effective capacitance and Miller factor that make a decoupled net reproduce the coupled delay, and checks that decoupled delay against direct coupled runs. The method is the decoupling approximation of "Miller Factor for Gate-Level Coupling Delay Calculation" (Chen, Kirkpatrick and Keutzer). Every number comes from the project's own ngspice runs on the kit's transistor netlists.

## Quick start

You need the sky130A kit under `$PDK_ROOT`, ngspice 45 and the `signoff` command on your PATH. The make targets install the Debian packages they use (tcllib and gnuplot-nox) when they are missing.

| command | what it does |
|---|---|
| `make datasheet` | runs the coupled studies of the default cells at tt_025C_1v80 and writes every view |
| `make check` | runs every unit test, the datasheet, the model-load benchmark and `signoff run signoff/elcouple.toml`, then prints `signoff/pending` |

`make datasheet JOBS=2` limits the ngspice sessions that run at once (the default is the core count). `bin/elcouple datasheet --cells lpflow_isobufsrc_8 --corner tt_025C_1v80` selects cells and the corner directly.

## Outputs

| path | content |
|---|---|
| `build/tt_025C_1v80/csv/CELL.csv` | every case with its class, the Miller factor `beta` and the Cx multiplier `one_minus_beta` with its bounds, the start term, Ceff, both iteration counts, g', the decoupled delay (simulated at Ceff and interpolated from F), the plain approximation's Ceff, delay and error, the coupled delay, the fixed 0X, 1X and 2X delays and every error |
| `build/tt_025C_1v80/plots/*.svg` | delay against aggressor arrival for each study (coupled, decoupled and fixed 2X), and error histograms, drawn by gnuplot |
| `build/tt_025C_1v80/reports/CELL.txt` | the share of each class and the worst error of each, the plain approximation's worst error beside the corrected one, and the solver figures, with the command, date and revision of the run |
| `build/tt_025C_1v80/couple/` | the couple stage's own record of every case, which the views and the bench read |

Times are in ps and capacitances in fF in the CSV. Delays run from the input's 50% crossing to the far node's 50% crossing, and the coupled delay is taken at the last crossing. Error is (decoupled - coupled) / coupled.

## Sign-off

`signoff` is a tool that the project needs. `make check` ends with `signoff run signoff/elcouple.toml`, and only a last line of `SIGNOFF PASS` is signed off. Its benches (`signoff/coupled_bench.tcl`) size the nets and sweep F again on the netlist and models that `signoff` supplies, run fresh coupled decks at the written validation arrivals, and classify each point from that run and their own root scan. The figures below are held by `[[spec]]` rows, and the bench also prints the share and worst error of each class and of each edge and the plain approximation's worst error.

| figure | limit |
|---|---|
| `quiet_delay_error_over_bound` | worst quiet-start validation error over its bound (the larger of 5% of the coupled delay and 2 ps), at most 1 |
| `factors_out_of_bounds` | cases whose 1 - beta at the root, before any clip to the bracket, lies outside its charge bounds, 0 |
| `cases_outside_bracket` | cases whose f has no root in [Cmin, Cmax], 0 |
| `solver_disagreement_pct` | largest disagreement between converged solvers, at most 0.1% |

Three planted faults (`tests/faults/`) must each turn one of these rows into a failure. What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Accuracy

The table gives the quiet-start validation points of `make check` on a clean clone of commit bb53e79 (2026-12-20). The bound of each point is the larger of 5% of its coupled delay and 2 ps. The plain column solves the same points without the start term of the paper's Section 4, and is reported only. `doc/method.rst` has the whole run, and `samples/` holds its reports.

| cell | edge | quiet-start points | worst error | worst error, plain | worst error over bound |
|---|---|---|---|---|---|
| lpflow_isobufsrc_8 | rise | 45 of 48 | -1.52% | 8.59% | 0.30 |
| lpflow_isobufsrc_8 | fall | 33 of 48 | -0.61% | -3.18% | 0.12 |
| lpflow_clkbufkapwr_4 | rise | 39 of 48 | 2.62% | 7.16% | 0.52 |
| lpflow_clkbufkapwr_4 | fall | 33 of 48 | 1.34% | 4.63% | 0.27 |

## How a case is solved

The victim's start ts is extrapolated from the 20% and 80% crossings of the decoupled waveform as a straight ramp, and dVa, the aggressor's change over [ts, t50], is exact for a ramp. The Miller factor is beta = dVa / dVv, where dVv is the victim's change from its rail to the 50% threshold, and the decoupled net replaces Cx by (1 - beta) Cx. Charge that the aggressor couples onto the victim before ts, while the driver still holds its rail, is taken from the glitch model of the paper's Section 4 (a first-order circuit of the driver's holding resistance, measured in ngspice, plus Rv, against Cv + Cx). That charge is not asked of the driver, so each case solves

    Ceff = Cv + (1 - beta) Cx - (Cv + Cx) V0 / dVv

where V0 is the glitch model's offset at ts. The last term is the CSV's `start_term_ff`. The plain decoupling approximation, without that term, is solved on every case too, and its error is reported beside the corrected one. The fixed point and Newton-Raphson both start at Cmax and stay on the bracket given by the charge bounds on 1 - beta, which for one aggressor at 50% are [-1, 3], so Ceff lies in [Cv - Cx, Cv + 3 Cx] (never below 1 fF). The final decoupled delays, corrected and plain, are simulated once more at their converged Ceff.

## Limits of the first release

Two cells (lpflow_isobufsrc_8 and lpflow_clkbufkapwr_4), the A to X arc, one input slew (100 ps), one net per cell, one aggressor per case and the tt_025C_1v80 corner are built. Slew factors, Liberty, Verilog, SDF, the other three cells and the ss and ff corners are not built yet, and each stands in `signoff/pending`.

Each validation point is classified from its coupled run and its root scan before any decoupled value exists.

| class | rule | treatment |
|---|---|---|
| quiet start | the coupled victim lies within 5% of VDD of its rail at ts0 (its start with the aggressor quiet), f has one root, and the victim crosses each threshold once | decoupled value written and gated |
| non-zero initial voltage | the victim is more than 5% of VDD from its rail at ts0 | no decoupled value is written; share and worst error are reported and gate nothing |
| several roots or crossings | f changes sign more than once, or the victim crosses a threshold more than once | no decoupled value is written; share and worst error are reported and the class stands in `signoff/pending` |

A cell, edge or corner whose quiet-start class misses the gate is left out of the written CSV and listed in `signoff/pending` by name with its measured error.

## Layout

| path | holds |
|---|---|
| `bin/elcouple` | command line |
| `lib/elcouple/` | the Tcl package: kit, corners, cells, deck, run, miller, study, couple, csv, plot, report |
| `templates/` | SPICE deck templates |
| `studies/` | the net study of each cell and its development and validation points, with `draw_points.tcl` |
| `signoff/` | `elcouple.toml`, `pending` and the bench command |
| `tests/` | tcltest files, `cases/`, `fixtures/` and `faults/` |
| `benchmarks/` | the model-load benchmark |
| `doc/` | the design review table and the method notes |
| `samples/` | short reports of a named run |
