library ("unclosed") {
    time_unit : "1ns";
    cell ("first") {
        area : 1.0;
    }
