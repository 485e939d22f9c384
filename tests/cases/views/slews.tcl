# Slew columns for rows of the view and command line tests
#
# Every value below is made up for these tests and none comes from an ngspice run. A row
# without slew columns gets a slew that is quiet at both thresholds and within its bound:
# 150 ps coupled, decoupled 1.0% and interpolated 1.5% above it, and a bound of 7.5 ps.
# Factor bounds are [-4, 6] at the threshold reached first (lower of a rise, upper of a
# fall) and [-0.25, 2.25] at the other.

namespace eval ::slewFixture {
    variable threshold {
        class quiet model_offset_pct 0.300 recross_margin_pct 50.000 roots 1 outside 0 crossed_by_coupling 0
        start_offset_mv 3.6 start_term_ff 0.0000 ceff_ff 160.0000 cmin_ff 1.0000 cmax_ff 280.0000
        fp_iterations 6 fp_converged 1 fp_relaxation 1 nr_iterations 2 agreement_pct 0.000500
        plain_outside 0 plain_ceff_ff 160.0000
    }
    variable whole {
        slew_class quiet slew_outside 0 coupled_slew_ps 150.000
        fixed_0x_slew_ps 120.000 error_0x_slew_pct -20.000 fixed_1x_slew_ps 151.500 error_1x_slew_pct 1.000
        fixed_2x_slew_ps 183.000 error_2x_slew_pct 22.000 decoupled_slew_ps 151.500
        interpolated_slew_ps 152.250 slew_error_pct 1.000 interpolated_slew_error_pct 1.500
        slew_bound_ps 7.500 slew_error_over_bound 0.2000 plain_slew_ps 153.000 plain_slew_error_pct 2.000
    }
}

# Add the slew columns that ROW lacks, for the edge and aggressors of LIKE (ROW itself when empty)
proc ::slewFixture::fill {kind row {like {}}} {
    variable threshold
    variable whole
    if {$like eq ""} {
        set like $row
    }
    set count 1
    if {$kind eq "aggressors"} {
        set count [dict get $like aggressor_count]
    } elseif {$kind eq "drivers"} {
        set count [llength [dict get $like neighbours]]
    }
    set first [expr {[dict get $like edge] eq "rise" ? "lower" : "upper"}]

    set values $whole
    foreach side {lower upper} {
        dict for {column value} $threshold {
            dict set values slew_${side}_$column $value
        }
        lassign [expr {$side eq $first ? {-4.0 6.0} : {-0.25 2.25}}] low high
        dict set values slew_${side}_one_minus_beta_lo $low
        dict set values slew_${side}_one_minus_beta_hi $high
        dict set values slew_${side}_one_minus_beta [lrepeat $count 1.00000]
        dict set values slew_${side}_aggressor_end_window [lrepeat $count 1.2000]
    }
    foreach column [::elcouple::csv::columns $kind] {
        if {![dict exists $row $column] && [dict exists $values $column]} {
            dict set row $column [dict get $values $column]
        }
    }
    return $row
}
