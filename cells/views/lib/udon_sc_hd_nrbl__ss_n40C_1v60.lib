library ("udon_sc_hd_nrbl__ss_n40C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.6000000000;

    cell ("udon_sc_hd__nrbl_in") {
        area : 8.7584000000;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        latch ("IQ", "IQN") {
            enable : "CK";
            data_in : "D";
        }
        pin ("CK") {
            direction : "input";
            capacitance : 0.0005465215;
            clock : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0005041991;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Q") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "IQ";
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                cell_rise (scalar) { values ("0.7694905876"); }
                rise_transition (scalar) { values ("2.7250634207"); }
            }
        }
    }

    cell ("udon_sc_hd__nrbl_stage") {
        area : 27.5264000000;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CK";
            next_state : "D";
        }
        pin ("CK") {
            direction : "input";
            capacitance : 0.0011193110;
            clock : "true";
            timing () {
                related_pin : "CK";
                timing_type : "min_pulse_width";
                rise_constraint (scalar) { values ("3428.947919"); }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("CKB") {
            direction : "input";
            capacitance : 0.0017139010;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0104456200;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint (scalar) { values ("0.0000000000"); }
                fall_constraint (scalar) { values ("0.0000000000"); }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint (scalar) { values ("0.0000000000"); }
                fall_constraint (scalar) { values ("0.0000000000"); }
            }
        }
        pin ("Q") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(CK&IQ)";
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                cell_rise (scalar) { values ("4.3201209133"); }
                rise_transition (scalar) { values ("88.1982356461"); }
            }
            timing () {
                related_pin : "CK";
                timing_type : "falling_edge";
                cell_fall (scalar) { values ("0.5525505711"); }
                fall_transition (scalar) { values ("1.0413409297"); }
            }
        }
        pin ("SO") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "IQ";
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                cell_rise (scalar) { values ("38.1751490496"); }
                rise_transition (scalar) { values ("221.4192563631"); }
                cell_fall (scalar) { values ("4.7340416267"); }
                fall_transition (scalar) { values ("5.3339491782"); }
            }
        }
    }

    cell ("udon_sc_hd__nrbl_stage_mirrored") {
        area : 27.5264000000;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CK";
            next_state : "D";
        }
        pin ("CK") {
            direction : "input";
            capacitance : 0.0014487510;
            clock : "true";
            timing () {
                related_pin : "CK";
                timing_type : "min_pulse_width";
                rise_constraint (scalar) { values ("3428.947919"); }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("CKB") {
            direction : "input";
            capacitance : 0.0015544710;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0104557100;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint (scalar) { values ("0.0000000000"); }
                fall_constraint (scalar) { values ("0.0000000000"); }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                rise_constraint (scalar) { values ("0.0000000000"); }
                fall_constraint (scalar) { values ("0.0000000000"); }
            }
        }
        pin ("Q") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "(CK&IQ)";
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                cell_rise (scalar) { values ("4.3201209133"); }
                rise_transition (scalar) { values ("88.1982356461"); }
            }
            timing () {
                related_pin : "CK";
                timing_type : "falling_edge";
                cell_fall (scalar) { values ("0.5525505711"); }
                fall_transition (scalar) { values ("1.0413409297"); }
            }
        }
        pin ("SO") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "IQ";
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                cell_rise (scalar) { values ("38.1751490496"); }
                rise_transition (scalar) { values ("221.4192563631"); }
                cell_fall (scalar) { values ("4.7340416267"); }
                fall_transition (scalar) { values ("5.3339491782"); }
            }
        }
    }

    cell ("udon_sc_hd__nrbl_end") {
        area : 6.2560000000;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017266550;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0006131522;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

}
