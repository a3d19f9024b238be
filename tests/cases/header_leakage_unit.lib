library (umfit_leakage_volts) {
    technology (cmos) ;
    delay_model : table_lookup ;
    time_unit : "1ps" ;
    voltage_unit : "1V" ;
    current_unit : "1uA" ;
    leakage_power_unit : "1nV" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1, ff) ;
    default_max_transition : 900 ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 10 ;
    slew_lower_threshold_pct_fall : 10 ;
    slew_upper_threshold_pct_rise : 90 ;
    slew_upper_threshold_pct_fall : 90 ;
    slew_derate_from_library : 1 ;
    nom_process : 1 ;
    nom_temperature : 85 ;
    nom_voltage : 1.2 ;
    voltage_map (VPWR, 1.2) ;
    voltage_map (VPB, 1.2) ;
    voltage_map (VGND, 0) ;
    voltage_map (VNB, 0) ;
    operating_conditions (hot) {
        process : 1 ;
        temperature : 85 ;
        voltage : 1.2 ;
        tree_type : balanced_tree ;
    }
    default_operating_conditions : hot ;
    cell (buffer_x1) {
        area : 3.2 ;
        not liberty, the reader stops at the first cell group ;
    }
}
