library ("udon_sc_hd_clocking__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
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
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;

    cell ("udon_sc_hd__clkbuf_16") {
        leakage_power () {
            value : 0.0840577600;
            when : "A";
        }
        leakage_power () {
            value : 0.1169296000;
            when : "!A";
        }
        area : 45.0432000000;
        cell_footprint : "udon_sc_hd__clkbuf";
        cell_leakage_power : 0.1004936800;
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
            capacitance : 0.0109899063;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0109875625;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0109922500;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1001621215, 0.1003915606, 0.1011902773, 0.1038382639, 0.1092927703, 0.1132010351, 0.1148476921", \
                    "0.1000677193, 0.1002861185, 0.1010662751, 0.1037299417, 0.1091220481, 0.1132349529, 0.1147326499", \
                    "0.0998560343, 0.1000629134, 0.1008651501, 0.1034742567, 0.1089246030, 0.1127703079, 0.1142846449", \
                    "0.0995243426, 0.0997280218, 0.1004744185, 0.1030166451, 0.1081935514, 0.1124314162, 0.1140070333", \
                    "0.0989636759, 0.0991179150, 0.0995825517, 0.1015852583, 0.1060856847, 0.1110094695, 0.1133169265", \
                    "0.0983756142, 0.0984552933, 0.0986469700, 0.0997426366, 0.1035985830, 0.1091055678, 0.1126587848", \
                    "0.0983290719, 0.0983354711, 0.0986042677, 0.0994687344, 0.1021198807, 0.1072803055, 0.1119930425");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0873907615, 0.0875060886, 0.0879494773, 0.0894808239, 0.0926656663, 0.0949055151, 0.0957427321", \
                    "0.0870765193, 0.0871915265, 0.0876345951, 0.0891608217, 0.0922432641, 0.0944831129, 0.0953747299", \
                    "0.0865333143, 0.0866475214, 0.0870861101, 0.0885928167, 0.0916752590, 0.0937439079, 0.0944947249", \
                    "0.0857621026, 0.0858719898, 0.0863344185, 0.0877448051, 0.0906336474, 0.0929342962, 0.0937427133", \
                    "0.0849604759, 0.0850929230, 0.0856249517, 0.0865191783, 0.0891792207, 0.0919838695, 0.0933426865", \
                    "0.0844666542, 0.0844795813, 0.0848207300, 0.0864951166, 0.0870831590, 0.0901998078, 0.0919026248", \
                    "0.0861858719, 0.0862247191, 0.0862777077, 0.0862661744, 0.0876014167, 0.0900732655, 0.0922224825");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.6366740000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1672506000, 0.1689844000, 0.1754950000, 0.1973477000, 0.2640084000, 0.4912738000, 1.3825940000", \
                    "0.1731154000, 0.1748475000, 0.1813550000, 0.2032140000, 0.2699179000, 0.4964252000, 1.3875700000", \
                    "0.1875562000, 0.1892941000, 0.1957940000, 0.2176460000, 0.2844198000, 0.5109496000, 1.4022090000", \
                    "0.2214662000, 0.2231811000, 0.2296718000, 0.2514824000, 0.3182053000, 0.5453018000, 1.4366800000", \
                    "0.3000251000, 0.3017114000, 0.3081072000, 0.3298298000, 0.3963493000, 0.6240007000, 1.5157210000", \
                    "0.4599328000, 0.4618587000, 0.4691599000, 0.4922276000, 0.5607682000, 0.7889970000, 1.6810840000", \
                    "0.7223294000, 0.7246615000, 0.7335475000, 0.7619491000, 0.8379177000, 1.0706300000, 1.9630130000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1718992000, 0.1737617000, 0.1806427000, 0.2028287000, 0.2651556000, 0.4577566000, 1.1919240000", \
                    "0.1765584000, 0.1784210000, 0.1853020000, 0.2074925000, 0.2698871000, 0.4617674000, 1.1954860000", \
                    "0.1885407000, 0.1904018000, 0.1972837000, 0.2194634000, 0.2819219000, 0.4741375000, 1.2080720000", \
                    "0.2176074000, 0.2194654000, 0.2263375000, 0.2484651000, 0.3108699000, 0.5035264000, 1.2375060000", \
                    "0.2870827000, 0.2888944000, 0.2956804000, 0.3176915000, 0.3799511000, 0.5728689000, 1.3069510000", \
                    "0.4216165000, 0.4238447000, 0.4318136000, 0.4563554000, 0.5222376000, 0.7166099000, 1.4507930000", \
                    "0.6250851000, 0.6279384000, 0.6387091000, 0.6705860000, 0.7482853000, 0.9509415000, 1.6856420000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0391186300, 0.0403596000, 0.0451648800, 0.0634003600, 0.1340074000, 0.4278599000, 1.6363090000", \
                    "0.0391151300, 0.0403382700, 0.0451800700, 0.0634173800, 0.1340130000, 0.4279859000, 1.6363070000", \
                    "0.0391627400, 0.0403854000, 0.0452160700, 0.0634441600, 0.1340215000, 0.4279842000, 1.6362850000", \
                    "0.0393509600, 0.0406654000, 0.0453797400, 0.0635688900, 0.1340724000, 0.4280216000, 1.6362700000", \
                    "0.0412114500, 0.0422056700, 0.0464774000, 0.0647124300, 0.1344658000, 0.4280258000, 1.6362940000", \
                    "0.0495504600, 0.0503179200, 0.0558151000, 0.0716147600, 0.1383868000, 0.4284904000, 1.6362910000", \
                    "0.0689170600, 0.0698975700, 0.0752167200, 0.0909700000, 0.1531477000, 0.4343203000, 1.6366740000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0446234600, 0.0458435300, 0.0504974500, 0.0676731600, 0.1300401000, 0.3807741000, 1.4226230000", \
                    "0.0446306700, 0.0458410500, 0.0505088500, 0.0676767900, 0.1300120000, 0.3807531000, 1.4226300000", \
                    "0.0446454800, 0.0458699600, 0.0505285700, 0.0676766100, 0.1300549000, 0.3807502000, 1.4225920000", \
                    "0.0447836200, 0.0460987200, 0.0506951200, 0.0677780500, 0.1300799000, 0.3806845000, 1.4226310000", \
                    "0.0463024400, 0.0470720600, 0.0519897200, 0.0687096300, 0.1306387000, 0.3807005000, 1.4226210000", \
                    "0.0580108000, 0.0601574900, 0.0647013200, 0.0798619800, 0.1365718000, 0.3818168000, 1.4226210000", \
                    "0.0838306900, 0.0854904200, 0.0895732700, 0.1047062000, 0.1576706000, 0.3907743000, 1.4234450000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkinv_16") {
        leakage_power () {
            value : 0.1009161600;
            when : "A";
        }
        leakage_power () {
            value : 0.0536356800;
            when : "!A";
        }
        area : 35.0336000000;
        cell_footprint : "udon_sc_hd__clkinv";
        cell_leakage_power : 0.0772759200;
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
            capacitance : 0.0445637500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0445629375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0445645625;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("-0.0235608911, -0.0231477718, -0.0217426543, -0.0185495446, -0.0151509939, -0.0134574794, -0.0128635190", \
                    "-0.0256287328, -0.0252583335, -0.0239368960, -0.0205338663, -0.0164423876, -0.0141191770, -0.0133864166", \
                    "-0.0283698567, -0.0280738573, -0.0269714599, -0.0236705102, -0.0183625515, -0.0153631169, -0.0140377485", \
                    "-0.0307628256, -0.0305772263, -0.0298516288, -0.0273380391, -0.0216644804, -0.0164139259, -0.0142032135", \
                    "-0.0315313262, -0.0314534069, -0.0312468494, -0.0298658997, -0.0257574610, -0.0190835464, -0.0150920180", \
                    "-0.0300758537, -0.0300409743, -0.0300025769, -0.0299129872, -0.0282813484, -0.0228184739, -0.0168684175", \
                    "-0.0232601230, -0.0234194837, -0.0238647662, -0.0251018965, -0.0265057778, -0.0251529833, -0.0194915669");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1041784689, 0.1046027562, 0.1057563857, 0.1081544554, 0.1103761101, 0.1104416086, 0.1114230250", \
                    "0.1031440672, 0.1034517145, 0.1044651840, 0.1069144537, 0.1094817084, 0.1105568070, 0.1111830234", \
                    "0.1020912633, 0.1022819507, 0.1030208601, 0.1051688498, 0.1083185045, 0.1082016031, 0.1098870195", \
                    "0.1014757344, 0.1015621017, 0.1019454912, 0.1033704409, 0.1066384956, 0.1085359941, 0.1095990105", \
                    "0.1016709138, 0.1017059211, 0.1021288306, 0.1029528203, 0.1044704750, 0.1078335736, 0.1098549900", \
                    "0.1038137463, 0.1037855537, 0.1035143831, 0.1034231728, 0.1040992276, 0.1063327261, 0.1093109425", \
                    "0.1102768370, 0.1101166443, 0.1095913938, 0.1082518635, 0.1064719182, 0.1060750167, 0.1083348331");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.6384820000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0492601000, 0.0504075100, 0.0547922100, 0.0705933600, 0.1277587000, 0.3503581000, 1.2405660000", \
                    "0.0512784800, 0.0524140100, 0.0567899200, 0.0726966500, 0.1301826000, 0.3524373000, 1.2433300000", \
                    "0.0602665400, 0.0613894700, 0.0657415400, 0.0817272200, 0.1397262000, 0.3625860000, 1.2529210000", \
                    "0.0826146400, 0.0841788700, 0.0898703800, 0.1082784000, 0.1669948000, 0.3909001000, 1.2817640000", \
                    "0.1159520000, 0.1184307000, 0.1277170000, 0.1574624000, 0.2343407000, 0.4593085000, 1.3507850000", \
                    "0.1626150000, 0.1668256000, 0.1817918000, 0.2304492000, 0.3539132000, 0.6200043000, 1.5113150000", \
                    "0.2210336000, 0.2275411000, 0.2521985000, 0.3316997000, 0.5328955000, 0.9506593000, 1.8836240000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0434444500, 0.0444983500, 0.0484551200, 0.0621934200, 0.1098884000, 0.2931846000, 1.0245900000", \
                    "0.0468274300, 0.0478621100, 0.0518029800, 0.0656263000, 0.1135338000, 0.2968175000, 1.0283590000", \
                    "0.0584660600, 0.0595083800, 0.0634625800, 0.0774176200, 0.1257086000, 0.3088346000, 1.0403180000", \
                    "0.0846782900, 0.0861395700, 0.0916262400, 0.1085160000, 0.1580365000, 0.3418725000, 1.0736210000", \
                    "0.1254954000, 0.1279337000, 0.1372709000, 0.1658809000, 0.2345121000, 0.4202979000, 1.1523960000", \
                    "0.1865739000, 0.1908389000, 0.2068337000, 0.2558962000, 0.3724986000, 0.6025630000, 1.3349730000", \
                    "0.2739867000, 0.2813057000, 0.3079490000, 0.3920100000, 0.5927206000, 0.9750984000, 1.7567750000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0225430600, 0.0236699600, 0.0281746100, 0.0464175100, 0.1209427000, 0.4220770000, 1.6309710000", \
                    "0.0225928400, 0.0237123600, 0.0282017800, 0.0464444000, 0.1209067000, 0.4222426000, 1.6309810000", \
                    "0.0230230600, 0.0241714200, 0.0285858400, 0.0466181200, 0.1209417000, 0.4222047000, 1.6309910000", \
                    "0.0343028500, 0.0351878300, 0.0387195500, 0.0528436300, 0.1214106000, 0.4221531000, 1.6309540000", \
                    "0.0597237700, 0.0613180000, 0.0669323200, 0.0845771200, 0.1403191000, 0.4222705000, 1.6309750000", \
                    "0.1038487000, 0.1065171000, 0.1157086000, 0.1437977000, 0.2180240000, 0.4470722000, 1.6309910000", \
                    "0.1829587000, 0.1870144000, 0.2018633000, 0.2485149000, 0.3631567000, 0.6174179000, 1.6384820000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0218770800, 0.0229063200, 0.0269709300, 0.0431805500, 0.1079255000, 0.3686161000, 1.4123460000", \
                    "0.0220589800, 0.0230635300, 0.0271477700, 0.0432759000, 0.1079158000, 0.3686030000, 1.4123650000", \
                    "0.0232671000, 0.0241646100, 0.0281496200, 0.0438883600, 0.1080988000, 0.3685757000, 1.4123580000", \
                    "0.0361188600, 0.0368064700, 0.0398475100, 0.0516713200, 0.1093281000, 0.3686075000, 1.4123250000", \
                    "0.0638164700, 0.0654539000, 0.0694761800, 0.0848612000, 0.1297363000, 0.3688452000, 1.4123580000", \
                    "0.1136305000, 0.1152444000, 0.1231003000, 0.1465472000, 0.2071525000, 0.3964148000, 1.4123350000", \
                    "0.1987414000, 0.2028019000, 0.2162389000, 0.2577120000, 0.3548498000, 0.5638747000, 1.4230090000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkgen2ph_1") {
        leakage_power () {
            value : 0.0455627200;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0434654400;
            when : "!CLK";
        }
        area : 31.2800000000;
        cell_footprint : "udon_sc_hd__clkgen2ph";
        cell_leakage_power : 0.0445140800;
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
            capacitance : 0.0044819625;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0044821563;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0044817687;
        }
        pin ("PHI1") {
            direction : "output";
            function : "(!CLK)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0722223457, 0.0722865027, 0.0723954551, 0.0725658360, 0.0726769878, 0.0727245461, 0.0727693584", \
                    "0.0720949847, 0.0721588217, 0.0722788142, 0.0724215151, 0.0725171469, 0.0725391051, 0.0726183174", \
                    "0.0718892225, 0.0719516195, 0.0720712919, 0.0722200728, 0.0722923446, 0.0723269429, 0.0724035952", \
                    "0.0715941773, 0.0716506543, 0.0717626468, 0.0719136677, 0.0719947395, 0.0719782977, 0.0720199100", \
                    "0.0712972055, 0.0713575225, 0.0714647149, 0.0716123758, 0.0717038476, 0.0717274058, 0.0717934982", \
                    "0.0710546181, 0.0711235751, 0.0712774876, 0.0713861085, 0.0714971003, 0.0715617785, 0.0716547508", \
                    "0.0712185551, 0.0712697521, 0.0713212646, 0.0715057255, 0.0716279173, 0.0718372355, 0.0718676478");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0526588257, 0.0526911107, 0.0527598071, 0.0529021880, 0.0530486358, 0.0530912021, 0.0538202384", \
                    "0.0526087447, 0.0526386297, 0.0527105262, 0.0528261871, 0.0529567949, 0.0531648011, 0.0537610374", \
                    "0.0525071425, 0.0525426275, 0.0526137239, 0.0527338648, 0.0528524726, 0.0530767989, 0.0535786352", \
                    "0.0523732173, 0.0524027823, 0.0524767588, 0.0526039397, 0.0527566275, 0.0529327937, 0.0534330300", \
                    "0.0522143255, 0.0522267705, 0.0523186669, 0.0524428078, 0.0526204556, 0.0528319818, 0.0533226182", \
                    "0.0520906181, 0.0521857831, 0.0522451996, 0.0523552605, 0.0525117883, 0.0527935545, 0.0532057908", \
                    "0.0521625551, 0.0521966001, 0.0522283366, 0.0523679975, 0.0525251653, 0.0527390915, 0.0532137278");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 1.0362520000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.2103865000, 0.2150538000, 0.2260451000, 0.2510399000, 0.3088295000, 0.4498716000, 0.8039045000", \
                    "0.2158263000, 0.2204923000, 0.2315065000, 0.2566144000, 0.3141756000, 0.4542631000, 0.8082739000", \
                    "0.2286212000, 0.2332851000, 0.2443077000, 0.2694686000, 0.3273010000, 0.4679978000, 0.8220243000", \
                    "0.2586458000, 0.2633050000, 0.2743188000, 0.2994845000, 0.3575344000, 0.4984121000, 0.8524137000", \
                    "0.3220752000, 0.3267773000, 0.3377563000, 0.3629443000, 0.4208915000, 0.5620947000, 0.9161417000", \
                    "0.4231158000, 0.4278873000, 0.4388583000, 0.4640835000, 0.5221158000, 0.6630664000, 1.0171460000", \
                    "0.5715162000, 0.5762344000, 0.5873885000, 0.6127094000, 0.6709380000, 0.8120461000, 1.1662290000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.7802642000, 0.7855108000, 0.7979082000, 0.8265025000, 0.8945331000, 1.0646480000, 1.4896340000", \
                    "0.7863361000, 0.7915803000, 0.8039944000, 0.8327518000, 0.9006554000, 1.0696810000, 1.4954100000", \
                    "0.8006657000, 0.8059026000, 0.8183164000, 0.8471432000, 0.9154262000, 1.0844840000, 1.5101580000", \
                    "0.8345756000, 0.8398058000, 0.8522137000, 0.8810174000, 0.9495653000, 1.1191460000, 1.5448300000", \
                    "0.9112038000, 0.9163920000, 0.9288260000, 0.9576068000, 1.0258390000, 1.1952270000, 1.6208890000", \
                    "1.0472050000, 1.0524580000, 1.0649510000, 1.0936320000, 1.1618780000, 1.3307770000, 1.7564680000", \
                    "1.2899830000, 1.2951730000, 1.3077730000, 1.3364920000, 1.4047120000, 1.5736340000, 1.9991980000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0453755200, 0.0497926300, 0.0608680000, 0.0888213500, 0.1608674000, 0.3477176000, 0.8246614000", \
                    "0.0453739900, 0.0497931400, 0.0608673400, 0.0888196400, 0.1608328000, 0.3476819000, 0.8246830000", \
                    "0.0454080900, 0.0497959900, 0.0608533800, 0.0888252400, 0.1608273000, 0.3476074000, 0.8246450000", \
                    "0.0456293800, 0.0499431400, 0.0610392900, 0.0888572400, 0.1608737000, 0.3476573000, 0.8246857000", \
                    "0.0467378900, 0.0509122000, 0.0615446400, 0.0893328200, 0.1608964000, 0.3476409000, 0.8246336000", \
                    "0.0479379900, 0.0530873700, 0.0627522300, 0.0902514600, 0.1611554000, 0.3475844000, 0.8246822000", \
                    "0.0492246100, 0.0534502800, 0.0632549500, 0.0903850400, 0.1615352000, 0.3477071000, 0.8246968000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0526958700, 0.0580309700, 0.0716013900, 0.1065975000, 0.1983251000, 0.4350035000, 1.0361850000", \
                    "0.0526926000, 0.0580124900, 0.0715881700, 0.1066266000, 0.1982482000, 0.4350907000, 1.0362520000", \
                    "0.0527280300, 0.0580541400, 0.0715772100, 0.1066319000, 0.1982079000, 0.4350734000, 1.0361850000", \
                    "0.0529175000, 0.0581917700, 0.0717688500, 0.1066535000, 0.1982349000, 0.4351149000, 1.0362220000", \
                    "0.0544733500, 0.0586722000, 0.0726815900, 0.1069386000, 0.1983938000, 0.4351098000, 1.0361970000", \
                    "0.0557107900, 0.0611145800, 0.0734437000, 0.1071756000, 0.1982921000, 0.4350562000, 1.0362490000", \
                    "0.0544232000, 0.0608096200, 0.0738875600, 0.1077856000, 0.1985314000, 0.4349929000, 1.0362210000");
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
                    values("0.0808517857, 0.0808993027, 0.0809760951, 0.0810919160, 0.0811165078, 0.0809007061, 0.0811586384", \
                    "0.0808041047, 0.0808474617, 0.0809239342, 0.0810099951, 0.0810227469, 0.0809627851, 0.0810891974", \
                    "0.0807031425, 0.0807496995, 0.0808269719, 0.0809239128, 0.0809235446, 0.0808842229, 0.0808919152", \
                    "0.0805687373, 0.0806140143, 0.0806869668, 0.0807890277, 0.0808297795, 0.0807661377, 0.0807695100", \
                    "0.0804333655, 0.0804586425, 0.0805311149, 0.0806285358, 0.0806908876, 0.0807078858, 0.0806688582", \
                    "0.0802918981, 0.0803744551, 0.0804254876, 0.0805081885, 0.0806092603, 0.0806608185, 0.0806200308", \
                    "0.0803571151, 0.0803996721, 0.0805046246, 0.0805353255, 0.0807410373, 0.0807202755, 0.0807303678");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0441975457, 0.0442255107, 0.0442751671, 0.0444017080, 0.0445747158, 0.0448288021, 0.0453002384", \
                    "0.0440695447, 0.0440976697, 0.0441588462, 0.0442537071, 0.0444147149, 0.0446640011, 0.0451354374", \
                    "0.0438615425, 0.0438891875, 0.0439494039, 0.0440548248, 0.0441902326, 0.0444527989, 0.0449258352", \
                    "0.0435575373, 0.0435859823, 0.0436460388, 0.0437528997, 0.0438881475, 0.0440655937, 0.0445386300", \
                    "0.0432516055, 0.0432840505, 0.0433396269, 0.0434474478, 0.0435942156, 0.0438143818, 0.0442778182", \
                    "0.0430456581, 0.0430606631, 0.0431215196, 0.0432403805, 0.0433863483, 0.0436015545, 0.0440425908", \
                    "0.0430993551, 0.0431410801, 0.0432155366, 0.0433086375, 0.0434475653, 0.0436494915, 0.0440665278");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 1.0535880000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.3116660000, 0.3158696000, 0.3260228000, 0.3499025000, 0.4067186000, 0.5481035000, 0.9015197000", \
                    "0.3177355000, 0.3219320000, 0.3321075000, 0.3561469000, 0.4128452000, 0.5532199000, 0.9072780000", \
                    "0.3320478000, 0.3362443000, 0.3464255000, 0.3705362000, 0.4276447000, 0.5679787000, 0.9220546000", \
                    "0.3659076000, 0.3701050000, 0.3802777000, 0.4043976000, 0.4617805000, 0.6026943000, 0.9567651000", \
                    "0.4423146000, 0.4464996000, 0.4566881000, 0.4807695000, 0.5379751000, 0.6788271000, 1.0328960000", \
                    "0.5780605000, 0.5822356000, 0.5924076000, 0.6165603000, 0.6737570000, 0.8144388000, 1.1685980000", \
                    "0.7953552000, 0.7995665000, 0.8097621000, 0.8338594000, 0.8911080000, 1.0318050000, 1.3860330000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.6862420000, 0.6910232000, 0.7026627000, 0.7305808000, 0.7986304000, 0.9682885000, 1.3941470000", \
                    "0.6916791000, 0.6964607000, 0.7081235000, 0.7361539000, 0.8039635000, 0.9726476000, 1.3984910000", \
                    "0.7044669000, 0.7092489000, 0.7209208000, 0.7490058000, 0.8170803000, 0.9864374000, 1.4122570000", \
                    "0.7345067000, 0.7392935000, 0.7509644000, 0.7790233000, 0.8473234000, 1.0168000000, 1.4426380000", \
                    "0.7982317000, 0.8029730000, 0.8146599000, 0.8426955000, 0.9107056000, 1.0804000000, 1.5061740000", \
                    "0.8998228000, 0.9045480000, 0.9161916000, 0.9441966000, 1.0120780000, 1.1812530000, 1.6069450000", \
                    "1.0487470000, 1.0534590000, 1.0651400000, 1.0931270000, 1.1609920000, 1.3300980000, 1.7556920000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0577943300, 0.0621731900, 0.0732709200, 0.1014936000, 0.1741670000, 0.3619509000, 0.8400725000", \
                    "0.0578045500, 0.0621823200, 0.0732691800, 0.1015047000, 0.1742526000, 0.3618789000, 0.8400696000", \
                    "0.0578130700, 0.0621923600, 0.0732700500, 0.1015054000, 0.1742549000, 0.3620468000, 0.8400764000", \
                    "0.0579943400, 0.0623893400, 0.0733606500, 0.1015147000, 0.1742474000, 0.3620390000, 0.8400450000", \
                    "0.0589095700, 0.0631053600, 0.0738719400, 0.1020078000, 0.1743327000, 0.3620505000, 0.8400686000", \
                    "0.0594337500, 0.0637794800, 0.0742498300, 0.1022854000, 0.1745508000, 0.3619086000, 0.8400900000", \
                    "0.0601222800, 0.0643649400, 0.0752138600, 0.1026095000, 0.1744982000, 0.3619891000, 0.8400669000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0678400700, 0.0732604100, 0.0871026600, 0.1227284000, 0.2151663000, 0.4522310000, 1.0535010000", \
                    "0.0678271500, 0.0732573700, 0.0871032300, 0.1227326000, 0.2151290000, 0.4521474000, 1.0535370000", \
                    "0.0678548100, 0.0732778300, 0.0870964800, 0.1227408000, 0.2151243000, 0.4522602000, 1.0535730000", \
                    "0.0680068600, 0.0733440000, 0.0871935800, 0.1227637000, 0.2151658000, 0.4521077000, 1.0535480000", \
                    "0.0683200100, 0.0743079400, 0.0875071700, 0.1232025000, 0.2150610000, 0.4522681000, 1.0535710000", \
                    "0.0699694900, 0.0751707400, 0.0886026000, 0.1230242000, 0.2151413000, 0.4522124000, 1.0535720000", \
                    "0.0700148500, 0.0749001800, 0.0885906800, 0.1230913000, 0.2151816000, 0.4522197000, 1.0535880000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__conb_1") {
        area : 5.0048000000;
        cell_footprint : "conb";
        cell_leakage_power : 0.0000001069;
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
