# Samples

These short reports were written by `bin/elcouple datasheet` (through `make check`) on a clean clone of commit bb53e79 on 2026-12-20, and copied here unchanged. Each names the command, date and revision of its run. To make them again, run `make datasheet` and read `build/tt_025C_1v80/reports/`.

| file | content |
|---|---|
| `lpflow_isobufsrc_8_tt_025C_1v80.txt` | classes, worst errors with and without the start term, solver figures and fixed-factor errors of lpflow_isobufsrc_8 |
| `lpflow_clkbufkapwr_4_tt_025C_1v80.txt` | the same for lpflow_clkbufkapwr_4 |
