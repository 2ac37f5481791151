/* snorc_sdfxtp_1_constraint_test
   A test input of tests/test_constraint_check.py, written by `python tests/test_constraint_check.py` from
   snorc.char.flop.constraint_sweep runs at tt_025C_1v80 on build/extracted/sky130_fd_sc_hd__sdfxtp_1.spice.
   Each table holds the greatest over the side states of snorc.char.flop.constraint_cases.
   Q carries a fixed load of 0.00344101 pF. No table comes from the kit's library. */
library ("snorc_sdfxtp_1_constraint_test") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.163855, 0.833333, 2.5");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.264167, 0.833333, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.12875, 0.261563, 0.374999", \
                           "0.0443755, 0.168438, 0.267501", \
                           "0.0190625, 0.139064, 0.230314");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.209375, 0.41, 0.734688", \
                           "0.0906255, 0.290938, 0.614376", \
                           "0.003126, 0.203439, 0.523752");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0728125, -0.195626, -0.274689", \
                           "-0.0168765, -0.135315, -0.218753", \
                           "-0.0003155, -0.116879, -0.199379");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0896875, -0.279375, -0.518125", \
                           "0.002813, -0.193437, -0.47875", \
                           "0.076875, -0.122187, -0.415937");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.15875, 0.290938, 0.432501", \
                           "0.0734385, 0.202188, 0.333125", \
                           "0.0478125, 0.17625, 0.30375");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.271875, 0.447812, 0.740625", \
                           "0.15375, 0.33, 0.622813", \
                           "0.069689, 0.245314, 0.536563");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.09625, -0.218438, -0.328751", \
                           "-0.0421885, -0.165625, -0.282188", \
                           "-0.026563, -0.150626, -0.269689");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.124687, -0.290625, -0.511563", \
                           "-0.045938, -0.2175, -0.474375", \
                           "0.018125, -0.155313, -0.423126");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.274375, 0.362812, 0.4125", \
                           "0.156562, 0.244687, 0.306563", \
                           "0.0709375, 0.165001, 0.271876");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.229687, 0.410312, 0.700312", \
                           "0.122499, 0.299062, 0.581562", \
                           "0.09625, 0.2725, 0.492499");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.083125, -0.213125, -0.279688", \
                           "-0.029688, -0.14875, -0.191875", \
                           "0.015, -0.0803125, -0.12375");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.107188, -0.277188, -0.505313", \
                           "-0.012813, -0.188751, -0.450939", \
                           "0.0618735, -0.116877, -0.386252");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
