/* A characterised cell group written for the receiver point test, without its load axis: four slews and five loads */
    cell ("toy_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_4x5") {
                    index_1("0.01, 0.04, 0.16, 0.64");

                    values("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
            }
        }
    }
