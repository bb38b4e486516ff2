/* A made-up library whose cell area lacks its colon on line 6. */
library (toy_cells_garbled) {
    time_unit : "1ns";
    voltage_unit : "1V";
    cell (toy_buf_1) {
        area 3.0;
        pin (A) {
            direction : input;
        }
    }
}
