library ("string") {
    cell ("first") {
        area : 1.0;
        cell_footprint : "first;
        pin ("A") {
            direction : "input";
        }
    }
}
