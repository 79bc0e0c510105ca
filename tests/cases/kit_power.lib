/* Power tables for tests/test_tlff_kit.py, written here with round values. */
library (kit_power) {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            capacitance : 0.0020000000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    values("0.0200000000, 0.0300000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    values("0.0100000000, 0.0200000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nopower_1") {
        pin ("CLK") {
            capacitance : 0.0020000000;
            direction : "input";
        }
    }
    cell (egret__inv_1) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            internal_power () {
                related_pin : "A";
                rise_power (power_5x5) {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.003");
                    values ("0.004, 0.006", \
                            "0.008, 0.010");
                }
                fall_power (power_5x5) {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.003");
                    values ("0.002, 0.002", \
                            "0.002, 0.002");
                }
            }
        }
    }
}
