/* axle-duals dual-rail SABL cells, corner ss_n40C_1v60: models
   'ss', -40 C, VDD 1.6 V
   (the specification, sections 5 and 6). Written by tcl/liberty.tcl from
   ngspice runs on the extracted netlists (tcl/char.tcl). */
library ("axle__ss_n40C_1v60") {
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
    nom_temperature : -40.0000000000;
    nom_voltage : 1.6000000000;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    default_max_transition : 1.5000000000;
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        temperature : -40.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VPWR", 1.6000000000);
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
        cell_leakage_power : 0.0164392729;
        leakage_power () {
            when : "!A_T&A_F&!B_T&B_F&CLK";
            value : 0.0148396058;
        }
        leakage_power () {
            when : "!A_T&A_F&B_T&!B_F&CLK";
            value : 0.0148394544;
        }
        leakage_power () {
            when : "A_T&!A_F&!B_T&B_F&CLK";
            value : 0.0148393468;
        }
        leakage_power () {
            when : "A_T&!A_F&B_T&!B_F&CLK";
            value : 0.0148394817;
        }
        leakage_power () {
            when : "!A_T&!A_F&!B_T&!B_F&!CLK";
            value : 0.0228384756;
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
            capacitance : 0.0007470284;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.0470703125");
                }
            }
        }
        pin ("A_F") {
            direction : "input";
            capacitance : 0.0007677399;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.0470703125");
                }
            }
        }
        pin ("B_T") {
            direction : "input";
            capacitance : 0.0007601412;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.0535156250");
                }
            }
        }
        pin ("B_F") {
            direction : "input";
            capacitance : 0.0007512974;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values ("-0.0470703125");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0050846820;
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
                    values ("0.0091782333, 0.0106399626, 0.0151045440, 0.0280762919, 0.0666036061", \
                        "0.0088952109, 0.0103629362, 0.0148370551, 0.0278176579, 0.0663589437", \
                        "0.0097213458, 0.0111845375, 0.0156453051, 0.0286011977, 0.0671438032", \
                        "0.0090247861, 0.0104815086, 0.0149277861, 0.0278608455, 0.0664025516", \
                        "0.0088757274, 0.0103239264, 0.0147543956, 0.0276711150, 0.0662077437");
                }
                fall_power ("axle_pwr_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0234993858, 0.0221605325, 0.0179610584, 0.0053945763, -0.0328194837", \
                        "0.0234301381, 0.0220864300, 0.0178769044, 0.0053048002, -0.0329109313", \
                        "0.0214282888, 0.0200842207, 0.0158738358, 0.0033048071, -0.0348971179", \
                        "0.0211461721, 0.0198013570, 0.0155830317, 0.0029906723, -0.0351959597", \
                        "0.0209289402, 0.0195674371, 0.0153213992, 0.0026929302, -0.0354789014");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1924205720, 0.2089053953, 0.2508818255, 0.3527352904, 0.6299968776", \
                        "0.2083768177, 0.2248549201, 0.2668218546, 0.3686818717, 0.6460123918", \
                        "0.2478212381, 0.2642859303, 0.3061993353, 0.4079826163, 0.6853661961", \
                        "0.3365422562, 0.3537559029, 0.3971971023, 0.5013535280, 0.7797837685", \
                        "0.4865497623, 0.5051713955, 0.5512879113, 0.6584640702, 0.9394677277");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0494222530, 0.0647190229, 0.1083553125, 0.2316183511, 0.6121209635", \
                        "0.0493885816, 0.0647554680, 0.1083628758, 0.2316535984, 0.6121472103", \
                        "0.0496646565, 0.0649765089, 0.1085680631, 0.2318621283, 0.6122185369", \
                        "0.0528964973, 0.0683945136, 0.1125867382, 0.2357957504, 0.6133268672", \
                        "0.0590559912, 0.0748269187, 0.1192023122, 0.2412159681, 0.6178344083");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.3855046913, 0.3984870687, 0.4279468762, 0.4880833615, 0.6240070741", \
                        "0.4081259631, 0.4210948878, 0.4505717864, 0.5107326098, 0.6466729937", \
                        "0.4883784736, 0.5013400008, 0.5308073545, 0.5909798450, 0.7269641928", \
                        "0.7072965787, 0.7202437864, 0.7496785590, 0.8097881657, 0.9458418246", \
                        "1.2002848953, 1.2138643392, 1.2441714310, 1.3049090181, 1.4413087073");
                }
                fall_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0425626059, 0.0504453436, 0.0705525921, 0.1207959682, 0.2658479176", \
                        "0.0425362662, 0.0503768480, 0.0705693332, 0.1207795707, 0.2658543945", \
                        "0.0425400948, 0.0503615288, 0.0705632476, 0.1207655857, 0.2658409729", \
                        "0.0425540059, 0.0503867704, 0.0705904748, 0.1208311246, 0.2658660802", \
                        "0.0459577427, 0.0535800637, 0.0731100269, 0.1222590231, 0.2663252223");
                }
            }
            timing () {
                related_pin : "A_T";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.2021795036, 0.2186139330, 0.2605424642, 0.3626196217, 0.6405053563", \
                        "0.2204331260, 0.2368675726, 0.2787965654, 0.3808752566, 0.6587669633", \
                        "0.2846699044, 0.3011048505, 0.3430098618, 0.4450069010, 0.7228987185", \
                        "0.4321406896, 0.4493450430, 0.4924984225, 0.5954267771, 0.8734568993", \
                        "0.6687218872, 0.6888717453, 0.7369328610, 0.8446101598, 1.1250548355");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0494755702, 0.0647226560, 0.1084404844, 0.2318476468, 0.6122349771", \
                        "0.0494725435, 0.0647187868, 0.1084402880, 0.2318481028, 0.6122348731", \
                        "0.0494724201, 0.0647650244, 0.1084774471, 0.2318939738, 0.6122410701", \
                        "0.0530303176, 0.0683268143, 0.1116803261, 0.2336061015, 0.6125028585", \
                        "0.0654725939, 0.0808579376, 0.1233328467, 0.2418093781, 0.6162806385");
                }
            }
            timing () {
                related_pin : "B_T";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1988270485, 0.2153017070, 0.2572727498, 0.3592424493, 0.6369128254", \
                        "0.2173722428, 0.2338472770, 0.2758181900, 0.3777857115, 0.6554573304", \
                        "0.2755402452, 0.2920133757, 0.3339573799, 0.4358739209, 0.7135587972", \
                        "0.4076599140, 0.4250384334, 0.4684653867, 0.5715757902, 0.8495006877", \
                        "0.6271685501, 0.6474849018, 0.6961193904, 0.8047118928, 1.0851385249");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0495128815, 0.0648209182, 0.1084217141, 0.2316991952, 0.6121538789", \
                        "0.0495118018, 0.0648260106, 0.1084222698, 0.2317013011, 0.6121550958", \
                        "0.0495880331, 0.0648562695, 0.1085032218, 0.2317589618, 0.6121635121", \
                        "0.0534922383, 0.0688605510, 0.1121117953, 0.2337535447, 0.6124768158", \
                        "0.0653442050, 0.0812682424, 0.1243883884, 0.2428618122, 0.6159481646");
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
                    values ("0.0090499336, 0.0105153627, 0.0149877575, 0.0279584108, 0.0664703856", \
                        "0.0087505342, 0.0102219453, 0.0147031918, 0.0276841937, 0.0662129418", \
                        "0.0095962448, 0.0110616378, 0.0155265119, 0.0284862980, 0.0670286169", \
                        "0.0089431125, 0.0104002187, 0.0148473531, 0.0277831306, 0.0663296785", \
                        "0.0088061853, 0.0102545083, 0.0146855959, 0.0276044430, 0.0661462633");
                }
                fall_power ("axle_pwr_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0239691593, 0.0226303724, 0.0184315095, 0.0058666126, -0.0323477049", \
                        "0.0238957624, 0.0225518693, 0.0183424367, 0.0057716352, -0.0324442450", \
                        "0.0219596668, 0.0206153428, 0.0164050637, 0.0038380621, -0.0343624648", \
                        "0.0216423603, 0.0202974082, 0.0160797221, 0.0034905226, -0.0346916267", \
                        "0.0214393669, 0.0200749852, 0.0158314756, 0.0032052463, -0.0349618754");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1908558685, 0.2071969739, 0.2489188659, 0.3503729230, 0.6273696752", \
                        "0.2067414772, 0.2230760140, 0.2647869171, 0.3662519897, 0.6433079957", \
                        "0.2464629598, 0.2627812069, 0.3044382255, 0.4058322163, 0.6829493545", \
                        "0.3344745049, 0.3515544149, 0.3947751935, 0.4985521073, 0.7767357604", \
                        "0.4965322821, 0.5131170552, 0.5549224769, 0.6567642560, 0.9356342469");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0496934500, 0.0650166830, 0.1084509106, 0.2315824208, 0.6123987020", \
                        "0.0498502532, 0.0650748503, 0.1085033551, 0.2316488883, 0.6124182940", \
                        "0.0500817228, 0.0652686758, 0.1087069582, 0.2318537157, 0.6124893587", \
                        "0.0533540556, 0.0688111371, 0.1127810492, 0.2358274231, 0.6136176218", \
                        "0.0597108089, 0.0753446232, 0.1195488294, 0.2412314414, 0.6180487111");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_fall ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.3943719859, 0.4071949138, 0.4364943952, 0.4964509133, 0.6321141331", \
                        "0.4145960498, 0.4274255191, 0.4567295775, 0.5167127168, 0.6523941410", \
                        "0.4948035777, 0.5076316566, 0.5369222861, 0.5969156282, 0.7326434587", \
                        "0.7142580194, 0.7271105182, 0.7563630866, 0.8162919845, 0.9520955414", \
                        "1.2081097662, 1.2214588207, 1.2514823864, 1.3119055821, 1.4480194247");
                }
                fall_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0427261638, 0.0505257697, 0.0706030974, 0.1207279893, 0.2656900800", \
                        "0.0427455174, 0.0505709370, 0.0706407100, 0.1207444317, 0.2656748375", \
                        "0.0427375562, 0.0505665064, 0.0706436565, 0.1207371307, 0.2656578437", \
                        "0.0427692328, 0.0505924948, 0.0706943245, 0.1208177358, 0.2656853966", \
                        "0.0462378653, 0.0539009790, 0.0733619551, 0.1223136993, 0.2661875439");
                }
            }
            timing () {
                related_pin : "A_F";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.2005562002, 0.2168514884, 0.2585376857, 0.3602230686, 0.6378407655", \
                        "0.2187949283, 0.2350906097, 0.2767772916, 0.3784638983, 0.6560862376", \
                        "0.2831584901, 0.2994541242, 0.3411116364, 0.4427167171, 0.7203347864", \
                        "0.4305982777, 0.4476763621, 0.4905977982, 0.5931622781, 0.8709231762", \
                        "0.6664090498, 0.6864690212, 0.7343311975, 0.8415920155, 1.1217075853");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0497503356, 0.0650471301, 0.1085404031, 0.2317939301, 0.6124965665", \
                        "0.0497629459, 0.0650542974, 0.1085430021, 0.2317959408, 0.6124967293", \
                        "0.0498923178, 0.0651463455, 0.1086156283, 0.2318527704, 0.6125070205", \
                        "0.0534550870, 0.0686755577, 0.1118472632, 0.2336126547, 0.6127557163", \
                        "0.0662261479, 0.0816218514, 0.1236770186, 0.2417640605, 0.6165085650");
                }
            }
            timing () {
                related_pin : "B_F";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.1703153210, 0.1848297428, 0.2229760376, 0.3206325759, 0.5965112167", \
                        "0.1898979030, 0.2044110802, 0.2425553344, 0.3402142528, 0.6161030897", \
                        "0.2565274810, 0.2710436539, 0.3091267164, 0.4066921572, 0.6826276183", \
                        "0.4033395634, 0.4187186578, 0.4582004438, 0.5568176776, 0.8328725127", \
                        "0.6388984195, 0.6566526078, 0.7004744037, 0.8035409992, 1.0812395997");
                }
                rise_transition ("axle_del_5x5_x1") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0016000000, 0.0050000000, 0.0150000000, 0.0450000000");
                    values ("0.0439882328, 0.0580707369, 0.1004655818, 0.2253308828, 0.6100416300", \
                        "0.0440014781, 0.0580437761, 0.1005192862, 0.2253287077, 0.6100469591", \
                        "0.0440647709, 0.0582734703, 0.1006460721, 0.2254307905, 0.6100652976", \
                        "0.0479992231, 0.0621532151, 0.1040853394, 0.2272656311, 0.6102862965", \
                        "0.0579805282, 0.0724704974, 0.1144318099, 0.2346001726, 0.6129018038");
                }
            }
        }
    }
}
