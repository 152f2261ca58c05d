library ("trailing") {
    time_unit : "1ns";
}
time_unit : "1ps";
