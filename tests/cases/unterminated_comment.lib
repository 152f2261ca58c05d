library ("comment") {
    time_unit : "1ns";
    /* the comment below has no end
    voltage_unit : "1V";
}
