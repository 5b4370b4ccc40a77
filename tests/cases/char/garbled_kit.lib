library ("sky130_fd_sc_hs__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.0;
    cell ("sky130_fd_sc_hs__inv_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
        pin ("A") {
            direction : "input";
        }
    }
}
