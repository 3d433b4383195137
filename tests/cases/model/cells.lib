library ("test_cells") {
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 2.0000000000;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0020000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.0200000000, 0.0300000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.0100000000, 0.0100000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        pin ("CLK") {
            capacitance : 0.0040000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.0150000000, 0.0150000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.0050000000, 0.0050000000");
                }
            }
        }
        pin ("GCLK") {
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0000000000, 0.0200000000");
                    values("0.0050000000, 0.0010000000", \
                        "0.0050000000, 0.0010000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0000000000, 0.0200000000");
                    values("0.0100000000, 0.0300000000", \
                        "0.0100000000, 0.0300000000");
                }
            }
        }
    }
}
