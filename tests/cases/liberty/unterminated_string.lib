library ("bad") {
    time_unit : "1ns";
    cell ("a") {
        cell_footprint : "a;
        area : 1.0;
    }
}
