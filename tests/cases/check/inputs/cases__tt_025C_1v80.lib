/* A small Liberty for the input readers. {braces} in this comment must not count. */
library (cases__tt_025C_1v80) {
    comment : "a string with } and { and /* inside";
    delay_model : "table_lookup";
    capacitive_load_unit (1.0, "pf");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        temperature : 25.0;
    }
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2, 3");
    }
    cell ("cases__inv_1") {
        area : 4.7952;
        cell_footprint : "inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1, 1.5");
                    values ("0.1, 0.2, 0.3", \
                        "0.4, 0.5, 0.6");
                }
            }
        }
    }
    cell ("cases__dfxtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            area : 99.0;
        }
        area : 19.1808;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("cases__dlxtp_1") {
        area : 15.984;
        latch ("IQ","IQ_N") {
            enable : "GATE";
            data_in : "D";
            area : 77.0;
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
