library (umfit_garbled) {
    technology (cmos) ;
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    operating_conditions (broken {
        process : 1 ;
        voltage : 1.8 ;
    }
    cell (buffer_x1) {
        area : 3.2 ;
    }
}
