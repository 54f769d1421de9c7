/* axle-duals dual-rail SABL cells, corner tt_025C_1v80: models
   'tt', 25 C, VDD 1.8 V
   (the specification, sections 5 and 6). Written by tcl/liberty.tcl from
   ngspice runs on the extracted netlists (tcl/char.tcl). */
library ("axle__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    revision : 1.0;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("axle_del_5x5_x1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
    }
    power_lut_template ("axle_pwr_5x5_x1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
    }
    lu_table_template ("axle_del_5x5_x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2 ("0.0010000000, 0.0032000000, 0.0100000000, 0.0300000000, 0.0900000000");
    }
    power_lut_template ("axle_pwr_5x5_x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2 ("0.0010000000, 0.0032000000, 0.0100000000, 0.0300000000, 0.0900000000");
    }
    lu_table_template ("axle_del_5x5_x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2 ("0.0020000000, 0.0064000000, 0.0200000000, 0.0600000000, 0.1800000000");
    }
    power_lut_template ("axle_pwr_5x5_x4") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2 ("0.0020000000, 0.0064000000, 0.0200000000, 0.0600000000, 0.1800000000");
    }
    cell ("dpl_nand2_1") {
        area : 30.0288000000;
        cell_leakage_power : 0.6610757438;
        leakage_power () {
            when : "!A_T&A_F&!B_T&B_F&CLK";
            value : 0.5664553864;
        }
        leakage_power () {
            when : "!A_T&A_F&B_T&!B_F&CLK";
            value : 0.5664568966;
        }
        leakage_power () {
            when : "A_T&!A_F&!B_T&B_F&CLK";
            value : 0.5664552023;
        }
        leakage_power () {
            when : "A_T&!A_F&B_T&!B_F&CLK";
            value : 0.5664577953;
        }
        leakage_power () {
            when : "!A_T&!A_F&!B_T&!B_F&!CLK";
            value : 1.0395534385;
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
        pin ("A_T") {
            direction : "input";
            capacitance : 0.0007391701;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.0214843750");
                }
            }
        }
        pin ("A_F") {
            direction : "input";
            capacitance : 0.0007590818;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.0214843750");
                }
            }
        }
        pin ("B_T") {
            direction : "input";
            capacitance : 0.0007361210;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.0214843750");
                }
            }
        }
        pin ("B_F") {
            direction : "input";
            capacitance : 0.0007416376;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.0214843750");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0053677784;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X_T") {
            direction : "output";
            max_capacitance : 0.0450000000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK";
                rise_power ("axle_pwr_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0127563578, 0.0145500673, 0.0201427684, 0.0365712108, 0.0853781234", \
                        "0.0124422191, 0.0142413514, 0.0198427579, 0.0362784139, 0.0851004155", \
                        "0.0139912561, 0.0157795406, 0.0213489311, 0.0377386364, 0.0865428953", \
                        "0.0134716335, 0.0152299288, 0.0207367954, 0.0370375802, 0.0855378279", \
                        "0.0144014097, 0.0161087300, 0.0215112254, 0.0376659764, 0.0863740796");
                }
                fall_power ("axle_pwr_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0324163954, 0.0306067855, 0.0251869568, 0.0092624557, -0.0390567074", \
                        "0.0318339421, 0.0300199683, 0.0245883565, 0.0086551448, -0.0396654157", \
                        "0.0285102185, 0.0266958673, 0.0212580314, 0.0053081518, -0.0429807182", \
                        "0.0282047841, 0.0263376003, 0.0208100642, 0.0047590953, -0.0432579241", \
                        "0.0295163652, 0.0274648459, 0.0216720767, 0.0053922298, -0.0430443934");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1330392238, 0.1442810628, 0.1723942259, 0.2382371693, 0.4090377594", \
                        "0.1437345724, 0.1549629335, 0.1830370957, 0.2488637446, 0.4197264366", \
                        "0.1617495770, 0.1732849343, 0.2018292083, 0.2679378443, 0.4389555639", \
                        "0.1780770365, 0.1903451242, 0.2204365191, 0.2890593574, 0.4626243789", \
                        "0.1793244826, 0.1938771577, 0.2286790588, 0.3032243536, 0.4801739206");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0351075596, 0.0452700657, 0.0734097061, 0.1510830234, 0.3870360461", \
                        "0.0353348160, 0.0453159340, 0.0734794207, 0.1511612387, 0.3870795085", \
                        "0.0365802416, 0.0467955240, 0.0747366991, 0.1518592433, 0.3872678455", \
                        "0.0400505949, 0.0504274029, 0.0792112964, 0.1566565170, 0.3906805200", \
                        "0.0495885244, 0.0614017927, 0.0914654727, 0.1671593685, 0.3951468455");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.2154418853, 0.2257747333, 0.2494111996, 0.2970936704, 0.4044518030", \
                        "0.2311290122, 0.2414649131, 0.2650974063, 0.3128017984, 0.4201638471", \
                        "0.2931952255, 0.3035336875, 0.3271193298, 0.3748077635, 0.4822026883", \
                        "0.4589134618, 0.4696761211, 0.4939911321, 0.5422437288, 0.6500004723", \
                        "0.7105942138, 0.7244328785, 0.7550373771, 0.8121012332, 0.9273490643");
                }
                fall_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0335878278, 0.0398740001, 0.0557860416, 0.0952028592, 0.2115726343", \
                        "0.0335887523, 0.0398203187, 0.0558181827, 0.0951625341, 0.2115498410", \
                        "0.0334511130, 0.0399901437, 0.0558705889, 0.0952032449, 0.2115653150", \
                        "0.0366007836, 0.0428609339, 0.0583695902, 0.0966602370, 0.2120725274", \
                        "0.0533534771, 0.0603692647, 0.0767734168, 0.1137008177, 0.2228612387");
                }
            }
            timing () {
                related_pin : "A_T";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1343448081, 0.1455788444, 0.1736361359, 0.2395314737, 0.4106758581", \
                        "0.1488934020, 0.1601200540, 0.1881787436, 0.2540699555, 0.4252226100", \
                        "0.1967164783, 0.2080546168, 0.2362109064, 0.3020877010, 0.4732526359", \
                        "0.2733161624, 0.2863122277, 0.3174735063, 0.3865244856, 0.5596280383", \
                        "0.3341818481, 0.3508119093, 0.3902420372, 0.4696196008, 0.6474174643");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0353808000, 0.0454528184, 0.0735349280, 0.1512024733, 0.3870973301", \
                        "0.0355027552, 0.0454302989, 0.0735571083, 0.1512233402, 0.3871026977", \
                        "0.0360226813, 0.0460819122, 0.0740308910, 0.1515008773, 0.3871700244", \
                        "0.0434501265, 0.0538878926, 0.0819918358, 0.1575412946, 0.3897124941", \
                        "0.0584125806, 0.0718965813, 0.1035381349, 0.1754435720, 0.3965813732");
                }
            }
            timing () {
                related_pin : "B_T";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1362487181, 0.1474750072, 0.1755545395, 0.2414424495, 0.4125283812", \
                        "0.1502665764, 0.1614980038, 0.1895810089, 0.2554666507, 0.4265533543", \
                        "0.1900184165, 0.2013808824, 0.2296033845, 0.2955355245, 0.4666687571", \
                        "0.2544553883, 0.2673086221, 0.2983669441, 0.3676062795, 0.5406541562", \
                        "0.3032832551, 0.3196317169, 0.3585411555, 0.4379118166, 0.6165654507");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0353978313, 0.0452854222, 0.0734874817, 0.1511679005, 0.3870711005", \
                        "0.0353842125, 0.0452366042, 0.0734876448, 0.1511700414, 0.3870736639", \
                        "0.0361481557, 0.0460308624, 0.0740569306, 0.1514907335, 0.3871552614", \
                        "0.0423526792, 0.0530085824, 0.0815091300, 0.1574506107, 0.3895137712", \
                        "0.0569075544, 0.0701264273, 0.1019369460, 0.1752795099, 0.3970562881");
                }
            }
        }
        pin ("X_F") {
            direction : "output";
            max_capacitance : 0.0450000000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK";
                rise_power ("axle_pwr_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0124254975, 0.0142369264, 0.0198638624, 0.0363136718, 0.0851064880", \
                        "0.0120951115, 0.0139110261, 0.0195439867, 0.0360002332, 0.0848123331", \
                        "0.0137245690, 0.0155143683, 0.0211100712, 0.0375200751, 0.0863318157", \
                        "0.0133725518, 0.0151364827, 0.0206527892, 0.0369644451, 0.0854976248", \
                        "0.0142483653, 0.0159596254, 0.0213681375, 0.0375302588, 0.0862451271");
                }
                fall_power ("axle_pwr_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0330057255, 0.0312015697, 0.0257869787, 0.0098656422, -0.0384550341", \
                        "0.0324191715, 0.0306102278, 0.0251833750, 0.0092530442, -0.0390697229", \
                        "0.0291434189, 0.0273340212, 0.0219008745, 0.0059552578, -0.0423366725", \
                        "0.0287839267, 0.0269195889, 0.0214017387, 0.0053576498, -0.0426776285", \
                        "0.0301179527, 0.0280784914, 0.0223009299, 0.0060322850, -0.0423948237");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1317636864, 0.1429040084, 0.1708638551, 0.2364428633, 0.4069609918", \
                        "0.1424229421, 0.1535570150, 0.1814862776, 0.2470517372, 0.4176252258", \
                        "0.1607139521, 0.1721460736, 0.2005609637, 0.2664320054, 0.4371776258", \
                        "0.1770943073, 0.1892731539, 0.2192214936, 0.2876066063, 0.4608874816", \
                        "0.1775860171, 0.1920903861, 0.2268518141, 0.3012371334, 0.4778939937");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0354757873, 0.0453364332, 0.0735252073, 0.1510410510, 0.3870832516", \
                        "0.0354191306, 0.0455194618, 0.0735440931, 0.1510693155, 0.3871144135", \
                        "0.0368070660, 0.0469659250, 0.0748192670, 0.1518116402, 0.3873178829", \
                        "0.0403659315, 0.0506139921, 0.0793282247, 0.1566347505, 0.3907172906", \
                        "0.0502435550, 0.0619789664, 0.0919315271, 0.1672679174, 0.3951643718");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.2208117192, 0.2310267871, 0.2544835277, 0.3019595772, 0.4090780614", \
                        "0.2341057016, 0.2443132959, 0.2677291828, 0.3152350882, 0.4223605181", \
                        "0.2960045824, 0.3062160291, 0.3296533231, 0.3771221687, 0.4842820116", \
                        "0.4628214736, 0.4734475877, 0.4975078068, 0.5454946440, 0.6530131583", \
                        "0.7178446709, 0.7314251150, 0.7616633732, 0.8182922296, 0.9331235415");
                }
                fall_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0336692005, 0.0399675232, 0.0557561420, 0.0950999367, 0.2114327603", \
                        "0.0336613262, 0.0400075708, 0.0557932128, 0.0950804775, 0.2114195213", \
                        "0.0336624853, 0.0399847876, 0.0558284015, 0.0950945443, 0.2114175188", \
                        "0.0367552346, 0.0429675337, 0.0583911904, 0.0966171400, 0.2119610170", \
                        "0.0536162842, 0.0605711610, 0.0768778722, 0.1138020823, 0.2227977062");
                }
            }
            timing () {
                related_pin : "A_F";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1333092715, 0.1444370090, 0.1723479231, 0.2379890849, 0.4088592325", \
                        "0.1478455841, 0.1589787817, 0.1868878514, 0.2525259103, 0.4233966403", \
                        "0.1957755677, 0.2070094679, 0.2350184752, 0.3006406392, 0.4715319883", \
                        "0.2719458808, 0.2848713890, 0.3159290865, 0.3847479972, 0.5575668152", \
                        "0.3317085478, 0.3483054557, 0.3877108724, 0.4668764951, 0.6442993062");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0354531656, 0.0455746670, 0.0735574057, 0.1511091162, 0.3871380866", \
                        "0.0356208457, 0.0456311946, 0.0736293815, 0.1511335584, 0.3871380768", \
                        "0.0363286550, 0.0462117255, 0.0741112636, 0.1514407572, 0.3872191642", \
                        "0.0438137646, 0.0543755222, 0.0822439350, 0.1575304170, 0.3897573847", \
                        "0.0592637688, 0.0725855787, 0.1040291102, 0.1755299706, 0.3965168218");
                }
            }
            timing () {
                related_pin : "B_F";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1114496321, 0.1214497983, 0.1467899930, 0.2086457960, 0.3768994623", \
                        "0.1267219758, 0.1367372019, 0.1620897030, 0.2239302062, 0.3921970481", \
                        "0.1745401541, 0.1847524824, 0.2103229109, 0.2722406755, 0.4405720852", \
                        "0.2460978891, 0.2581782210, 0.2871804764, 0.3527292653, 0.5226492548", \
                        "0.3021491566, 0.3175277896, 0.3541715091, 0.4300900248, 0.6047494375");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0318830689, 0.0409113641, 0.0674724079, 0.1449089216, 0.3840532184", \
                        "0.0319895516, 0.0410000062, 0.0675075321, 0.1449228071, 0.3840557179", \
                        "0.0332402345, 0.0421827495, 0.0684735961, 0.1454004429, 0.3841460003", \
                        "0.0411943014, 0.0506910009, 0.0772761563, 0.1517700570, 0.3861991201", \
                        "0.0545879346, 0.0669470318, 0.0972420466, 0.1693255919, 0.3925159698");
                }
            }
        }
    }
}
