# Samples

These short reports are copied unchanged from named runs, and each names the command, date and revision that made it.

| file | run | content |
|---|---|---|
| `lpflow_isobufsrc_8_tt_025C_1v80.txt` | `make check` (the datasheet stage, `bin/elcouple datasheet -j 2`) on a clean clone of commit 2164413, 2026-12-20, pinned to two cores | the CI net of lpflow_isobufsrc_8: classes, class agreement, worst errors with and without the start term, the validity table, the quiet points that test the coupling, solver figures and fixed-factor errors |
| `lpflow_clkbufkapwr_4_tt_025C_1v80.txt` | the same run | the same for lpflow_clkbufkapwr_4 |
| `lpflow_inputiso1p_1_tt_025C_1v80.txt` | `CI_CORES=0,1 bash .ci/run` (the datasheet stage, `bin/elcouple datasheet -j 2`) on a clean clone of commit 519b449, 2026-12-21, pinned to two cores | the CI net of lpflow_inputiso1p_1, as above |
| `lpflow_isobufsrckapwr_16_tt_025C_1v80.txt` | the same run | the same for lpflow_isobufsrckapwr_16 |
| `lpflow_lsbuf_lh_isowell_4_tt_025C_1v80_lowlv_1v20.txt` | the same run (`bin/elcouple datasheet -j 2 --corner tt_025C_1v80_lowlv_1v20 --cells lpflow_lsbuf_lh_isowell_4`) | the same for the level shifter at tt_025C_1v80_lowlv_1v20 |
| `studies/lpflow_isobufsrc_8_tt_025C_1v80.txt` | `make studies` on a clone of commit 2c2f767, 2026-12-21 | every development and validation net of lpflow_isobufsrc_8 |
| `studies/lpflow_clkbufkapwr_4_tt_025C_1v80.txt` | the same run | every development and validation net of lpflow_clkbufkapwr_4 |
| `studies/lpflow_inputiso1p_1_tt_025C_1v80.txt` | `bin/elcouple datasheet --cells "lpflow_inputiso1p_1 lpflow_isobufsrckapwr_16" --scope studies` (the tt part of `make studies`) on a clone of commit 8645a1c, 2026-12-21 | every development and validation net of lpflow_inputiso1p_1 |
| `studies/lpflow_isobufsrckapwr_16_tt_025C_1v80.txt` | the same run | the same for lpflow_isobufsrckapwr_16 |
| `studies/lpflow_lsbuf_lh_isowell_4_tt_025C_1v80_lowlv_1v20.txt` | `bin/elcouple datasheet --corner tt_025C_1v80_lowlv_1v20 --cells lpflow_lsbuf_lh_isowell_4 --scope studies` (the lowlv part of `make studies`) on the same clone | the same for the level shifter at tt_025C_1v80_lowlv_1v20 |
| `studies/lpflow_isobufsrc_8.aggressors_tt_025C_1v80.txt` | the same run | every victim of lpflow_isobufsrc_8 with two or three aggressors: class shares, the gate of each edge, each victim's worst quiet error and the solvers' iteration counts |
| `studies/lpflow_clkbufkapwr_4.aggressors_tt_025C_1v80.txt` | the same run | the same for lpflow_clkbufkapwr_4 |
| `studies/drivers_tt_025C_1v80.txt` | the same run | the pair and the row of four driven nets: each net's quiet points and worst quiet error, class shares, both solvers' iteration counts per set, and the nets whose solvers reached different roots |

The benchmark of the method's cost against bare ngspice keeps its last report in `benchmarks/ngspice_cost.txt`, which names its own run.

To make them again, run `make datasheet` and read `build/tt_025C_1v80/reports/` and `build/tt_025C_1v80_lowlv_1v20/reports/`, or run `make studies`, which copies its reports here.
