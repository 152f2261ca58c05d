library ("extra") {
    cell ("first") {
        area : 1.0;
        }
    }
    cell ("second") {
        area : 2.0;
    }
}
