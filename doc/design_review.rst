Design review
=============

The design was reviewed once before any code was written (R1 to R10), and a second reading of the plan added three cases (S1 to S3). Each row gives the failing case, its severity, what was done about it, and the test or run that covers it. A row whose part is not built yet names the row of ``signoff/pending`` that waits for it.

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
     - miller-7.1 to miller-7.4 (g at Cmax below Cmin), miller-9.1 to miller-9.3 (outside the model at and past the limit); the outside count in every report
   * - R2
     - Where the slope g' of the map is 1 or more in size the plain fixed point alternates between the bracket ends, and a stop on the step leaves too much error near g' = 0.95.
     - high
     - The stop is on the residual (1e-5 C). g' is reported for every case, a plain fixed point that reaches 60 iterations is recorded, the relaxed update C + (g - C) / (1 - g') is solved beside it, and the solvers must agree within 0.1% wherever both converge.
     - miller-6.1 to miller-6.6 (slopes -0.5, -0.95, -3 and +0.95), miller-10.3 to miller-10.8 (counts at the limit); the solvers rows of ``signoff/elcouple.toml``
   * - R3
     - A late opposite aggressor pulls the victim back below 50% after its first crossing, and a weak victim with a sharp aggressor gives f several roots.
     - high
     - The coupled delay is taken at the last crossing, f is scanned over the F grid for sign changes, and points with several roots or crossings form their own class with no decoupled value written.
     - miller-8.1 to miller-8.10 (three-root scan), couple-1.3 and couple-1.4; the class shares in every report and the ``plan:class:several`` rows
   * - R4
     - An aggressor that ends just before the victim starts leaves it 11% of VDD off its rail, and the decoupled delay misses by 10%.
     - high
     - Each validation point is classified from its coupled run before any decoupled value exists. Points more than 5% of VDD off the rail at ts0 form the non-zero initial voltage class, whose share and worst error gate nothing. Charge coupled before ts is taken from the glitch model of the paper's Section 4 for every case.
     - couple-5.1 and couple-5.2 (waveforms 4.9% and 5.1% off the rail), couple-1.1 and couple-1.2, couple-3.5 to couple-3.8 and couple-4.1 (glitch model against hand calculations and against ngspice); the ``plan:class:nonzero_start`` rows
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
     - The corner table owns the rail voltages and names the base header of each corner. The level shifter itself is not built yet.
     - kit-1.2 and cells-3.x (LOWLVPWR 1.2 V at the lowlv corner); ``plan:cell:lpflow_lsbuf_lh_isowell_4``
   * - R8
     - With LOWLVPWR and VPWR swapped the level shifter's 80% threshold is never crossed, so the fault is caught only by a crash.
     - medium
     - Not built yet. A level-shifter bench prints X's high level, and a spec row on it catches the fault by value.
     - ``plan:fault:level-shifter-rails``
   * - R9
     - A transient stop and step sized for tt make the ss grid's measurements fail, and a 1 ps step over 60 ns costs 2.8 s a point.
     - medium
     - Every session derives its stop and maximum step from its slews and its largest time constant, using the drive resistance that the sizing sweep measures. The convergence study is not run yet.
     - deck-3.1 to deck-3.10 (both extremes and the clips); ``plan:convergence-study``
   * - R10
     - Refinement in CI, a bench at every corner and the fault copies come to about 65 minutes on 2 cores.
     - high
     - Only the tt corner is built. The bench and the fault copies reuse the cached F sweeps and coupled runs, and ``make check`` prints each stage's time.
     - ``CI_CORES=0,1 bash .ci/run`` on a clean clone of commit 7c6318c (2026-12-20) took 5 min 2 s on two cores: datasheet 149 s, signoff with both faults 123 s, benchmark 27 s, unit tests 4 s
   * - S1
     - Four cells from plain netlists put every ss corner 27% to 30% from the kit, beyond the 25% median, so the ss Liberty could never be released, and moving to extracted netlists late would redo every table.
     - high
     - Not built yet. The rule is written into the pending row of the ss corner: all five cells are characterised from Magic netlists with layout capacitance, the same netlists are named in the sign-off configuration, and the ss median is measured before grids and studies are built.
     - ``plan:corner:ss_100C_1v60`` and ``plan:extracted-netlists``
   * - S2
     - Values could be written for cells that CI never validates, so a 12% miss on an unvalidated cell would stay green.
     - medium
     - A cell is written only with its own net study, and every cell with a study has a bench in ``signoff/elcouple.toml`` that plays its written CSV back against fresh coupled runs, so CI validates every cell it writes. The rule is written into the pending rows of the three cells not built yet.
     - the benches of ``signoff/elcouple.toml``; ``plan:cell:*`` rows
   * - S3
     - Several nets driven by real cells are solved together, but every coupled reference uses ideal ramp aggressors, so an error on one net can hide in the path total.
     - high
     - Not built yet (one aggressor per case). The rule is written into the pending row: studies with two or more transistor-level drivers on mutually coupled nets, each net's delay and slew gated at 5% or 2 ps.
     - ``plan:multi-aggressor``
