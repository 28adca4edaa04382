library ("garbled_syntax") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__nor3_1") {
        area : 5.0048;
        pin ("A") {
            direction : input
            capacitance : 0.002 0.003 ;;
            }}
        }
    }
}
