library ("tiny_ff") {
    /* units and nominal point */
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.8000000000;
    voltage_map("VPWR", 1.8000000000);
    cell ("inv_1") {
        area : 3.7536000000;
        cell_leakage_power : 3.6000000000;
        leakage_power () {
            value : 5.0000000000;
            when : "A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("buf_1") {
        area : 3.7536000000;
        leakage_power () {
            value : 1.0000000000;
            when : "A";
        }
        leakage_power () {
            value : 3.0000000000;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
            }
        }
    }
    cell ("dfrtp_1") {
        area : 25.024000000;
        cell_leakage_power : 18.000000000;
        leakage_power () {
            value : 10.000000000;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            value : 30.000000000;
            when : "!RESET_B&!CLK&D&!Q";
        }
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
