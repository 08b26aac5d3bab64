library ("bad") {
    cell ("a") {
        leakage_power () {
            value : 1.0;
            when : "A&!";
        }
    }
}
