library ("udon_sc_hd_clocking__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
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
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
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
    nom_voltage : 1.9500000000;

    cell ("udon_sc_hd__clkbuf_16") {
        leakage_power () {
            value : 0.1062553050;
            when : "A";
        }
        leakage_power () {
            value : 0.2006803500;
            when : "!A";
        }
        area : 25.0240000000;
        cell_footprint : "udon_sc_hd__clkbuf";
        cell_leakage_power : 0.1534678275;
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
            capacitance : 0.0084031795;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0084024615;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0084038974;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1068426590, 0.1069255327, 0.1073638876, 0.1100379022, 0.1152755203, 0.1180909916, 0.1194082637", \
                    "0.1064470007, 0.1064939944, 0.1069331293, 0.1095624889, 0.1145996469, 0.1180096733, 0.1190703254", \
                    "0.1058965080, 0.1059323867, 0.1063617716, 0.1088298662, 0.1138590292, 0.1170485106, 0.1181257377", \
                    "0.1054290752, 0.1054230290, 0.1056915389, 0.1076237734, 0.1124452615, 0.1159217829, 0.1172562150", \
                    "0.1077840493, 0.1075549231, 0.1071419080, 0.1078027425, 0.1116720456, 0.1165771370, 0.1185925091", \
                    "0.1165293151, 0.1159152588, 0.1142431287, 0.1126698483, 0.1145971464, 0.1192618027, 0.1220819399", \
                    "0.1387345279, 0.1377076566, 0.1344380865, 0.1289878161, 0.1274552291, 0.1308553105, 0.1340943076");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0775630190, 0.0777076297, 0.0783318489, 0.0807443197, 0.0855748655, 0.0888548366, 0.0900685637", \
                    "0.0771338207, 0.0772792114, 0.0779065505, 0.0802763164, 0.0848943122, 0.0886013333, 0.0895225604", \
                    "0.0765045480, 0.0766413587, 0.0772234578, 0.0792954587, 0.0836814045, 0.0868463256, 0.0880795527", \
                    "0.0764146352, 0.0764508260, 0.0767035701, 0.0779557909, 0.0814096367, 0.0822443079, 0.0839260350", \
                    "0.0780508393, 0.0779538451, 0.0777861692, 0.0780766500, 0.0804326459, 0.0842917670, 0.0872604941", \
                    "0.0844535701, 0.0841044408, 0.0832488050, 0.0822651558, 0.0828973516, 0.0860661727, 0.0889373999", \
                    "0.1035208429, 0.1027060536, 0.1004959478, 0.0973286886, 0.0953361844, 0.0967324555, 0.0996426826");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.5887700000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0858733700, 0.0871314700, 0.0916099200, 0.1049180000, 0.1400405000, 0.2505451000, 0.6772078000", \
                    "0.0906706300, 0.0919199000, 0.0963920800, 0.1096888000, 0.1448795000, 0.2548124000, 0.6811979000", \
                    "0.1024457000, 0.1036960000, 0.1081565000, 0.1214314000, 0.1566681000, 0.2669999000, 0.6937136000", \
                    "0.1306843000, 0.1319266000, 0.1363659000, 0.1495835000, 0.1848261000, 0.2957247000, 0.7224203000", \
                    "0.1878935000, 0.1892635000, 0.1942050000, 0.2088608000, 0.2456315000, 0.3568553000, 0.7835706000", \
                    "0.2793240000, 0.2809272000, 0.2867849000, 0.3048426000, 0.3479539000, 0.4623726000, 0.8889843000", \
                    "0.4302180000, 0.4320806000, 0.4389625000, 0.4608614000, 0.5151058000, 0.6386234000, 1.0650200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0598107700, 0.0612054300, 0.0662578100, 0.0827444100, 0.1367951000, 0.3411155000, 1.1569470000", \
                    "0.0636585000, 0.0650554400, 0.0701025300, 0.0865843300, 0.1406936000, 0.3450426000, 1.1602980000", \
                    "0.0732092800, 0.0746035000, 0.0796366600, 0.0960356800, 0.1501197000, 0.3545817000, 1.1701250000", \
                    "0.0924612800, 0.0938900000, 0.0990136500, 0.1155081000, 0.1694929000, 0.3742299000, 1.1900420000", \
                    "0.1149154000, 0.1165929000, 0.1224940000, 0.1402292000, 0.1948978000, 0.3997424000, 1.2155690000", \
                    "0.1296666000, 0.1316521000, 0.1388486000, 0.1602630000, 0.2174519000, 0.4218716000, 1.2377170000", \
                    "0.1126810000, 0.1149178000, 0.1233096000, 0.1500022000, 0.2162870000, 0.4206169000, 1.2359700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0197938400, 0.0205908300, 0.0233848600, 0.0324977100, 0.0661099800, 0.2054260000, 0.7863305000", \
                    "0.0197923600, 0.0205915400, 0.0233883700, 0.0324998000, 0.0661378600, 0.2053022000, 0.7863263000", \
                    "0.0198224000, 0.0205759600, 0.0233757600, 0.0325052600, 0.0661314500, 0.2055916000, 0.7863620000", \
                    "0.0198480600, 0.0206031200, 0.0234341700, 0.0325994900, 0.0661665100, 0.2055471000, 0.7862995000", \
                    "0.0248818400, 0.0256706400, 0.0285571000, 0.0374107500, 0.0688714200, 0.2058757000, 0.7863678000", \
                    "0.0350603200, 0.0359189000, 0.0392696800, 0.0499294500, 0.0795265300, 0.2101755000, 0.7866271000", \
                    "0.0506898800, 0.0516017300, 0.0552391400, 0.0682265000, 0.1012597000, 0.2200083000, 0.7884663000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0180374000, 0.0191936300, 0.0237082100, 0.0410699200, 0.1119975000, 0.4058999000, 1.5881410000", \
                    "0.0180775400, 0.0192203500, 0.0236819800, 0.0410576200, 0.1120037000, 0.4057916000, 1.5881350000", \
                    "0.0180365300, 0.0191688400, 0.0236795600, 0.0410750600, 0.1120073000, 0.4058707000, 1.5881370000", \
                    "0.0198370900, 0.0209528300, 0.0252207500, 0.0420091100, 0.1122089000, 0.4058477000, 1.5880920000", \
                    "0.0258515700, 0.0268971700, 0.0308437800, 0.0461385300, 0.1138730000, 0.4060413000, 1.5881410000", \
                    "0.0353051600, 0.0365831500, 0.0412753900, 0.0563092600, 0.1180832000, 0.4067812000, 1.5881640000", \
                    "0.0496549300, 0.0510758400, 0.0567241300, 0.0750008000, 0.1314268000, 0.4081637000, 1.5887700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkinv_16") {
        leakage_power () {
            value : 0.2914411500;
            when : "A";
        }
        leakage_power () {
            value : 0.0837355350;
            when : "!A";
        }
        area : 30.0288000000;
        cell_footprint : "udon_sc_hd__clkinv";
        cell_leakage_power : 0.1875883425;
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
            capacitance : 0.0462379744;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0462384615;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0462374872;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("-0.0425285512, -0.0417935978, -0.0393083290, -0.0334872140, -0.0266361842, -0.0244767658, -0.0233569317", \
                    "-0.0463932603, -0.0458794369, -0.0438108831, -0.0381342631, -0.0302187282, -0.0250459749, -0.0231352208", \
                    "-0.0483442447, -0.0481061513, -0.0471313525, -0.0432584825, -0.0343117876, -0.0274786093, -0.0245643852", \
                    "-0.0463408364, -0.0464258580, -0.0465648992, -0.0456497892, -0.0397445093, -0.0301809410, -0.0253453819", \
                    "-0.0337080064, -0.0342565429, -0.0360764842, -0.0397779991, -0.0410151793, -0.0343481410, -0.0270154119", \
                    "0.0047025689, 0.0036109964, -0.0003263797, -0.0113345173, -0.0270339895, -0.0330639862, -0.0285552471", \
                    "0.1061317285, 0.1043997365, 0.0979306034, 0.0773212172, 0.0338875940, -0.0065954977, -0.0218280126");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1331106788, 0.1338995692, 0.1358610972, 0.1416934735, 0.1507516011, 0.1544136992, 0.1567776333", \
                    "0.1334710347, 0.1337659901, 0.1347930781, 0.1383648194, 0.1456094470, 0.1525611951, 0.1559001292", \
                    "0.1353535553, 0.1354262107, 0.1356656937, 0.1371324100, 0.1420175376, 0.1506501857, 0.1552956198", \
                    "0.1409361886, 0.1407680190, 0.1402762521, 0.1395952383, 0.1405959659, 0.1451316640, 0.1515320981", \
                    "0.1570058936, 0.1564463591, 0.1546083121, 0.1506672884, 0.1460656659, 0.1449171140, 0.1503425481", \
                    "0.1993012784, 0.1982226539, 0.1944010669, 0.1844860232, 0.1697171008, 0.1557394988, 0.1513174329", \
                    "0.3032320735, 0.3015937985, 0.2955258097, 0.2770015097, 0.2421417342, 0.2024807333, 0.1703101674");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.0757480000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0150615100, 0.0154395300, 0.0168580500, 0.0218098400, 0.0390349500, 0.1060896000, 0.3751500000", \
                    "0.0180471100, 0.0184779200, 0.0200475600, 0.0251614700, 0.0426628100, 0.1098924000, 0.3778866000", \
                    "0.0206906800, 0.0213520500, 0.0238127200, 0.0315901900, 0.0519258300, 0.1191923000, 0.3877199000", \
                    "0.0207886500, 0.0217823400, 0.0254957900, 0.0374480800, 0.0684845900, 0.1418105000, 0.4105016000", \
                    "0.0134321500, 0.0148709100, 0.0202503000, 0.0378750600, 0.0850103200, 0.1903231000, 0.4626519000", \
                    "-0.0145890000, -0.0125116800, -0.0047227840, 0.0209370500, 0.0905798200, 0.2504779000, 0.5844360000", \
                    "-0.0941125100, -0.0912059700, -0.0802711500, -0.0434247800, 0.0581051600, 0.2962760000, 0.8006433000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0197511400, 0.0204215500, 0.0229546500, 0.0322042600, 0.0657860800, 0.1951459000, 0.7104067000", \
                    "0.0245487000, 0.0251846500, 0.0276169600, 0.0365851700, 0.0700706200, 0.1996093000, 0.7150656000", \
                    "0.0338487700, 0.0347682600, 0.0381130800, 0.0484967500, 0.0816203100, 0.2111150000, 0.7267214000", \
                    "0.0481826200, 0.0495009000, 0.0543688600, 0.0698995200, 0.1100286000, 0.2390360000, 0.7548707000", \
                    "0.0735670600, 0.0753242700, 0.0819697400, 0.1042081000, 0.1638890000, 0.3047829000, 0.8200125000", \
                    "0.1223317000, 0.1246389000, 0.1334365000, 0.1636082000, 0.2499875000, 0.4501966000, 0.9713235000", \
                    "0.2213021000, 0.2242916000, 0.2357927000, 0.2760704000, 0.3952036000, 0.6908003000, 1.3250350000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0059245850, 0.0062235900, 0.0074870710, 0.0128690800, 0.0353028500, 0.1260606000, 0.4863285000", \
                    "0.0073655230, 0.0075905230, 0.0086494770, 0.0134470800, 0.0354240400, 0.1256594000, 0.4863193000", \
                    "0.0125146500, 0.0129606800, 0.0144869500, 0.0197681800, 0.0380094100, 0.1258381000, 0.4862494000", \
                    "0.0212564600, 0.0219384400, 0.0243961300, 0.0323159900, 0.0538749400, 0.1292183000, 0.4862130000", \
                    "0.0370201200, 0.0379584300, 0.0414983900, 0.0533619200, 0.0850839700, 0.1596643000, 0.4862191000", \
                    "0.0681000200, 0.0693646500, 0.0741560800, 0.0905820400, 0.1371904000, 0.2449544000, 0.5258539000", \
                    "0.1335499000, 0.1349978000, 0.1410166000, 0.1628362000, 0.2276473000, 0.3871646000, 0.7293662000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0103550400, 0.0110808700, 0.0138541200, 0.0252500700, 0.0716405600, 0.2567051000, 0.9959928000", \
                    "0.0111166100, 0.0117749200, 0.0144185200, 0.0255144800, 0.0716958000, 0.2564279000, 0.9960534000", \
                    "0.0179834600, 0.0186898400, 0.0207918300, 0.0291934600, 0.0718677700, 0.2565072000, 0.9960482000", \
                    "0.0282521300, 0.0291678900, 0.0326449300, 0.0438863500, 0.0793236500, 0.2566873000, 0.9960367000", \
                    "0.0454478700, 0.0467364700, 0.0517136900, 0.0684412300, 0.1125817000, 0.2635067000, 0.9960410000", \
                    "0.0778167900, 0.0793894500, 0.0856290900, 0.1084827000, 0.1743651000, 0.3262697000, 0.9962011000", \
                    "0.1454551000, 0.1472371000, 0.1544147000, 0.1822100000, 0.2738644000, 0.4956641000, 1.0757480000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkgen2ph_1") {
        leakage_power () {
            value : 0.0851568900;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0757348800;
            when : "!CLK";
        }
        area : 31.2800000000;
        cell_footprint : "udon_sc_hd__clkgen2ph";
        cell_leakage_power : 0.0804458850;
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
        pin ("CLK") {
            capacitance : 0.0041220256;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0041218872;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041221641;
        }
        pin ("PHI1") {
            direction : "output";
            function : "(!CLK)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.1038426668, 0.1039224164, 0.1040477878, 0.1042780483, 0.1042272612, 0.1037933611, 0.1039940450", \
                    "0.1035413901, 0.1036193846, 0.1037578210, 0.1039603915, 0.1037140194, 0.1037108743, 0.1036830183", \
                    "0.1030240510, 0.1031012656, 0.1032441870, 0.1033432125, 0.1032224204, 0.1030041903, 0.1031957093", \
                    "0.1025548717, 0.1026221413, 0.1027648677, 0.1029463782, 0.1028148611, 0.1036876560, 0.1036352300", \
                    "0.1025413953, 0.1026020349, 0.1027330612, 0.1029165218, 0.1030496196, 0.1032453746, 0.1032181035", \
                    "0.1037955859, 0.1038505705, 0.1039658018, 0.1041627174, 0.1043285752, 0.1040253252, 0.1045497091", \
                    "0.1090655420, 0.1090986866, 0.1091897380, 0.1093759285, 0.1095944364, 0.1100251663, 0.1102215603");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0711103568, 0.0711443984, 0.0712229795, 0.0714283775, 0.0717020607, 0.0715159276, 0.0727203350", \
                    "0.0708742101, 0.0708990866, 0.0709794228, 0.0711857958, 0.0714984789, 0.0717928258, 0.0726306333", \
                    "0.0706320160, 0.0706693726, 0.0707485387, 0.0709291717, 0.0710831249, 0.0721750218, 0.0728256293", \
                    "0.0705165667, 0.0705492433, 0.0706319194, 0.0707975374, 0.0711609206, 0.0710245125, 0.0716907200", \
                    "0.0707037453, 0.0707346669, 0.0708167580, 0.0710026560, 0.0714206391, 0.0717752411, 0.0723556485", \
                    "0.0719091859, 0.0719416675, 0.0720221986, 0.0722016616, 0.0726598147, 0.0737856417, 0.0734592991", \
                    "0.0756290870, 0.0756522086, 0.0757144097, 0.0758708627, 0.0761944659, 0.0765350278, 0.0770335353");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 0.6842122000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0997036100, 0.1021986000, 0.1078503000, 0.1199857000, 0.1467132000, 0.2082271000, 0.3605959000", \
                    "0.1038183000, 0.1063140000, 0.1119758000, 0.1241795000, 0.1507294000, 0.2121794000, 0.3644931000", \
                    "0.1131370000, 0.1156202000, 0.1212663000, 0.1334697000, 0.1597504000, 0.2205309000, 0.3728091000", \
                    "0.1272345000, 0.1297080000, 0.1353580000, 0.1476149000, 0.1742939000, 0.2363422000, 0.3886660000", \
                    "0.1409174000, 0.1433931000, 0.1490357000, 0.1612983000, 0.1879837000, 0.2496006000, 0.4019890000", \
                    "0.1436942000, 0.1461853000, 0.1518546000, 0.1641518000, 0.1909332000, 0.2528641000, 0.4051899000", \
                    "0.1042086000, 0.1068326000, 0.1127280000, 0.1253291000, 0.1523831000, 0.2141862000, 0.3665736000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.4148281000, 0.4182113000, 0.4261421000, 0.4445281000, 0.4890441000, 0.6010126000, 0.8803740000", \
                    "0.4193835000, 0.4227658000, 0.4307138000, 0.4492251000, 0.4938243000, 0.6041026000, 0.8820774000", \
                    "0.4311659000, 0.4345462000, 0.4425022000, 0.4610776000, 0.5061652000, 0.6186732000, 0.8966434000", \
                    "0.4585090000, 0.4618919000, 0.4698454000, 0.4884133000, 0.5334123000, 0.6445368000, 0.9225016000", \
                    "0.5060039000, 0.5093870000, 0.5173403000, 0.5358733000, 0.5805254000, 0.6915465000, 0.9697473000", \
                    "0.5957729000, 0.5991596000, 0.6071104000, 0.6256340000, 0.6703549000, 0.7820874000, 1.0599810000", \
                    "0.7866343000, 0.7901216000, 0.7981988000, 0.8168183000, 0.8614513000, 0.9727495000, 1.2503960000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0210612300, 0.0229799300, 0.0278627800, 0.0400145400, 0.0708471100, 0.1501624000, 0.3565496000", \
                    "0.0210585200, 0.0229913500, 0.0277870400, 0.0400359300, 0.0709859400, 0.1503954000, 0.3565679000", \
                    "0.0210547700, 0.0229986000, 0.0278538200, 0.0400392400, 0.0705093700, 0.1505039000, 0.3565462000", \
                    "0.0211389900, 0.0230696800, 0.0279339200, 0.0400822100, 0.0710456200, 0.1504676000, 0.3565706000", \
                    "0.0212508400, 0.0231908000, 0.0280323800, 0.0401261200, 0.0709877500, 0.1504083000, 0.3566193000", \
                    "0.0217018100, 0.0236085700, 0.0283545500, 0.0404174800, 0.0711658400, 0.1506154000, 0.3565925000", \
                    "0.0236054200, 0.0254496200, 0.0300741700, 0.0417317300, 0.0721564100, 0.1508344000, 0.3565127000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0291718400, 0.0324213300, 0.0410252500, 0.0641642600, 0.1253953000, 0.2836823000, 0.6841861000", \
                    "0.0291643600, 0.0324397600, 0.0410640500, 0.0641485100, 0.1255056000, 0.2836277000, 0.6841421000", \
                    "0.0291653000, 0.0324249700, 0.0410369200, 0.0640864500, 0.1254912000, 0.2837080000, 0.6842122000", \
                    "0.0291713500, 0.0324250200, 0.0410424500, 0.0641397100, 0.1255338000, 0.2836864000, 0.6841289000", \
                    "0.0291694600, 0.0324229500, 0.0410510300, 0.0641646800, 0.1255486000, 0.2837029000, 0.6842072000", \
                    "0.0292394600, 0.0325193800, 0.0410780900, 0.0641975100, 0.1254811000, 0.2837259000, 0.6841694000", \
                    "0.0307731600, 0.0339245700, 0.0422539200, 0.0648420500, 0.1258367000, 0.2838025000, 0.6841759000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
        pin ("PHI2") {
            direction : "output";
            function : "(CLK)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.1128393818, 0.1129165964, 0.1130618578, 0.1132917283, 0.1133579412, 0.1130997361, 0.1137469700", \
                    "0.1126012851, 0.1126689446, 0.1128134260, 0.1130460265, 0.1131592344, 0.1132818643, 0.1134878133", \
                    "0.1123587010, 0.1124368906, 0.1125813720, 0.1127915475, 0.1127916554, 0.1132621653, 0.1134355493", \
                    "0.1122430567, 0.1123153963, 0.1124655327, 0.1126585482, 0.1127826761, 0.1126566810, 0.1127618150", \
                    "0.1124312103, 0.1125017949, 0.1126466662, 0.1128584018, 0.1131299496, 0.1129768496, 0.1131648585", \
                    "0.1136214409, 0.1136918305, 0.1138392368, 0.1140611124, 0.1142718202, 0.1147236102, 0.1143071191", \
                    "0.1172471570, 0.1173204716, 0.1174690480, 0.1177026235, 0.1179511614, 0.1175796613, 0.1184835153");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0620563118, 0.0620909384, 0.0621484595, 0.0623887625, 0.0626197407, 0.0625283776, 0.0631887350", \
                    "0.0617532801, 0.0617871266, 0.0618559578, 0.0620726658, 0.0620844639, 0.0621617758, 0.0628123833", \
                    "0.0612380860, 0.0612715426, 0.0613487587, 0.0614611417, 0.0616334249, 0.0620623218, 0.0627207293", \
                    "0.0607755367, 0.0608084083, 0.0608903044, 0.0610756174, 0.0611609306, 0.0621539625, 0.0628045700", \
                    "0.0607622553, 0.0607953219, 0.0608770230, 0.0610541460, 0.0613327041, 0.0617912411, 0.0624086985", \
                    "0.0620349709, 0.0620666725, 0.0621458386, 0.0623182816, 0.0625695397, 0.0627544917, 0.0633582991", \
                    "0.0672452570, 0.0672777386, 0.0673578797, 0.0675342227, 0.0678135609, 0.0682007278, 0.0687967353");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 0.6903845000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.1552534000, 0.1575036000, 0.1627432000, 0.1743825000, 0.2003182000, 0.2626144000, 0.4157327000", \
                    "0.1598028000, 0.1620546000, 0.1673111000, 0.1790734000, 0.2050149000, 0.2660782000, 0.4185444000", \
                    "0.1715862000, 0.1738336000, 0.1790978000, 0.1909237000, 0.2173666000, 0.2800250000, 0.4324391000", \
                    "0.1989313000, 0.2011808000, 0.2064390000, 0.2182535000, 0.2448328000, 0.3061200000, 0.4585499000", \
                    "0.2464327000, 0.2486792000, 0.2539373000, 0.2657283000, 0.2919603000, 0.3531388000, 0.5055869000", \
                    "0.3233055000, 0.3255519000, 0.3308079000, 0.3426041000, 0.3690118000, 0.4310056000, 0.5835387000", \
                    "0.4560072000, 0.4582553000, 0.4635080000, 0.4753059000, 0.5016321000, 0.5637195000, 0.7162563000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.3642019000, 0.3673660000, 0.3749868000, 0.3931434000, 0.4379318000, 0.5487553000, 0.8269453000", \
                    "0.3683072000, 0.3714744000, 0.3791044000, 0.3973321000, 0.4419513000, 0.5529444000, 0.8310854000", \
                    "0.3776072000, 0.3807717000, 0.3884004000, 0.4066307000, 0.4511216000, 0.5619374000, 0.8400695000", \
                    "0.3917182000, 0.3948802000, 0.4025190000, 0.4207916000, 0.4655649000, 0.5772021000, 0.8553161000", \
                    "0.4055814000, 0.4087449000, 0.4163784000, 0.4346493000, 0.4792895000, 0.5905576000, 0.8686227000", \
                    "0.4084324000, 0.4115962000, 0.4192191000, 0.4374596000, 0.4822687000, 0.5935700000, 0.8716198000", \
                    "0.3705169000, 0.3736833000, 0.3813219000, 0.3995664000, 0.4441817000, 0.5555256000, 0.8334689000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0239694800, 0.0258486600, 0.0305684700, 0.0426028100, 0.0737332100, 0.1535536000, 0.3603371000", \
                    "0.0239805400, 0.0258350000, 0.0306103900, 0.0425796900, 0.0734588500, 0.1534111000, 0.3604864000", \
                    "0.0239444800, 0.0258503500, 0.0305875500, 0.0427349400, 0.0735326600, 0.1539088000, 0.3604408000", \
                    "0.0239741500, 0.0258497600, 0.0305960500, 0.0425957000, 0.0738168200, 0.1535765000, 0.3604328000", \
                    "0.0240025200, 0.0258892500, 0.0306389800, 0.0426737900, 0.0738418000, 0.1539906000, 0.3604278000", \
                    "0.0239693500, 0.0258712000, 0.0306234400, 0.0427514800, 0.0738014900, 0.1538553000, 0.3605323000", \
                    "0.0240423000, 0.0258896100, 0.0306492600, 0.0427164100, 0.0736737300, 0.1538219000, 0.3603997000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0338583500, 0.0372121400, 0.0460659700, 0.0695291800, 0.1312182000, 0.2896676000, 0.6903803000", \
                    "0.0338229000, 0.0372202600, 0.0460334800, 0.0695236900, 0.1312959000, 0.2897447000, 0.6903526000", \
                    "0.0338355400, 0.0372196200, 0.0460645300, 0.0695324900, 0.1311443000, 0.2897233000, 0.6902953000", \
                    "0.0338522100, 0.0372174500, 0.0460653600, 0.0695304200, 0.1313398000, 0.2897599000, 0.6903352000", \
                    "0.0338554300, 0.0372216100, 0.0460602200, 0.0695323600, 0.1313304000, 0.2897367000, 0.6903604000", \
                    "0.0338291700, 0.0372125600, 0.0460148700, 0.0694320300, 0.1311915000, 0.2896820000, 0.6903845000", \
                    "0.0338529600, 0.0372303300, 0.0460510500, 0.0695294400, 0.1313200000, 0.2893736000, 0.6901301000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__conb_1") {
        area : 5.0048000000;
        cell_footprint : "conb";
        cell_leakage_power : 0.0000001438;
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
        pin ("HI") {
            direction : "output";
            function : "1";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

}
