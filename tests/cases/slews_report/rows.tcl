# Base rows for the slew tables of the reports and plots
#
# Every value below is made up for these tests and none comes from an ngspice run. Each base
# row is a quiet validation point of the rise edge, its slew errors, bounds and fixed factors
# consistent with its made-up slews so that a report drawn from it can be checked with a
# calculator. A column that a base row leaves out is blank.

set base [dict create]

dict set base single {
    corner tt_025C_1v80 cell lpflow_isobufsrc_8 arc A:X edge rise set validation net v1 layer met2
    spacing min length_um 250 point 0 arrival_tv 0.5000 arrival_ps 105.000 aggressor_slew_ps 40.000
    direction opposite class quiet model_offset_pct 0.400 recross_margin_pct 50.000
    aggressor_end_window 1.2000 roots 1 outside 0 measured_class quiet start_deviation_pct 0.400
    crossings 1 rv_ohm 300 cv_ff 100.0000 cx_ff 60.0000 coupling_ratio 0.3750 rvcx_over_slew 0.4500
    input_slew_ps 100.000 coupled_ps 200.000 coupled_first_ps 200.000 fixed_0x_ps 180.000
    error_0x_pct -10.000 fixed_1x_ps 198.000 error_1x_pct -1.000 fixed_2x_ps 220.000 error_2x_pct 10.000
    beta -0.10000 one_minus_beta 1.10000 one_minus_beta_lo -1.0 one_minus_beta_hi 3.0
    start_offset_mv 7.200 start_term_ff 0.0001 ceff_ff 166.0000 cmin_ff 1.0000 cmax_ff 280.0000
    fp_iterations 9 fp_converged 1 fp_relaxation 1 nr_iterations 3 slope -0.2000 agreement_pct 0.000500
    decoupled_ps 202.000 interpolated_ps 202.400 error_pct 1.000 interpolated_error_pct 1.200
    bound_ps 10.000 error_over_bound 0.2000 plain_outside 0 plain_ceff_ff 166.0001
    plain_decoupled_ps 204.000 plain_error_pct 2.000
    slew_lower_class quiet slew_lower_model_offset_pct 0.300 slew_lower_recross_margin_pct 50.000
    slew_lower_aggressor_end_window 1.1000 slew_lower_roots 1 slew_lower_outside 0 slew_lower_crossed_by_coupling 0
    slew_lower_one_minus_beta 1.20000 slew_lower_one_minus_beta_lo -4 slew_lower_one_minus_beta_hi 6
    slew_lower_start_offset_mv 5.000 slew_lower_start_term_ff 0.0001 slew_lower_ceff_ff 172.0000
    slew_lower_cmin_ff 1.0000 slew_lower_cmax_ff 280.0000 slew_lower_fp_iterations 8
    slew_lower_fp_converged 1 slew_lower_fp_relaxation 1 slew_lower_nr_iterations 3 slew_lower_agreement_pct 0.000400
    slew_lower_plain_outside 0 slew_lower_plain_ceff_ff 172.0001
    slew_upper_class quiet slew_upper_model_offset_pct 0.500 slew_upper_recross_margin_pct 50.000
    slew_upper_aggressor_end_window 1.3000 slew_upper_roots 1 slew_upper_outside 0 slew_upper_crossed_by_coupling 0
    slew_upper_one_minus_beta 0.90000 slew_upper_one_minus_beta_lo -0.25 slew_upper_one_minus_beta_hi 2.25
    slew_upper_start_offset_mv 9.000 slew_upper_start_term_ff 0.0002 slew_upper_ceff_ff 154.0000
    slew_upper_cmin_ff 1.0000 slew_upper_cmax_ff 280.0000 slew_upper_fp_iterations 12
    slew_upper_fp_converged 1 slew_upper_fp_relaxation 1 slew_upper_nr_iterations 4 slew_upper_agreement_pct 0.000600
    slew_upper_plain_outside 0 slew_upper_plain_ceff_ff 154.0001
    slew_class quiet slew_outside 0 coupled_slew_ps 150.000 fixed_0x_slew_ps 120.000
    error_0x_slew_pct -20.000 fixed_1x_slew_ps 148.000 error_1x_slew_pct -1.333
    fixed_2x_slew_ps 176.000 error_2x_slew_pct 17.333 decoupled_slew_ps 153.000
    interpolated_slew_ps 153.300 slew_error_pct 2.000 interpolated_slew_error_pct 2.200
    slew_bound_ps 7.500 slew_error_over_bound 0.4000 plain_slew_ps 156.000 plain_slew_error_pct 4.000
}

