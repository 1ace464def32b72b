/* table points for resolve_row.verilog: rr_below_1 has its nearest index points below the targets, rr_above_1 above */
library ("resolve_row__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_swapped") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : related_pin_transition;
        index_1("1, 2, 3");
    }
    cell ("rr_below_1") {
        area : 21.27;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0019;
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.09, 0.3");
                    values("0.181, 0.1888, 0.291");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.09, 0.3");
                    values("0.171, 0.1777, 0.281");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0017;
            clock : "false";
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.09, 0.3");
                    index_2("0.01, 0.08, 0.3");
                    values("0.041, 0.042, 0.043", \
                        "0.044, 0.0444, 0.045", \
                        "0.046, 0.047, 0.048");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.09, 0.3");
                    index_2("0.01, 0.08, 0.3");
                    values("0.051, 0.052, 0.053", \
                        "0.054, 0.0555, 0.056", \
                        "0.057, 0.058, 0.059");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.09, 0.3");
                    index_2("0.01, 0.08, 0.3");
                    values("-0.021, -0.022, -0.023", \
                        "-0.024, -0.0222, -0.025", \
                        "-0.026, -0.027, -0.028");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.09, 0.3");
                    index_2("0.01, 0.08, 0.3");
                    values("-0.031, -0.032, -0.033", \
                        "-0.034, -0.0333, -0.035", \
                        "-0.036, -0.037, -0.038");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.09, 0.3");
                    index_2("0.001, 0.0045, 0.02");
                    values("0.201, 0.202, 0.203", \
                        "0.204, 0.2222, 0.205", \
                        "0.206, 0.207, 0.208");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.09, 0.3");
                    index_2("0.001, 0.0045, 0.02");
                    values("0.191, 0.192, 0.193", \
                        "0.194, 0.2111, 0.195", \
                        "0.196, 0.197, 0.198");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
    cell ("rr_above_1") {
        area : 21.27;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0019;
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.08, 0.14");
                    values("0.311, 0.312, 0.3333");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.08, 0.14");
                    values("0.321, 0.322, 0.3444");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0017;
            clock : "false";
            direction : "input";
            timing () {
                fall_constraint ("vio_swapped") {
                    index_1("0.01, 0.11, 0.5");
                    index_2("0.01, 0.12, 0.5");
                    values("0.061, 0.062, 0.063", \
                        "0.064, 0.0666, 0.065", \
                        "0.067, 0.068, 0.069");
                }
                related_pin : "CLK";
                rise_constraint ("vio_swapped") {
                    index_1("0.01, 0.11, 0.5");
                    index_2("0.01, 0.12, 0.5");
                    values("0.071, 0.072, 0.073", \
                        "0.074, 0.0655, 0.075", \
                        "0.076, 0.077, 0.078");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.12, 0.5");
                    index_2("0.01, 0.11, 0.5");
                    values("-0.011, -0.012, -0.013", \
                        "-0.014, -0.0166, -0.015", \
                        "-0.016, -0.017, -0.018");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.12, 0.5");
                    index_2("0.01, 0.11, 0.5");
                    values("-0.001, -0.002, -0.003", \
                        "-0.004, -0.0155, -0.005", \
                        "-0.006, -0.007, -0.008");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.12, 0.5");
                    index_2("0.0005, 0.006, 0.05");
                    values("0.301, 0.302, 0.303", \
                        "0.304, 0.3111, 0.305", \
                        "0.306, 0.307, 0.308");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.12, 0.5");
                    index_2("0.0005, 0.006, 0.05");
                    values("0.321, 0.322, 0.323", \
                        "0.324, 0.3222, 0.325", \
                        "0.326, 0.327, 0.328");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
