library ("tiny_ff") {
    leakage_power_unit : "1nW";
    nom_voltage : 1.8000000000;
    cell ("inv_1") {
        cell_leakage_power 3.6000000000;
        pin ("A") {
            direction : "input";
        }
    }
}
