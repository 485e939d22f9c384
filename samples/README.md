# Samples

These short reports are copied unchanged from named runs, and each names the command, date and revision that made it.

| file | run | content |
|---|---|---|
| `lpflow_isobufsrc_8_tt_025C_1v80.txt` | `make datasheet JOBS=2` (`bin/elcouple datasheet -j 2`) on a clone of commit ffc9a94, 2026-12-21 | the CI net of lpflow_isobufsrc_8: classes, class agreement, worst errors with and without the start term, the validity table, the quiet points that test the coupling, solver figures and fixed-factor errors |
| `lpflow_clkbufkapwr_4_tt_025C_1v80.txt` | the same run | the same for lpflow_clkbufkapwr_4 |
| `lpflow_inputiso1p_1_tt_025C_1v80.txt` | the same run | the same for lpflow_inputiso1p_1 |
| `lpflow_isobufsrckapwr_16_tt_025C_1v80.txt` | the same run | the same for lpflow_isobufsrckapwr_16 |
| `lpflow_lsbuf_lh_isowell_4_tt_025C_1v80_lowlv_1v20.txt` | the same run (`bin/elcouple datasheet -j 2 --corner tt_025C_1v80_lowlv_1v20 --cells lpflow_lsbuf_lh_isowell_4`) | the same for the level shifter at tt_025C_1v80_lowlv_1v20 |
| `studies/lpflow_isobufsrc_8_tt_025C_1v80.txt` | `make studies JOBS=2` on a clone of commit 2a79b29 carrying the solver of commit 54cc1ee (revision 2a79b29-dirty), 2026-12-21 | every development and validation net of lpflow_isobufsrc_8, and the nets of its replaced draw draw6211 |
| `studies/lpflow_clkbufkapwr_4_tt_025C_1v80.txt` | the same run | the same for lpflow_clkbufkapwr_4, with its replaced draw draw6223 |
| `studies/lpflow_inputiso1p_1_tt_025C_1v80.txt` | the same run | every development and validation net of lpflow_inputiso1p_1 |
| `studies/lpflow_isobufsrckapwr_16_tt_025C_1v80.txt` | the same run | the same for lpflow_isobufsrckapwr_16 |
| `studies/lpflow_lsbuf_lh_isowell_4_tt_025C_1v80_lowlv_1v20.txt` | the same run (its lowlv part) | the same for the level shifter at tt_025C_1v80_lowlv_1v20 |
| `studies/lpflow_isobufsrc_8.aggressors_tt_025C_1v80.txt` | the same run | every victim of lpflow_isobufsrc_8 with two or three aggressors: class shares, the worst error of each class, the gate of each edge, each victim's worst quiet error and the solvers' iteration counts |
| `studies/lpflow_clkbufkapwr_4.aggressors_tt_025C_1v80.txt` | the same run | the same for lpflow_clkbufkapwr_4 |
| `studies/drivers_tt_025C_1v80.txt` | the same run | the pair and the row of four driven nets: each net's quiet points and worst quiet error, class shares and the worst error of each class, both solvers' iteration counts per set, the nets whose solvers reached different roots, and the nets of the replaced draws draw7341 and draw7343 |
| `signoff/faults.txt` | `samples/faults.tcl` on the fault logs of the CI run named in it | each planted fault, the row it must fail, that row's line and the fault run's verdict |

The benchmarks keep the reports of their last runs in `benchmarks/ngspice_cost.txt` and `benchmarks/model_load.txt`, which name those runs.

To make them again, run `make datasheet` and read `build/tt_025C_1v80/reports/` and `build/tt_025C_1v80_lowlv_1v20/reports/`, or run `make studies`, which copies its reports here.
