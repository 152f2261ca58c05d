library ("semicolon") {
    lu_table_template ("hold_2_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2")
    }
}
