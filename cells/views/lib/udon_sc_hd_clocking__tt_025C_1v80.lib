library ("udon_sc_hd_clocking__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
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
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;

    cell ("udon_sc_hd__clkbuf_16") {
        leakage_power () {
            value : 0.0884088000;
            when : "A";
        }
        leakage_power () {
            value : 0.1559151000;
            when : "!A";
        }
        area : 45.0432000000;
        cell_footprint : "udon_sc_hd__clkbuf";
        cell_leakage_power : 0.1221619500;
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
            capacitance : 0.0111880833;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0111855000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0111906667;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1263594959, 0.1265895349, 0.1273637109, 0.1303210946, 0.1370533894, 0.1420180678, 0.1441604587", \
                    "0.1261629333, 0.1263679523, 0.1271306082, 0.1300813319, 0.1366836667, 0.1420376851, 0.1440115961", \
                    "0.1257798871, 0.1259642061, 0.1267331621, 0.1296387058, 0.1362012606, 0.1411670190, 0.1431933099", \
                    "0.1252949530, 0.1254227520, 0.1261454480, 0.1287325717, 0.1347277665, 0.1405618449, 0.1428995358", \
                    "0.1236119205, 0.1237339595, 0.1245378354, 0.1268410991, 0.1317694339, 0.1386584923, 0.1421314433", \
                    "0.1259543655, 0.1257704045, 0.1255599804, 0.1272278441, 0.1304724589, 0.1371935773, 0.1422330683", \
                    "0.1325299526, 0.1324439115, 0.1323504875, 0.1318477312, 0.1330174860, 0.1384980444, 0.1445840554");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1087189559, 0.1088295469, 0.1092821709, 0.1110396746, 0.1153620934, 0.1182353878, 0.1192844587", \
                    "0.1082264733, 0.1083356243, 0.1087866282, 0.1105374719, 0.1146330907, 0.1175333851, 0.1191404561", \
                    "0.1074562471, 0.1075673781, 0.1080137021, 0.1097166658, 0.1137438846, 0.1169969790, 0.1199144499", \
                    "0.1066716130, 0.1067462040, 0.1071201680, 0.1085592517, 0.1120644705, 0.1169069649, 0.1186364358", \
                    "0.1066377405, 0.1066588715, 0.1067190954, 0.1066296191, 0.1095282379, 0.1130729323, 0.1152704033", \
                    "0.1093581855, 0.1094338565, 0.1097347404, 0.1079777441, 0.1101491629, 0.1134202573, 0.1163143283", \
                    "0.1160498726, 0.1157675235, 0.1148868875, 0.1148859712, 0.1144185900, 0.1164656844, 0.1194641554");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.0697550000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1159415000, 0.1171395000, 0.1215933000, 0.1362209000, 0.1793586000, 0.3211039000, 0.8701318000", \
                    "0.1214081000, 0.1226041000, 0.1270532000, 0.1416860000, 0.1848575000, 0.3259238000, 0.8747433000", \
                    "0.1348379000, 0.1360415000, 0.1404770000, 0.1551014000, 0.1983258000, 0.3394984000, 0.8885407000", \
                    "0.1664677000, 0.1676388000, 0.1720834000, 0.1866370000, 0.2298067000, 0.3716438000, 0.9207886000", \
                    "0.2374737000, 0.2386901000, 0.2431630000, 0.2579074000, 0.3012148000, 0.4432770000, 0.9927304000", \
                    "0.3600785000, 0.3616298000, 0.3676798000, 0.3849169000, 0.4321272000, 0.5763825000, 1.1257130000", \
                    "0.5542765000, 0.5562930000, 0.5635085000, 0.5861138000, 0.6431497000, 0.7928616000, 1.3431150000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1079656000, 0.1092457000, 0.1139798000, 0.1293706000, 0.1736195000, 0.3144994000, 0.8552347000", \
                    "0.1120441000, 0.1133210000, 0.1180577000, 0.1334498000, 0.1777831000, 0.3182402000, 0.8583487000", \
                    "0.1225596000, 0.1238357000, 0.1285682000, 0.1439448000, 0.1882913000, 0.3288687000, 0.8694726000", \
                    "0.1483503000, 0.1496137000, 0.1543237000, 0.1695955000, 0.2138186000, 0.3547515000, 0.8955534000", \
                    "0.2007605000, 0.2020968000, 0.2071889000, 0.2232672000, 0.2682053000, 0.4094134000, 0.9502947000", \
                    "0.2727602000, 0.2743808000, 0.2804560000, 0.2996460000, 0.3494290000, 0.4931419000, 1.0340080000", \
                    "0.3539094000, 0.3561394000, 0.3641921000, 0.3890274000, 0.4495413000, 0.5998936000, 1.1411200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0265285200, 0.0273245500, 0.0303843500, 0.0417690500, 0.0853962600, 0.2659669000, 1.0117310000", \
                    "0.0265198500, 0.0273153000, 0.0303955100, 0.0417702800, 0.0853954900, 0.2660347000, 1.0117270000", \
                    "0.0265682700, 0.0273548400, 0.0304118200, 0.0417979200, 0.0854311300, 0.2658649000, 1.0117920000", \
                    "0.0268579100, 0.0277908800, 0.0308483400, 0.0421481700, 0.0855696500, 0.2660363000, 1.0117640000", \
                    "0.0301049400, 0.0304292600, 0.0337747400, 0.0445825800, 0.0868408100, 0.2660645000, 1.0117410000", \
                    "0.0428867000, 0.0432840100, 0.0444954000, 0.0558507800, 0.0948623000, 0.2685006000, 1.0118150000", \
                    "0.0567841000, 0.0587867100, 0.0633406400, 0.0746990500, 0.1120290000, 0.2750614000, 1.0133050000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0295970300, 0.0304874500, 0.0339302000, 0.0466331500, 0.0936346000, 0.2836768000, 1.0683940000", \
                    "0.0295897000, 0.0304597300, 0.0339324900, 0.0466535800, 0.0936745600, 0.2835273000, 1.0683550000", \
                    "0.0296241100, 0.0304689600, 0.0339588100, 0.0466604400, 0.0936451300, 0.2836539000, 1.0684110000", \
                    "0.0300066200, 0.0307698400, 0.0341545500, 0.0469303400, 0.0936528100, 0.2837144000, 1.0683640000", \
                    "0.0359374500, 0.0365416900, 0.0398804200, 0.0509035900, 0.0957824200, 0.2839356000, 1.0683860000", \
                    "0.0488388000, 0.0498128600, 0.0523494500, 0.0630461400, 0.1050670000, 0.2866752000, 1.0684560000", \
                    "0.0673947200, 0.0683479300, 0.0720819000, 0.0856836200, 0.1244649000, 0.2941982000, 1.0697550000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkinv_16") {
        leakage_power () {
            value : 0.1427310000;
            when : "A";
        }
        leakage_power () {
            value : 0.0527338800;
            when : "!A";
        }
        area : 35.0336000000;
        cell_footprint : "udon_sc_hd__clkinv";
        cell_leakage_power : 0.0977324400;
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
            capacitance : 0.0453695556;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0453523333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0453867778;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("-0.0352921753, -0.0347953761, -0.0330511793, -0.0286392123, -0.0232131645, -0.0206976938, -0.0194322331", \
                    "-0.0377500774, -0.0373441782, -0.0358492814, -0.0315080545, -0.0253080066, -0.0213280559, -0.0200935552", \
                    "-0.0404061623, -0.0401255431, -0.0390531063, -0.0354673394, -0.0282839515, -0.0233557608, -0.0210783401", \
                    "-0.0418323136, -0.0416947944, -0.0410214176, -0.0389973307, -0.0327290628, -0.0251239121, -0.0214147714", \
                    "-0.0397790796, -0.0397159004, -0.0397119437, -0.0395814567, -0.0366433689, -0.0288722581, -0.0228130374", \
                    "-0.0302769396, -0.0305995004, -0.0319018037, -0.0337707567, -0.0355281489, -0.0322654982, -0.0250989174", \
                    "-0.0034451800, -0.0040928928, -0.0061412960, -0.0119753610, -0.0214976472, -0.0283131965, -0.0263883958");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1287454247, 0.1292536359, 0.1307229007, 0.1344325077, 0.1389583395, 0.1397976862, 0.1413167669", \
                    "0.1278726026, 0.1281907338, 0.1293019786, 0.1325245055, 0.1371313374, 0.1397976841, 0.1412087648", \
                    "0.1274481577, 0.1276017689, 0.1282507737, 0.1304437006, 0.1349497325, 0.1350636792, 0.1380947599", \
                    "0.1283859464, 0.1284103176, 0.1285288624, 0.1293132893, 0.1326367212, 0.1358196679, 0.1381127486", \
                    "0.1316840604, 0.1316866516, 0.1310405563, 0.1308828633, 0.1311408951, 0.1348296419, 0.1385087226", \
                    "0.1417335804, 0.1414071316, 0.1404854563, 0.1381314033, 0.1354068351, 0.1345595818, 0.1378786626", \
                    "0.1698184820, 0.1692083532, 0.1671157780, 0.1614484650, 0.1518568968, 0.1426054435, 0.1392645242");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.1150380000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0362150200, 0.0369941400, 0.0399598100, 0.0503788200, 0.0863981500, 0.2238040000, 0.7719105000", \
                    "0.0384054600, 0.0391755900, 0.0421132400, 0.0525487200, 0.0887541400, 0.2256295000, 0.7744039000", \
                    "0.0463641100, 0.0471586200, 0.0501759100, 0.0607526500, 0.0972813200, 0.2347537000, 0.7830371000", \
                    "0.0582115700, 0.0595211300, 0.0642219900, 0.0796199400, 0.1210098000, 0.2592124000, 0.8078212000", \
                    "0.0699740200, 0.0718941100, 0.0793721500, 0.1035902000, 0.1676778000, 0.3185468000, 0.8673026000", \
                    "0.0755424500, 0.0785547600, 0.0901115100, 0.1278947000, 0.2281151000, 0.4486651000, 1.0062190000", \
                    "0.0588590900, 0.0633134000, 0.0803904300, 0.1372697000, 0.2918931000, 0.6352648000, 1.3299530000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0352240900, 0.0360761100, 0.0392614300, 0.0501950100, 0.0864259800, 0.2218852000, 0.7608566000", \
                    "0.0386962900, 0.0395242900, 0.0426651400, 0.0535585300, 0.0899276400, 0.2252992000, 0.7644205000", \
                    "0.0496936600, 0.0505484600, 0.0537552600, 0.0647694500, 0.1013617000, 0.2366595000, 0.7757597000", \
                    "0.0699205300, 0.0712802200, 0.0761852400, 0.0916098100, 0.1315798000, 0.2675210000, 0.8068396000", \
                    "0.1008203000, 0.1029083000, 0.1108934000, 0.1355236000, 0.1968306000, 0.3406844000, 0.8801828000", \
                    "0.1504356000, 0.1535795000, 0.1657165000, 0.2047502000, 0.3037556000, 0.5080668000, 1.0503930000", \
                    "0.2349848000, 0.2398019000, 0.2575277000, 0.3165943000, 0.4732552000, 0.8025520000, 1.4444890000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0149396800, 0.0155998300, 0.0183639800, 0.0295128300, 0.0751676700, 0.2610284000, 1.0079590000", \
                    "0.0149480900, 0.0156875100, 0.0184415500, 0.0295698200, 0.0751593900, 0.2609740000, 1.0079390000", \
                    "0.0171730000, 0.0177474300, 0.0201652800, 0.0303964700, 0.0753219600, 0.2610852000, 1.0079580000", \
                    "0.0289144000, 0.0297455700, 0.0327531000, 0.0431723400, 0.0802080700, 0.2612119000, 1.0080070000", \
                    "0.0496494600, 0.0507543200, 0.0560482300, 0.0712529600, 0.1142896000, 0.2673275000, 1.0079930000", \
                    "0.0841849300, 0.0862381800, 0.0940634100, 0.1184157000, 0.1820977000, 0.3344092000, 1.0081400000", \
                    "0.1455329000, 0.1483906000, 0.1601114000, 0.1979509000, 0.2978590000, 0.5166260000, 1.0942320000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0172507000, 0.0180146100, 0.0210799100, 0.0331345000, 0.0813396800, 0.2769747000, 1.0621510000", \
                    "0.0173643500, 0.0181858000, 0.0212097000, 0.0332987200, 0.0813198600, 0.2770104000, 1.0621480000", \
                    "0.0199166900, 0.0205928200, 0.0232285400, 0.0344013600, 0.0816931800, 0.2769862000, 1.0622090000", \
                    "0.0332237000, 0.0341012600, 0.0369912800, 0.0463613600, 0.0855386200, 0.2770233000, 1.0621860000", \
                    "0.0564617400, 0.0580846100, 0.0618124500, 0.0764378100, 0.1155390000, 0.2805306000, 1.0621790000", \
                    "0.0945140500, 0.0964253000, 0.1031953000, 0.1269380000, 0.1855554000, 0.3319552000, 1.0622120000", \
                    "0.1583817000, 0.1613649000, 0.1723510000, 0.2101364000, 0.3068677000, 0.5077631000, 1.1150380000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkgen2ph_1") {
        leakage_power () {
            value : 0.0461619000;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0434921400;
            when : "!CLK";
        }
        area : 31.2800000000;
        cell_footprint : "udon_sc_hd__clkgen2ph";
        cell_leakage_power : 0.0448270200;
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
            capacitance : 0.0045664167;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0045665722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0045662611;
        }
        pin ("PHI1") {
            direction : "output";
            function : "(!CLK)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0905847653, 0.0906526223, 0.0907694347, 0.0909850554, 0.0912100069, 0.0914564843, 0.0915715544", \
                    "0.0903752443, 0.0904434613, 0.0905833137, 0.0907555545, 0.0909094059, 0.0904981633, 0.0909600935", \
                    "0.0900390021, 0.0901084790, 0.0902461714, 0.0904333522, 0.0905083637, 0.0902767610, 0.0904976712", \
                    "0.0896305769, 0.0896984339, 0.0898364863, 0.0900103470, 0.0901728385, 0.0900972959, 0.0903284660", \
                    "0.0892871249, 0.0893576819, 0.0895365943, 0.0897144151, 0.0898704266, 0.0902609039, 0.0901887741", \
                    "0.0896073174, 0.0897910944, 0.0898438268, 0.0896200676, 0.0902723390, 0.0902752764, 0.0905509066", \
                    "0.0910596740, 0.0910092710, 0.0909777633, 0.0914911041, 0.0917079556, 0.0916550929, 0.0919264031");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0660162053, 0.0660574943, 0.0661369027, 0.0663111234, 0.0664721389, 0.0671067683, 0.0678882344", \
                    "0.0659044243, 0.0659412133, 0.0660260217, 0.0661696425, 0.0662887179, 0.0663705673, 0.0671556335", \
                    "0.0657357621, 0.0657795710, 0.0658638394, 0.0660233002, 0.0662300357, 0.0660825650, 0.0667452312", \
                    "0.0655665569, 0.0656056859, 0.0656895943, 0.0658470750, 0.0660106105, 0.0667413599, 0.0673986260", \
                    "0.0655375649, 0.0655509539, 0.0655844623, 0.0657619231, 0.0659589386, 0.0663777479, 0.0670566141", \
                    "0.0655089174, 0.0653770464, 0.0655007348, 0.0659289356, 0.0658429910, 0.0664299204, 0.0669719866", \
                    "0.0667589540, 0.0667568630, 0.0668794713, 0.0671289321, 0.0673207276, 0.0675764569, 0.0681617231");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 0.7702020000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.1340887000, 0.1371127000, 0.1441812000, 0.1600788000, 0.1963440000, 0.2830323000, 0.4999915000", \
                    "0.1388138000, 0.1418369000, 0.1489227000, 0.1648704000, 0.2009505000, 0.2872142000, 0.5041889000", \
                    "0.1499578000, 0.1529783000, 0.1600661000, 0.1760876000, 0.2123871000, 0.2988047000, 0.5157381000", \
                    "0.1741939000, 0.1772122000, 0.1843021000, 0.2002846000, 0.2366196000, 0.3232931000, 0.5402771000", \
                    "0.2105185000, 0.2134703000, 0.2205253000, 0.2365307000, 0.2726968000, 0.3596782000, 0.5766597000", \
                    "0.2546007000, 0.2573981000, 0.2644674000, 0.2805930000, 0.3168266000, 0.4033957000, 0.6204404000", \
                    "0.2907069000, 0.2937678000, 0.3013475000, 0.3173929000, 0.3538371000, 0.4405538000, 0.6576667000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.4935263000, 0.4971937000, 0.5059375000, 0.5264145000, 0.5762263000, 0.7009836000, 1.0122780000", \
                    "0.4990651000, 0.5027319000, 0.5114969000, 0.5321362000, 0.5816748000, 0.7053937000, 1.0166520000", \
                    "0.5124584000, 0.5161200000, 0.5248846000, 0.5455862000, 0.5956124000, 0.7205024000, 1.0317290000", \
                    "0.5442902000, 0.5479675000, 0.5567117000, 0.5773161000, 0.6273827000, 0.7512905000, 1.0625870000", \
                    "0.6074829000, 0.6112710000, 0.6199461000, 0.6405213000, 0.6900227000, 0.8141794000, 1.1254160000", \
                    "0.7132666000, 0.7171669000, 0.7256751000, 0.7461458000, 0.7954729000, 0.9189112000, 1.2300910000", \
                    "0.9198029000, 0.9238498000, 0.9325198000, 0.9531024000, 1.0024730000, 1.1258940000, 1.4369610000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0291780400, 0.0318796500, 0.0386856700, 0.0558117000, 0.0997009600, 0.2133153000, 0.5047482000", \
                    "0.0291818500, 0.0318858700, 0.0387006500, 0.0558271900, 0.0996418500, 0.2132414000, 0.5047610000", \
                    "0.0292337800, 0.0319293500, 0.0387043300, 0.0557423500, 0.0996932000, 0.2129594000, 0.5046952000", \
                    "0.0296160600, 0.0323092400, 0.0389295600, 0.0558499400, 0.0995496900, 0.2133034000, 0.5046930000", \
                    "0.0308892000, 0.0337448500, 0.0397431300, 0.0566738700, 0.0996201600, 0.2133812000, 0.5047231000", \
                    "0.0338917700, 0.0371017700, 0.0418730300, 0.0579776700, 0.1001132000, 0.2133787000, 0.5047155000", \
                    "0.0357914600, 0.0378070500, 0.0422883900, 0.0594898500, 0.1010972000, 0.2133813000, 0.5047924000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0367441400, 0.0406951400, 0.0508318400, 0.0771678300, 0.1459542000, 0.3226404000, 0.7701451000", \
                    "0.0367530900, 0.0407002300, 0.0508235300, 0.0771530800, 0.1460460000, 0.3225349000, 0.7701810000", \
                    "0.0367588300, 0.0407193700, 0.0508428400, 0.0771881700, 0.1460526000, 0.3227369000, 0.7701537000", \
                    "0.0368678400, 0.0408803600, 0.0510121000, 0.0772229700, 0.1460375000, 0.3226641000, 0.7702020000", \
                    "0.0392084800, 0.0424267700, 0.0518260600, 0.0778277300, 0.1460888000, 0.3227352000, 0.7701294000", \
                    "0.0395050900, 0.0445078100, 0.0531181900, 0.0778421200, 0.1463104000, 0.3227354000, 0.7701488000", \
                    "0.0397454300, 0.0450278300, 0.0534787100, 0.0785458000, 0.1465017000, 0.3228262000, 0.7701866000");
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
                    values("0.1017390053, 0.1017841823, 0.1018649947, 0.1019913354, 0.1020190069, 0.1022559443, 0.1023364544", \
                    "0.1016250643, 0.1016673613, 0.1017478137, 0.1018480545, 0.1018103859, 0.1016284633, 0.1020007535", \
                    "0.1014544221, 0.1015024790, 0.1015894114, 0.1017018922, 0.1017067037, 0.1013188610, 0.1017129312", \
                    "0.1012947569, 0.1013334539, 0.1014113863, 0.1015325070, 0.1015576585, 0.1018469759, 0.1017030260", \
                    "0.1012893449, 0.1012909619, 0.1012794343, 0.1015020751, 0.1014608066, 0.1016262839, 0.1015185141", \
                    "0.1012624974, 0.1013335944, 0.1015152068, 0.1016914076, 0.1014686990, 0.1016384964, 0.1015494466", \
                    "0.1024428740, 0.1024745510, 0.1024623033, 0.1026302241, 0.1025745556, 0.1026394129, 0.1031053031");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0550797653, 0.0551131343, 0.0551673427, 0.0553347234, 0.0556208389, 0.0561429683, 0.0567732344", \
                    "0.0548704243, 0.0549036133, 0.0549751017, 0.0551023425, 0.0553349979, 0.0551547673, 0.0557796335", \
                    "0.0545385021, 0.0545698910, 0.0546393994, 0.0547850002, 0.0549866957, 0.0550143650, 0.0556338312", \
                    "0.0541307969, 0.0541636259, 0.0542345743, 0.0543668550, 0.0546477505, 0.0547749599, 0.0553944260", \
                    "0.0538537649, 0.0538966739, 0.0539672623, 0.0540846031, 0.0542722586, 0.0549873479, 0.0555834141", \
                    "0.0536229774, 0.0536720064, 0.0538129748, 0.0540098756, 0.0541914110, 0.0544671204, 0.0550379866", \
                    "0.0555609740, 0.0555934430, 0.0556328913, 0.0557057721, 0.0558927076, 0.0561590569, 0.0566939231");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 0.7830801000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.2025994000, 0.2052764000, 0.2117093000, 0.2266784000, 0.2620880000, 0.3491519000, 0.5662003000", \
                    "0.2081335000, 0.2108102000, 0.2172672000, 0.2324027000, 0.2675197000, 0.3536611000, 0.5706373000", \
                    "0.2215101000, 0.2241843000, 0.2306479000, 0.2458442000, 0.2814594000, 0.3686945000, 0.5856722000", \
                    "0.2532649000, 0.2559364000, 0.2623964000, 0.2775564000, 0.3132404000, 0.3996542000, 0.6166271000", \
                    "0.3161272000, 0.3187745000, 0.3252168000, 0.3403540000, 0.3758631000, 0.4624669000, 0.6795149000", \
                    "0.4186023000, 0.4212368000, 0.4277680000, 0.4429119000, 0.4783957000, 0.5647125000, 0.7818062000", \
                    "0.5827188000, 0.5853505000, 0.5916409000, 0.6068648000, 0.6422698000, 0.7286792000, 0.9457566000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.4311826000, 0.4345684000, 0.4428608000, 0.4630222000, 0.5129397000, 0.6371670000, 0.9485154000", \
                    "0.4359064000, 0.4392915000, 0.4476044000, 0.4678059000, 0.5175715000, 0.6415521000, 0.9529152000", \
                    "0.4470509000, 0.4504357000, 0.4587468000, 0.4790376000, 0.5290130000, 0.6530847000, 0.9644916000", \
                    "0.4713935000, 0.4747889000, 0.4830814000, 0.5032536000, 0.5532343000, 0.6772549000, 0.9886088000", \
                    "0.5082022000, 0.5116013000, 0.5199107000, 0.5399769000, 0.5894676000, 0.7138348000, 1.0251250000", \
                    "0.5523921000, 0.5557240000, 0.5642100000, 0.5844177000, 0.6336902000, 0.7572971000, 1.0685320000", \
                    "0.5902773000, 0.5935293000, 0.6016878000, 0.6216985000, 0.6711560000, 0.7946236000, 1.1057350000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0366383900, 0.0393014600, 0.0460680000, 0.0632577700, 0.1075824000, 0.2216892000, 0.5142206000", \
                    "0.0366323400, 0.0393088400, 0.0460666400, 0.0632502800, 0.1075994000, 0.2218742000, 0.5141114000", \
                    "0.0366441000, 0.0393444600, 0.0460814200, 0.0632659600, 0.1075593000, 0.2218695000, 0.5142238000", \
                    "0.0369539900, 0.0395402900, 0.0462869600, 0.0633426600, 0.1076158000, 0.2219583000, 0.5141804000", \
                    "0.0383608500, 0.0403490600, 0.0475275100, 0.0642590700, 0.1077225000, 0.2218695000, 0.5142234000", \
                    "0.0407861500, 0.0427965100, 0.0488859000, 0.0652487700, 0.1078284000, 0.2219634000, 0.5142733000", \
                    "0.0393702100, 0.0426430400, 0.0486936300, 0.0643147900, 0.1076009000, 0.2218860000, 0.5141573000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0478312100, 0.0518916100, 0.0622957700, 0.0891362000, 0.1585179000, 0.3352507000, 0.7830725000", \
                    "0.0478306500, 0.0518973300, 0.0622973300, 0.0891289100, 0.1584760000, 0.3353698000, 0.7830801000", \
                    "0.0478649900, 0.0519097500, 0.0622957900, 0.0891187400, 0.1585083000, 0.3354702000, 0.7830436000", \
                    "0.0480334000, 0.0520541100, 0.0624542100, 0.0891575700, 0.1584147000, 0.3353983000, 0.7830413000", \
                    "0.0491893800, 0.0530032700, 0.0631363000, 0.0896074500, 0.1583767000, 0.3353530000, 0.7830568000", \
                    "0.0502454100, 0.0541232000, 0.0642987700, 0.0897223200, 0.1589218000, 0.3354160000, 0.7830429000", \
                    "0.0503907900, 0.0543009300, 0.0641560000, 0.0900851800, 0.1584330000, 0.3353355000, 0.7829797000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__conb_1") {
        area : 5.0048000000;
        cell_footprint : "conb";
        cell_leakage_power : 0.0000000172;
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
