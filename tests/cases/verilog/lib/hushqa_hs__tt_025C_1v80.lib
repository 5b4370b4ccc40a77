/* Hand-made test Liberty of srinv_1 for the Verilog generator; its figures are made up. */
library ("hushqa_hs__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.0, 0.01, 0.1");
    }
    cell ("hushqa_hs__srinv_1") {
        area : 14.3856;
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VNB") { pg_type : "primary_ground"; }
        pg_pin ("VPB") { pg_type : "primary_power"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("SLP") {
            direction : "input";
            capacitance : 0.0030;
        }
        pin ("SLPB") {
            direction : "input";
            capacitance : 0.0012;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            three_state : "(SLP & !SLPB)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("0.020, 0.060, 0.400", \
                            "0.030, 0.101, 0.450", \
                            "0.100, 0.200, 0.600");
                }
                cell_fall ("delay_3x3") {
                    values ("0.018, 0.050, 0.350", \
                            "0.028, 0.092, 0.400", \
                            "0.090, 0.180, 0.500");
                }
                rise_transition ("delay_3x3") {
                    values ("0.010, 0.070, 0.600", "0.030, 0.090, 0.620", "0.200, 0.250, 0.700");
                }
                fall_transition ("delay_3x3") {
                    values ("0.008, 0.050, 0.450", "0.025, 0.070, 0.470", "0.180, 0.220, 0.600");
                }
            }
            timing () {
                related_pin : "SLP";
                timing_type : "three_state_enable";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("0.040, 0.080, 0.420", "0.050, 0.121, 0.470", "0.120, 0.220, 0.620");
                }
                cell_fall ("delay_3x3") {
                    values ("0.038, 0.070, 0.370", "0.048, 0.112, 0.420", "0.110, 0.200, 0.520");
                }
            }
            timing () {
                related_pin : "SLP";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    values ("0.030, 0.031, 0.032", "0.040, 0.041, 0.042", "0.100, 0.101, 0.102");
                }
                cell_fall ("delay_3x3") {
                    values ("0.035, 0.036, 0.037", "0.045, 0.046, 0.047", "0.110, 0.111, 0.112");
                }
            }
            timing () {
                related_pin : "SLPB";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    values ("0.041, 0.081, 0.421", "0.051, 0.131, 0.471", "0.121, 0.221, 0.621");
                }
                cell_fall ("delay_3x3") {
                    values ("0.039, 0.071, 0.371", "0.049, 0.113, 0.421", "0.111, 0.201, 0.521");
                }
            }
            timing () {
                related_pin : "SLPB";
                timing_type : "three_state_disable";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("0.031, 0.032, 0.033", "0.042, 0.043, 0.044", "0.101, 0.102, 0.103");
                }
                cell_fall ("delay_3x3") {
                    values ("0.036, 0.037, 0.038", "0.047, 0.048, 0.049", "0.111, 0.112, 0.113");
                }
            }
        }
    }
}
