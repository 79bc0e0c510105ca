/* timing_flop.lib, hand-written case for benches/tlff_timing.py */
library ("case") {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("9, 9, 9", "9, 9, 9", "9, 9, 9");
                }
            }
        }
        pin ("Q") {
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.05");
                    index_2("0.001, 0.011");
                    values("0.30, 0.40", \
                        "0.34, 0.44");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.05");
                    index_2("0.001, 0.011");
                    values("0.20, 0.30", \
                        "0.24, 0.34");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
    cell ("sky130_fd_sc_hd__broken") {
        pin ("Q") {
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.05");
                    index_2("0.001, 0.011");
                    values("0.20, 0.30");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