dict set base aggressors {
    corner tt_025C_1v80 cell lpflow_isobufsrc_8 arc A:X edge rise set validation net w1 layer met2
    spacing double length_um 678 point 0 aggressor_count 2
    a1_name left a1_cx_ff 54.0000 a1_arrival_tv 1.0000 a1_arrival_ps 700.000 a1_slew_ps 200.000
    a1_direction same a1_one_minus_beta 1.00000 a1_end_window 3.0000
    a2_name right a2_cx_ff 54.0000 a2_arrival_tv 1.2000 a2_arrival_ps 760.000 a2_slew_ps 250.000
    a2_direction opposite a2_one_minus_beta 1.00000 a2_end_window 3.2000
    class quiet model_offset_pct 0.000 recross_margin_pct 50.000 roots 1 outside 0 measured_class quiet
    start_deviation_pct 0.800 crossings 1 rv_ohm 605.357 cv_ff 7.0000 cx_ff 108.0000 input_slew_ps 100.000
    coupled_ps 350.000 coupled_first_ps 350.000 fixed_0x_ps 131.000 error_0x_pct -62.571
    fixed_1x_ps 351.000 error_1x_pct 0.286 fixed_2x_ps 567.000 error_2x_pct 62.000
    one_minus_beta_lo -1.0 one_minus_beta_hi 3.0 start_offset_mv 0.000 start_term_ff 0.0000
    ceff_ff 115.0000 cmin_ff 1.0000 cmax_ff 332.0000 fp_iterations 2 fp_converged 1 fp_relaxation 1 nr_iterations 2
    slope 0.0000 agreement_pct 0.000000 decoupled_ps 351.000 interpolated_ps 351.000 error_pct 0.286
    interpolated_error_pct 0.286 bound_ps 17.500 error_over_bound 0.0571 plain_outside 0
    plain_ceff_ff 115.0000 plain_decoupled_ps 351.000 plain_error_pct 0.286
    slew_lower_class quiet slew_lower_model_offset_pct 0.000 slew_lower_recross_margin_pct 50.000
    slew_lower_aggressor_end_window {2.9000 3.1000} slew_lower_roots 1 slew_lower_outside 0 slew_lower_crossed_by_coupling 0
    slew_lower_one_minus_beta {1.10000 0.95000} slew_lower_one_minus_beta_lo -4 slew_lower_one_minus_beta_hi 6
    slew_lower_start_offset_mv 0.000 slew_lower_start_term_ff 0.0000 slew_lower_ceff_ff 120.0000
    slew_lower_cmin_ff 1.0000 slew_lower_cmax_ff 332.0000 slew_lower_fp_iterations 4
    slew_lower_fp_converged 1 slew_lower_fp_relaxation 1 slew_lower_nr_iterations 2 slew_lower_agreement_pct 0.000100
    slew_lower_plain_outside 0 slew_lower_plain_ceff_ff 120.0000
    slew_upper_class quiet slew_upper_model_offset_pct 0.000 slew_upper_recross_margin_pct 50.000
    slew_upper_aggressor_end_window {3.2000 3.4000} slew_upper_roots 1 slew_upper_outside 0 slew_upper_crossed_by_coupling 0
    slew_upper_one_minus_beta {0.90000 1.05000} slew_upper_one_minus_beta_lo -0.25
    slew_upper_one_minus_beta_hi 2.25 slew_upper_start_offset_mv 0.000 slew_upper_start_term_ff 0.0000
    slew_upper_ceff_ff 110.0000 slew_upper_cmin_ff 1.0000 slew_upper_cmax_ff 332.0000
    slew_upper_fp_iterations 6 slew_upper_fp_converged 1 slew_upper_fp_relaxation 1 slew_upper_nr_iterations 3
    slew_upper_agreement_pct 0.000200 slew_upper_plain_outside 0 slew_upper_plain_ceff_ff 110.0000
    slew_class quiet slew_outside 0 coupled_slew_ps 400.000 fixed_0x_slew_ps 160.000
    error_0x_slew_pct -60.000 fixed_1x_slew_ps 404.000 error_1x_slew_pct 1.000
    fixed_2x_slew_ps 640.000 error_2x_slew_pct 60.000 decoupled_slew_ps 406.000
    interpolated_slew_ps 405.000 slew_error_pct 1.500 interpolated_slew_error_pct 1.250
    slew_bound_ps 20.000 slew_error_over_bound 0.3000 plain_slew_ps 410.000 plain_slew_error_pct 2.500
}

