/* A made-up library cut off inside the cell opened on line 5. */
library (toy_cells_truncated) {
    time_unit : "1ns";
    voltage_unit : "1V";
    cell (toy_buf_1) {
        area : 3.0;
        pin (A) {
            direction : input;
        }
