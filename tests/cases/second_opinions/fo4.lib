library ("nokit_fo4") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_4x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }

    cell ("fo4_upper") {
        area : 1.0;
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
                timing_type : "combinational";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.101, 0.102, 0.103, 0.104", \
                            "0.111, 0.112, 0.113, 0.114", \
                            "0.121, 0.122, 0.123, 0.124", \
                            "0.131, 0.132, 0.133, 0.134");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.201, 0.202, 0.203, 0.204", \
                            "0.211, 0.212, 0.213, 0.214", \
                            "0.221, 0.222, 0.223, 0.224", \
                            "0.231, 0.232, 0.233, 0.234");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.004, 0.018, 0.05, 0.09", \
                            "0.005, 0.023, 0.04, 0.1", \
                            "0.006, 0.03, 0.1, 0.12", \
                            "0.008, 0.04, 0.14, 0.16");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.004, 0.022, 0.07, 0.11", \
                            "0.005, 0.027, 0.05, 0.12", \
                            "0.006, 0.034, 0.14, 0.14", \
                            "0.008, 0.05, 0.18, 0.18");
                }
            }
        }
    }

    cell ("fo4_lower") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.101, 0.102, 0.103, 0.104", \
                            "0.111, 0.112, 0.113, 0.114", \
                            "0.121, 0.122, 0.123, 0.124", \
                            "0.131, 0.132, 0.133, 0.134");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.201, 0.202, 0.203, 0.204", \
                            "0.211, 0.212, 0.213, 0.214", \
                            "0.221, 0.222, 0.223, 0.224", \
                            "0.231, 0.232, 0.233, 0.234");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.004, 0.018, 0.05, 0.09", \
                            "0.005, 0.023, 0.04, 0.1", \
                            "0.006, 0.03, 0.1, 0.12", \
                            "0.008, 0.04, 0.14, 0.16");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.004, 0.022, 0.07, 0.11", \
                            "0.005, 0.027, 0.05, 0.12", \
                            "0.006, 0.034, 0.14, 0.14", \
                            "0.008, 0.05, 0.18, 0.18");
                }
            }
        }
    }

    cell ("fo4_bounce") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.101, 0.102, 0.103, 0.104", \
                            "0.111, 0.112, 0.113, 0.114", \
                            "0.121, 0.122, 0.123, 0.124", \
                            "0.131, 0.132, 0.133, 0.134");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.201, 0.202, 0.203, 0.204", \
                            "0.211, 0.212, 0.213, 0.214", \
                            "0.221, 0.222, 0.223, 0.224", \
                            "0.231, 0.232, 0.233, 0.234");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.004, 0.028, 0.05, 0.09", \
                            "0.005, 0.009, 0.06, 0.1", \
                            "0.006, 0.01, 0.1, 0.12", \
                            "0.008, 0.012, 0.14, 0.16");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.03, 0.1, 0.3");
                    index_2 ("0.001, 0.002, 0.02, 0.04");
                    values ("0.004, 0.032, 0.07, 0.11", \
                            "0.005, 0.011, 0.08, 0.12", \
                            "0.006, 0.012, 0.14, 0.14", \
                            "0.008, 0.014, 0.18, 0.18");
                }
            }
        }
    }
}
