library ("garbled") {
    time_unit : "1ns";
    voltage_unit : "1V";
    cell ("sky130_fd_sc_hd__nor3_1") {
        area : 5.0048;
        pin ("A") {
            direction : input
            capacitance : 0.002 0.003;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B&!C)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02, 
