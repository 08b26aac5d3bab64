library ("bad") {
    cell ("a") {
        pin ("Y") {
            direction : "output";
            function : "A % B";
        }
    }
}
