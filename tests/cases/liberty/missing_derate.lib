/* A made-up library for reader tests.
   Two cells, invented numbers. */
library (toy_cells_no_derate) {
    define (drive_note, cell, string);
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "10ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (2, ff);
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 40;
    output_threshold_pct_fall : 60;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 15.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 85.0;
    nom_process : 2.0;
    nom_temperature : 30.0;
    nom_voltage : 1.2;   // a trailing comment
    default_max_transition : 7.5;
    default_operating_conditions : typical;
    voltage_map (VDDQ, 1.2);
    voltage_map (VSSQ, 0.0);
    lu_table_template (toy_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("3, 4");
    }
    cell (toy_inv_1) {
        drive_note : "weak";
        area : 2.5;
        pg_pin (VDDQ) {
            pg_type : primary_power;
            voltage_name : VDDQ;
        }
        pg_pin (VSSQ) {
            pg_type : primary_ground;
            voltage_name : VSSQ;
        }
        pin (I) {
            direction : input;
            capacitance : 0.25;
        }
        pin (ZN) {
            direction : output;
            function : "!I";
            timing () {
                related_pin : "I";
                cell_rise (toy_2x2) {
                    values ("0.5, 0.75", \
                            "1.25, 1.5");
                }
            }
        }
    }
    cell (toy_tbuf_2) {
        pg_pin (VDDQ) { pg_type : primary_power; }
        pg_pin (VSSQ) { pg_type : primary_ground; }
        pin (A, OE) { direction : input; }
        pin (Z) {
            direction : output;
            function : "A";
            three_state : "!OE";
        }
        bus (Q) {
            bus_type : toy_bus4;
            direction : output;
            pin (Q[1:0]) {
                function : "A";
            }
        }
    }
}
