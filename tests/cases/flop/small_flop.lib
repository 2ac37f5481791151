/* A test input written by hand for tests/test_flop_liberty.py: a plain flop on one constraint grid, no tables of delay or power. */
library ("small_flop") {
    cell ("small_dff") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("constraint_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.2, 0.8, 2.5");
                }
                fall_constraint ("constraint_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.3, 0.8, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("vio_3_2") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 1.5");
                    values("0.1, 0.2", "0.1, 0.2", "0.1, 0.2");
                }
                fall_constraint ("vio_3_2") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 1.5");
                    values("0.1, 0.2", "0.1, 0.2", "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("vio_3_2") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 1.5");
                    values("-0.1, -0.2", "-0.1, -0.2", "-0.1, -0.2");
                }
                fall_constraint ("vio_3_2") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 1.5");
                    values("-0.1, -0.2", "-0.1, -0.2", "-0.1, -0.2");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
        }
    }
}
