/* Liberty header with slew_upper_threshold_pct_rise left out */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /* Header of a small library for the kit reader tests.
       Attributes inside other groups { must be ignored } */
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    capacitive_load_unit(1000.0000000, "ff");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        nom_voltage : 9.0000000000;
        temperature : 25.000000000;
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0166666670", \
            "0.0000000000, 2.5000000000");
    }
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    cell ("sky130_fd_sc_hd__buf_1") {
        nom_voltage : 5.0000000000;
    }
}
