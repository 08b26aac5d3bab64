library ("nokit_statetable") {
    cell ("nokit_dlclkp_1") {
        area : 17.5168;
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, \
                     L H : - : H, \
                     H - : - : N;
        }
    }
}
