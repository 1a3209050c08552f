library ("nokit_compare") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    leakage_power_unit : "1nW";
    lu_table_template ("delay_4x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }

    cell ("rises_slowly") {
        area : 3.7536;
        leakage_power () {
            value : 0.5;
            when : "A";
        }
        leakage_power () {
            value : 0.002;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.11, 0.11, 0.11, 0.11", \
                            "0.13, 0.13, 0.13, 0.13", \
                            "0.2, 0.2, 0.2, 0.2", \
                            "0.4, 0.4, 0.4, 0.4");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.21, 0.21, 0.21, 0.21", \
                            "0.23, 0.23, 0.23, 0.23", \
                            "0.3, 0.3, 0.3, 0.3", \
                            "0.5, 0.5, 0.5, 0.5");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.06, 0.06, 0.06, 0.06", \
                            "0.06, 0.06, 0.06, 0.06", \
                            "0.06, 0.06, 0.06, 0.06", \
                            "0.06, 0.06, 0.06, 0.06");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.02, 0.02, 0.02, 0.02", \
                            "0.02, 0.02, 0.02, 0.02", \
                            "0.02, 0.02, 0.02, 0.02", \
                            "0.02, 0.02, 0.02, 0.02");
                }
            }
        }
    }

    cell ("falls_slowly") {
        area : 3.7536;
        leakage_power () {
            value : 0.5;
            when : "A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.11, 0.11, 0.11, 0.11", \
                            "0.13, 0.13, 0.13, 0.13", \
                            "0.2, 0.2, 0.2, 0.2", \
                            "0.4, 0.4, 0.4, 0.4");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.21, 0.21, 0.21, 0.21", \
                            "0.23, 0.23, 0.23, 0.23", \
                            "0.3, 0.3, 0.3, 0.3", \
                            "0.5, 0.5, 0.5, 0.5");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.02, 0.02, 0.02, 0.02", \
                            "0.02, 0.02, 0.02, 0.02", \
                            "0.02, 0.02, 0.02, 0.02", \
                            "0.02, 0.02, 0.02, 0.02");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.06, 0.06, 0.06, 0.06", \
                            "0.06, 0.06, 0.06, 0.06", \
                            "0.06, 0.06, 0.06, 0.06", \
                            "0.06, 0.06, 0.06, 0.06");
                }
            }
        }
    }
}
