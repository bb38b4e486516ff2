/* Toy cells for the max_capacitance check, written for the tests. default_max_transition is 1.5 and
   max_capacitance 0.2. The entry at the fastest input slew and max_capacitance sits where the cell's
   name says, and the entry at the slowest input slew is far off, so a check that reads the wrong row fails. */
library ("max_capacitance_cases") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    cell ("rise_worst") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.5", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.2", "0.40, 2.9");
                }
            }
        }
    }
    cell ("fall_worst") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.2", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.5", "0.40, 2.9");
                }
            }
        }
    }
    cell ("first_arc_worst") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.5", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.1", "0.40, 2.9");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.3", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.4", "0.40, 2.9");
                }
            }
        }
    }
    cell ("second_arc_worst") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.3", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.4", "0.40, 2.9");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.5", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.1", "0.40, 2.9");
                }
            }
        }
    }
    cell ("just_inside_above") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.57485", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.2", "0.40, 2.9");
                }
            }
        }
    }
    cell ("just_past_above") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.57515", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.2", "0.40, 2.9");
                }
            }
        }
    }
    cell ("just_inside_below") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.42515", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.2", "0.40, 2.9");
                }
            }
        }
    }
    cell ("just_past_below") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.42485", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.2", "0.40, 2.9");
                }
            }
        }
    }
    cell ("no_max_capacitance") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.5", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.2", "0.40, 2.9");
                }
            }
        }
    }
    cell ("load_axis_not_max_capacitance") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.3");
                    values("0.02, 1.5", "0.40, 2.9");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.3");
                    values("0.02, 1.2", "0.40, 2.9");
                }
            }
        }
    }
    cell ("no_transition_table") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
        }
    }
    cell ("missing_row") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.5");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.2");
                    values("0.02, 1.5");
                }
            }
        }
    }
}