dict set base drivers {
    corner tt_025C_1v80 study pair set validation point 0 net pair.n1 cell lpflow_isobufsrc_8 arc A:X
    edge rise skew_ps 0.000 neighbours n2 layer met2 spacing min length_um 840
    class quiet model_offset_pct 0.000 recross_margin_pct 40.000 aggressor_end_window 15.0000 roots 1
    outside 0 measured_class quiet start_deviation_pct 0.400 crossings 1 rv_ohm 750 cv_ff 94.8553
    cx_ff 87.7691 input_slew_ps 100.000 coupled_ps 262.000 coupled_first_ps 262.000
    fixed_0x_ps 224.000 error_0x_pct -14.504 fixed_1x_ps 284.000 error_1x_pct 8.397
    fixed_2x_ps 344.000 error_2x_pct 31.298 one_minus_beta 0.63833 one_minus_beta_lo -1.0
    one_minus_beta_hi 3.0 start_offset_mv 0.000 start_term_ff 0.0000 ceff_ff 150.0000
    fp_ceff_ff 150.0002 cmin_ff 7.0000 cmax_ff 358.0000 fp_iterations 5 fp_converged 1 fp_relaxation 1 nr_iterations 3
    solver_agreement_pct 0.000100 decoupled_ps 262.500 interpolated_ps 262.400 error_pct 0.191
    interpolated_error_pct 0.153 bound_ps 13.100 error_over_bound 0.0382
    slew_lower_class quiet slew_lower_model_offset_pct 0.000 slew_lower_recross_margin_pct 40.000
    slew_lower_aggressor_end_window 14.0000 slew_lower_roots 1 slew_lower_outside 0 slew_lower_crossed_by_coupling 0
    slew_lower_one_minus_beta 0.70000 slew_lower_one_minus_beta_lo -4 slew_lower_one_minus_beta_hi 6
    slew_lower_start_offset_mv 0.000 slew_lower_start_term_ff 0.0000 slew_lower_ceff_ff 156.0000
    slew_lower_cmin_ff 7.0000 slew_lower_cmax_ff 358.0000 slew_lower_fp_iterations 5
    slew_lower_fp_converged 1 slew_lower_fp_relaxation 1 slew_lower_nr_iterations 3 slew_lower_agreement_pct 0.000100
    slew_upper_class quiet slew_upper_model_offset_pct 0.000 slew_upper_recross_margin_pct 40.000
    slew_upper_aggressor_end_window 16.0000 slew_upper_roots 1 slew_upper_outside 0 slew_upper_crossed_by_coupling 0
    slew_upper_one_minus_beta 0.60000 slew_upper_one_minus_beta_lo -0.25 slew_upper_one_minus_beta_hi 2.25
    slew_upper_start_offset_mv 0.000 slew_upper_start_term_ff 0.0000 slew_upper_ceff_ff 147.0000
    slew_upper_cmin_ff 7.0000 slew_upper_cmax_ff 358.0000 slew_upper_fp_iterations 7
    slew_upper_fp_converged 1 slew_upper_fp_relaxation 1 slew_upper_nr_iterations 4 slew_upper_agreement_pct 0.000200
    slew_class quiet slew_outside 0 coupled_slew_ps 300.000 fixed_0x_slew_ps 255.000
    error_0x_slew_pct -15.000 fixed_1x_slew_ps 327.000 error_1x_slew_pct 9.000
    fixed_2x_slew_ps 399.000 error_2x_slew_pct 33.000 decoupled_slew_ps 303.000
    interpolated_slew_ps 302.700 slew_error_pct 1.000 interpolated_slew_error_pct 0.900
    slew_bound_ps 15.000 slew_error_over_bound 0.2000
}
