/* lithe_sky130_fd_sc_hd__tt_150C_1v80: written by LITHE from its own ngspice runs
 * kit sky130A, corner tt, 150 C, VDD 1.8 V
 * header (units, trip points, derate, templates) from sky130_fd_sc_hd__tt_025C_1v80.lib
 * EXTRAPOLATION: 150 C is at or above 125 C, beyond the temperatures the sky130 models were fitted for; these tables extrapolate the models.
 */
library ("lithe_sky130_fd_sc_hd__tt_150C_1v80") {
    comment : "EXTRAPOLATION: 150 C is at or above 125 C, beyond the temperatures the sky130 models were fitted for; these tables extrapolate the models.";
    define("def_sim_opt", "library", "string");
    define("default_arc_mode", "library", "string");
    define("default_constraint_arc_mode", "library", "string");
    define("driver_model", "library", "string");
    define("leakage_sim_opt", "library", "string");
    define("min_pulse_width_mode", "library", "string");
    define("simulator", "library", "string");
    define("switching_power_split_model", "library", "string");
    define("sim_opt", "timing", "string");
    define("violation_delay_degrade_pct", "timing", "string");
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
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_150C_1v80";
    operating_conditions ("tt_150C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 150.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 150.0000000000;
    nom_voltage : 1.8000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.7584000000;
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        always_on : "true";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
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
        pin ("A") {
            direction : "input";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0116571774;
            rise_capacitance : 0.0116568141;
            fall_capacitance : 0.0116575408;
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.7846170000;
            max_transition : 1.6099960000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017044500, 0.0058103100, 0.0198068000, 0.0675194000, 0.2301670000, 0.7846170000");
                    values("0.0143477300, 0.0158748800, 0.0208226000, 0.0364944600, 0.0881292800, 0.2630880000, 0.8591141000", \
                        "0.0192119700, 0.0206493300, 0.0254351800, 0.0411557700, 0.0929793000, 0.2680406000, 0.8641024000", \
                        "0.0252795800, 0.0278821300, 0.0351992900, 0.0524010100, 0.1042759000, 0.2794752000, 0.8755999000", \
                        "0.0326682800, 0.0365894100, 0.0477973400, 0.0744889900, 0.1307815000, 0.3059538000, 0.9021317000", \
                        "0.0414020000, 0.0470389900, 0.0633755800, 0.1037706000, 0.1874228000, 0.3675243000, 0.9634513000", \
                        "0.0502936700, 0.0583529100, 0.0817707500, 0.1403921000, 0.2675477000, 0.5099612000, 1.1055520000", \
                        "0.0546563500, 0.0660609200, 0.0994823100, 0.1837213000, 0.3694551000, 0.7417757000, 1.4360360000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017044500, 0.0058103100, 0.0198068000, 0.0675194000, 0.2301670000, 0.7846170000");
                    values("0.0095271450, 0.0114074800, 0.0178632100, 0.0398413000, 0.1147274000, 0.3699587000, 1.2400010000", \
                        "0.0113684500, 0.0127178800, 0.0181397600, 0.0398424400, 0.1147275000, 0.3699589000, 1.2400010000", \
                        "0.0187905800, 0.0206262300, 0.0252290100, 0.0419887400, 0.1147267000, 0.3699592000, 1.2400010000", \
                        "0.0291859000, 0.0319623600, 0.0398321600, 0.0586345100, 0.1182186000, 0.3699589000, 1.2400010000", \
                        "0.0474118700, 0.0514448900, 0.0631891900, 0.0918390900, 0.1511674000, 0.3719226000, 1.2400010000", \
                        "0.0811906900, 0.0869299100, 0.1037535000, 0.1461555000, 0.2361561000, 0.4279342000, 1.2400010000", \
                        "0.1471596000, 0.1551119000, 0.1789853000, 0.2400284000, 0.3746469000, 0.6362361000, 1.3094400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017044500, 0.0058103100, 0.0198068000, 0.0675194000, 0.2301670000, 0.7846170000");
                    values("0.0199901100, 0.0221707200, 0.0292067600, 0.0512491900, 0.1228396000, 0.3644942000, 1.1873540000", \
                        "0.0234015700, 0.0254941200, 0.0324520600, 0.0548008600, 0.1269313000, 0.3688710000, 1.1918290000", \
                        "0.0307897900, 0.0336261900, 0.0418678800, 0.0640839100, 0.1366045000, 0.3789959000, 1.2021470000", \
                        "0.0399167500, 0.0440363700, 0.0561168700, 0.0863803100, 0.1598460000, 0.4025442000, 1.2259750000", \
                        "0.0521185100, 0.0579563300, 0.0750992500, 0.1188559000, 0.2151876000, 0.4577539000, 1.2811480000", \
                        "0.0690762900, 0.0773158400, 0.1014719000, 0.1631199000, 0.3024821000, 0.5884935000, 1.4094900000", \
                        "0.0931116600, 0.1045641000, 0.1383821000, 0.2250425000, 0.4215213000, 0.8371125000, 1.7102680000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017044500, 0.0058103100, 0.0198068000, 0.0675194000, 0.2301670000, 0.7846170000");
                    values("0.0108761900, 0.0132841400, 0.0214776900, 0.0494690500, 0.1449106000, 0.4702878000, 1.5794670000", \
                        "0.0110428100, 0.0132742300, 0.0214831900, 0.0494661900, 0.1449111000, 0.4702879000, 1.5794670000", \
                        "0.0170822300, 0.0192166300, 0.0251493900, 0.0497719400, 0.1449112000, 0.4702880000, 1.5794670000", \
                        "0.0271533700, 0.0302932800, 0.0393259600, 0.0616634100, 0.1455177000, 0.4702877000, 1.5794670000", \
                        "0.0449523000, 0.0493819100, 0.0622499000, 0.0945880700, 0.1694196000, 0.4702880000, 1.5794670000", \
                        "0.0789526500, 0.0851611200, 0.1031520000, 0.1485314000, 0.2507146000, 0.5055689000, 1.5794670000", \
                        "0.1462735000, 0.1548913000, 0.1802532000, 0.2442330000, 0.3878448000, 0.6926361000, 1.6099960000");
                }
            }
        }
    }
}
