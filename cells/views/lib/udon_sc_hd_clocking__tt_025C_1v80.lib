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
            value : 0.0699148800;
            when : "A";
        }
        leakage_power () {
            value : 0.0964436400;
            when : "!A";
        }
        area : 25.0240000000;
        cell_footprint : "udon_sc_hd__clkbuf";
        cell_leakage_power : 0.0831792600;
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
            capacitance : 0.0082805556;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0082799444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0082811667;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0904405419, 0.0906878612, 0.0915513184, 0.0945200474, 0.0992313230, 0.1014014048, 0.1024473906", \
                    "0.0901530801, 0.0903748394, 0.0912253366, 0.0941805656, 0.0987843811, 0.1012712630, 0.1021354487", \
                    "0.0896784159, 0.0898891952, 0.0907225925, 0.0935889014, 0.0982414970, 0.1005276789, 0.1013582046", \
                    "0.0890523663, 0.0892379456, 0.0899961029, 0.0925069118, 0.0970110074, 0.0998622093, 0.1007656350", \
                    "0.0886027041, 0.0886970235, 0.0891500807, 0.0909464696, 0.0951132452, 0.0990473271, 0.1005289128", \
                    "0.0901195131, 0.0900809924, 0.0900991696, 0.0909375985, 0.0941622541, 0.0986505560, 0.1010638217", \
                    "0.0961697353, 0.0959216946, 0.0952661319, 0.0947491608, 0.0963721764, 0.1005681583, 0.1037588440");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0676331019, 0.0678162332, 0.0685219384, 0.0708199874, 0.0747271670, 0.0774601448, 0.0787129506", \
                    "0.0672822801, 0.0674636114, 0.0681664366, 0.0704524256, 0.0742267651, 0.0773791430, 0.0782269487", \
                    "0.0666981759, 0.0668813072, 0.0675781925, 0.0697410614, 0.0734329610, 0.0758581389, 0.0767509446", \
                    "0.0659306463, 0.0660727376, 0.0666132029, 0.0683098718, 0.0716743514, 0.0746305293, 0.0756889350", \
                    "0.0656221041, 0.0656894955, 0.0659792207, 0.0670943096, 0.0698833292, 0.0732193071, 0.0743929128", \
                    "0.0669547731, 0.0669314444, 0.0669373096, 0.0673862185, 0.0693180781, 0.0727008560, 0.0748788617", \
                    "0.0722837353, 0.0721059666, 0.0716728119, 0.0712634808, 0.0720233604, 0.0747599383, 0.0773987440");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.7817490000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1054282000, 0.1070055000, 0.1126120000, 0.1296402000, 0.1768876000, 0.3325529000, 0.9414233000", \
                    "0.1109122000, 0.1124853000, 0.1180880000, 0.1351120000, 0.1824592000, 0.3373695000, 0.9459767000", \
                    "0.1242621000, 0.1258351000, 0.1314299000, 0.1484281000, 0.1958348000, 0.3508799000, 0.9597398000", \
                    "0.1559090000, 0.1574773000, 0.1630478000, 0.1799693000, 0.2273921000, 0.3831499000, 0.9920681000", \
                    "0.2268087000, 0.2284567000, 0.2342571000, 0.2515582000, 0.2992896000, 0.4552574000, 1.0643770000", \
                    "0.3480754000, 0.3501462000, 0.3574486000, 0.3785339000, 0.4309017000, 0.5892675000, 1.1980330000", \
                    "0.5414042000, 0.5440648000, 0.5535290000, 0.5812919000, 0.6452631000, 0.8091440000, 1.4183310000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0829258300, 0.0846371400, 0.0907887100, 0.1104230000, 0.1722573000, 0.4021548000, 1.3186640000", \
                    "0.0873610300, 0.0890721400, 0.0952229700, 0.1148526000, 0.1768111000, 0.4063311000, 1.3222200000", \
                    "0.0982328700, 0.0999433800, 0.1060898000, 0.1256768000, 0.1876428000, 0.4173337000, 1.3337030000", \
                    "0.1239519000, 0.1256468000, 0.1317383000, 0.1511856000, 0.2130815000, 0.4430909000, 1.3596480000", \
                    "0.1679949000, 0.1698869000, 0.1765549000, 0.1970537000, 0.2597779000, 0.4901586000, 1.4068590000", \
                    "0.2231955000, 0.2256134000, 0.2340152000, 0.2579669000, 0.3233021000, 0.5541649000, 1.4707170000", \
                    "0.2757829000, 0.2789322000, 0.2900318000, 0.3215781000, 0.3955071000, 0.6267591000, 1.5432380000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0236076700, 0.0245533900, 0.0280878300, 0.0408186700, 0.0888990900, 0.2880996000, 1.1098640000", \
                    "0.0235860100, 0.0245375700, 0.0280966400, 0.0408250600, 0.0888928100, 0.2880526000, 1.1098780000", \
                    "0.0235882100, 0.0245311800, 0.0280926100, 0.0408299400, 0.0889192900, 0.2879743000, 1.1099200000", \
                    "0.0235878900, 0.0245384600, 0.0281175700, 0.0408963900, 0.0889278000, 0.2880341000, 1.1099070000", \
                    "0.0263771200, 0.0272767800, 0.0305746900, 0.0426556800, 0.0896317500, 0.2881872000, 1.1098920000", \
                    "0.0375699700, 0.0386063400, 0.0423521400, 0.0541653100, 0.0974686000, 0.2904898000, 1.1099240000", \
                    "0.0561441900, 0.0574780700, 0.0623027700, 0.0766718100, 0.1170502000, 0.2976198000, 1.1114230000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0232937600, 0.0245955400, 0.0297728500, 0.0494137300, 0.1284894000, 0.4568903000, 1.7809820000", \
                    "0.0233061100, 0.0246219800, 0.0297565800, 0.0494149000, 0.1285003000, 0.4569062000, 1.7809810000", \
                    "0.0232914400, 0.0246096700, 0.0297281300, 0.0494222900, 0.1284839000, 0.4570287000, 1.7809530000", \
                    "0.0234602000, 0.0247703800, 0.0298722300, 0.0495585800, 0.1285383000, 0.4570283000, 1.7809620000", \
                    "0.0288044800, 0.0299969700, 0.0346009100, 0.0529843000, 0.1298659000, 0.4569573000, 1.7809780000", \
                    "0.0402626300, 0.0414647000, 0.0459971900, 0.0624202400, 0.1343598000, 0.4579033000, 1.7809800000", \
                    "0.0583887400, 0.0600096300, 0.0658120400, 0.0833983600, 0.1467851000, 0.4601416000, 1.7817490000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkinv_16") {
        leakage_power () {
            value : 0.1308479400;
            when : "A";
        }
        leakage_power () {
            value : 0.0725034600;
            when : "!A";
        }
        area : 30.0288000000;
        cell_footprint : "udon_sc_hd__clkinv";
        cell_leakage_power : 0.1016757000;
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
            capacitance : 0.0455629167;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0455648333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0455610000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("-0.0326683199, -0.0320500208, -0.0298657241, -0.0250159977, -0.0199603920, -0.0184824497, -0.0175181268", \
                    "-0.0363903621, -0.0358991430, -0.0340510863, -0.0289039999, -0.0224159542, -0.0189122919, -0.0175566130", \
                    "-0.0395162472, -0.0392044881, -0.0379288314, -0.0338036050, -0.0258310993, -0.0206041170, -0.0185695501", \
                    "-0.0405615190, -0.0404412798, -0.0399137032, -0.0377036767, -0.0309850510, -0.0228145287, -0.0190746419", \
                    "-0.0378856661, -0.0379592869, -0.0381410903, -0.0380185238, -0.0350336381, -0.0269046958, -0.0206273490", \
                    "-0.0269597285, -0.0272785093, -0.0283797527, -0.0309301863, -0.0332898605, -0.0303216983, -0.0231072714", \
                    "0.0042670290, 0.0036056710, 0.0012240547, -0.0054515475, -0.0167258575, -0.0252865222, -0.0242698553");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1168000801, 0.1175511112, 0.1195823359, 0.1247143023, 0.1307935320, 0.1323456703, 0.1341527172", \
                    "0.1158332979, 0.1162156890, 0.1174921737, 0.1214347001, 0.1273447298, 0.1315716681, 0.1335587150", \
                    "0.1157080128, 0.1158801639, 0.1165367286, 0.1188642950, 0.1242703247, 0.1304736630, 0.1332347099", \
                    "0.1169001410, 0.1169392722, 0.1171091168, 0.1180128833, 0.1212409130, 0.1260096513, 0.1301926981", \
                    "0.1209681139, 0.1208612651, 0.1205152297, 0.1199622562, 0.1204002859, 0.1238316242, 0.1295446710", \
                    "0.1330584715, 0.1327012427, 0.1315104673, 0.1287461937, 0.1251846235, 0.1236515617, 0.1275646086", \
                    "0.1651085670, 0.1643942170, 0.1618759375, 0.1552150125, 0.1444732325, 0.1335154178, 0.1284824647");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.1621440000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0191221700, 0.0196339300, 0.0215670300, 0.0284266400, 0.0529894100, 0.1491544000, 0.5346005000", \
                    "0.0228070200, 0.0233132600, 0.0252510600, 0.0322006300, 0.0570860300, 0.1531835000, 0.5378750000", \
                    "0.0293564000, 0.0301346400, 0.0330022300, 0.0420650400, 0.0677571300, 0.1641494000, 0.5493824000", \
                    "0.0365162400, 0.0377391100, 0.0422503900, 0.0564776400, 0.0925905400, 0.1904295000, 0.5759041000", \
                    "0.0414890800, 0.0433998800, 0.0504569400, 0.0728388600, 0.1294399000, 0.2512359000, 0.6364905000", \
                    "0.0354881300, 0.0384202400, 0.0492648500, 0.0840738900, 0.1729778000, 0.3624831000, 0.7766266000", \
                    "-0.0034534620, 0.0009295843, 0.0171979800, 0.0702614300, 0.2084021000, 0.5056423000, 1.0929830000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0226730900, 0.0234139800, 0.0263039200, 0.0366742600, 0.0742509200, 0.2197075000, 0.8000036000", \
                    "0.0277711200, 0.0284853300, 0.0312535900, 0.0414561600, 0.0792066600, 0.2248429000, 0.8053614000", \
                    "0.0398586100, 0.0408034500, 0.0442229200, 0.0546729600, 0.0922678100, 0.2378590000, 0.8186799000", \
                    "0.0588273400, 0.0603051300, 0.0656971500, 0.0822539300, 0.1238654000, 0.2697945000, 0.8507826000", \
                    "0.0892127700, 0.0915358100, 0.1000668000, 0.1265837000, 0.1910821000, 0.3435472000, 0.9247208000", \
                    "0.1405104000, 0.1439500000, 0.1567667000, 0.1979624000, 0.3014576000, 0.5135276000, 1.0953950000", \
                    "0.2338211000, 0.2387196000, 0.2571304000, 0.3179863000, 0.4793248000, 0.8192391000, 1.4908070000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0078249220, 0.0084029320, 0.0102552100, 0.0181294400, 0.0503018500, 0.1794527000, 0.6930837000", \
                    "0.0083945410, 0.0087512310, 0.0106022200, 0.0182797100, 0.0503842300, 0.1793058000, 0.6931277000", \
                    "0.0139602400, 0.0143893700, 0.0162293800, 0.0223702300, 0.0507421900, 0.1791195000, 0.6931850000", \
                    "0.0240735000, 0.0248052100, 0.0275574600, 0.0364766200, 0.0615146500, 0.1794623000, 0.6931045000", \
                    "0.0419055100, 0.0430927400, 0.0474597000, 0.0611817200, 0.0965586400, 0.1955116000, 0.6931315000", \
                    "0.0733727600, 0.0752153600, 0.0820704300, 0.1036976000, 0.1578637000, 0.2782706000, 0.7016902000", \
                    "0.1311901000, 0.1339781000, 0.1445026000, 0.1780055000, 0.2630281000, 0.4433914000, 0.8419738000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0121201800, 0.0129230100, 0.0161169100, 0.0291576000, 0.0815657600, 0.2891678000, 1.1190370000", \
                    "0.0125369900, 0.0132725600, 0.0164397000, 0.0293338800, 0.0815742000, 0.2892155000, 1.1190140000", \
                    "0.0181150300, 0.0186371700, 0.0208322800, 0.0311865700, 0.0816380700, 0.2892637000, 1.1190080000", \
                    "0.0302958400, 0.0312009800, 0.0344824200, 0.0452621700, 0.0854344000, 0.2891227000, 1.1190360000", \
                    "0.0509060900, 0.0523080300, 0.0574750800, 0.0735435400, 0.1153974000, 0.2911517000, 1.1190360000", \
                    "0.0848331100, 0.0870720300, 0.0954265100, 0.1218217000, 0.1856017000, 0.3394773000, 1.1190170000", \
                    "0.1442643000, 0.1474839000, 0.1597411000, 0.2007868000, 0.3055845000, 0.5164688000, 1.1621440000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkgen2ph_1") {
        leakage_power () {
            value : 0.0476231400;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0449623800;
            when : "!CLK";
        }
        area : 31.2800000000;
        cell_footprint : "udon_sc_hd__clkgen2ph";
        cell_leakage_power : 0.0462927600;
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
            capacitance : 0.0040533861;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0040533556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040534167;
        }
        pin ("PHI1") {
            direction : "output";
            function : "(!CLK)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0893638235, 0.0894396004, 0.0895589325, 0.0897482727, 0.0898411026, 0.0895464959, 0.0896230359", \
                    "0.0891424225, 0.0892172994, 0.0893564315, 0.0894618917, 0.0894949615, 0.0889647349, 0.0889840349", \
                    "0.0887552402, 0.0888306571, 0.0889652892, 0.0891117894, 0.0890067992, 0.0887876126, 0.0886450926", \
                    "0.0882715748, 0.0883424917, 0.0884742439, 0.0886342440, 0.0887628939, 0.0884745872, 0.0885496873", \
                    "0.0879212825, 0.0879860794, 0.0881127915, 0.0882729717, 0.0883222415, 0.0884227349, 0.0883410549", \
                    "0.0879734541, 0.0880317709, 0.0881487631, 0.0883237032, 0.0884307531, 0.0883708665, 0.0884492065", \
                    "0.0891090085, 0.0891554454, 0.0892555176, 0.0894246977, 0.0896033876, 0.0896403409, 0.0896951010");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0612903035, 0.0613339324, 0.0614218005, 0.0616264407, 0.0618191346, 0.0619695599, 0.0627924159", \
                    "0.0611225425, 0.0611589714, 0.0612506195, 0.0614295197, 0.0615647935, 0.0616923589, 0.0623838149", \
                    "0.0608970002, 0.0609440491, 0.0610329972, 0.0612190974, 0.0614661512, 0.0617589566, 0.0622884126", \
                    "0.0607000748, 0.0607424437, 0.0608376919, 0.0610120920, 0.0611993859, 0.0616689512, 0.0622002073", \
                    "0.0605803625, 0.0606230914, 0.0607190595, 0.0608993997, 0.0612141335, 0.0612711389, 0.0617717949", \
                    "0.0607362141, 0.0607787629, 0.0608729311, 0.0610491312, 0.0612810651, 0.0618885105, 0.0619553665", \
                    "0.0616293085, 0.0616678974, 0.0617537856, 0.0619224257, 0.0621745196, 0.0625454449, 0.0629921010");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 0.7658983000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.1320663000, 0.1353721000, 0.1429202000, 0.1593847000, 0.1958644000, 0.2828470000, 0.4996851000", \
                    "0.1368518000, 0.1401561000, 0.1477223000, 0.1642309000, 0.2007065000, 0.2870234000, 0.5038691000", \
                    "0.1479924000, 0.1512909000, 0.1588592000, 0.1754399000, 0.2120300000, 0.2984140000, 0.5152134000", \
                    "0.1712800000, 0.1745667000, 0.1821213000, 0.1987109000, 0.2354253000, 0.3224744000, 0.5393064000", \
                    "0.2047746000, 0.2080616000, 0.2156187000, 0.2322405000, 0.2690553000, 0.3560003000, 0.5728276000", \
                    "0.2439963000, 0.2472858000, 0.2548530000, 0.2715272000, 0.3084284000, 0.3954510000, 0.6122939000", \
                    "0.2717088000, 0.2750618000, 0.2827584000, 0.2996363000, 0.3367959000, 0.4239961000, 0.6409219000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.5791477000, 0.5832323000, 0.5926652000, 0.6139006000, 0.6640574000, 0.7890063000, 1.0998540000", \
                    "0.5844462000, 0.5885310000, 0.5979832000, 0.6193832000, 0.6693244000, 0.7931297000, 1.1041450000", \
                    "0.5976028000, 0.6016835000, 0.6111431000, 0.6326071000, 0.6830488000, 0.8079075000, 1.1189060000", \
                    "0.6292192000, 0.6333022000, 0.6427679000, 0.6642484000, 0.7147864000, 0.8386320000, 1.1496270000", \
                    "0.6915194000, 0.6956021000, 0.7050672000, 0.7265525000, 0.7771817000, 0.9014040000, 1.2125240000", \
                    "0.7963089000, 0.8003911000, 0.8098386000, 0.8313222000, 0.8818394000, 1.0065110000, 1.3174620000", \
                    "1.0226350000, 1.0267880000, 1.0363440000, 1.0579250000, 1.1084130000, 1.2324930000, 1.5432660000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0266593900, 0.0294320600, 0.0363491100, 0.0536080200, 0.0974225500, 0.2108045000, 0.5024128000", \
                    "0.0266621600, 0.0294275200, 0.0363627400, 0.0535826100, 0.0974224500, 0.2107755000, 0.5024423000", \
                    "0.0266619300, 0.0294331200, 0.0363655300, 0.0535828800, 0.0974386200, 0.2105493000, 0.5024094000", \
                    "0.0266901300, 0.0294425500, 0.0363369700, 0.0536196100, 0.0974055200, 0.2107301000, 0.5023246000", \
                    "0.0268216800, 0.0296195700, 0.0365205500, 0.0536296100, 0.0974552600, 0.2107091000, 0.5023287000", \
                    "0.0271561500, 0.0299314000, 0.0367905000, 0.0539773300, 0.0976617000, 0.2106910000, 0.5024625000", \
                    "0.0282876200, 0.0310237700, 0.0378040300, 0.0546512000, 0.0980573900, 0.2108784000, 0.5024692000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0355255900, 0.0392925900, 0.0490082200, 0.0746272400, 0.1425445000, 0.3186178000, 0.7658374000", \
                    "0.0355407800, 0.0392949000, 0.0490099900, 0.0746257600, 0.1426235000, 0.3187021000, 0.7658983000", \
                    "0.0355419900, 0.0392936500, 0.0490283300, 0.0746483000, 0.1426226000, 0.3186979000, 0.7658182000", \
                    "0.0355389900, 0.0392955100, 0.0489986900, 0.0746247400, 0.1426145000, 0.3187392000, 0.7658829000", \
                    "0.0355213900, 0.0392781800, 0.0490202300, 0.0746356100, 0.1426126000, 0.3186922000, 0.7658477000", \
                    "0.0355274900, 0.0392840800, 0.0489967600, 0.0746445500, 0.1424504000, 0.3186852000, 0.7658289000", \
                    "0.0364983900, 0.0402013700, 0.0497963600, 0.0751310500, 0.1428834000, 0.3188257000, 0.7658575000");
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
                    values("0.0968998835, 0.0969713404, 0.0971002125, 0.0973019727, 0.0973132626, 0.0971696759, 0.0974947959", \
                    "0.0967306825, 0.0967940394, 0.0969275915, 0.0971054117, 0.0970540615, 0.0967610749, 0.0970629749", \
                    "0.0965031602, 0.0965771371, 0.0967087092, 0.0968937294, 0.0969726992, 0.0968085926, 0.0968478726", \
                    "0.0963051548, 0.0963742717, 0.0965117839, 0.0966847440, 0.0966971139, 0.0969333272, 0.0968257273", \
                    "0.0961906625, 0.0962595994, 0.0963958515, 0.0965738517, 0.0967079015, 0.0964194149, 0.0965141349", \
                    "0.0963493941, 0.0964159909, 0.0965502631, 0.0967235832, 0.0967822131, 0.0969647865, 0.0966003265", \
                    "0.0971917285, 0.0972588654, 0.0973907976, 0.0975813977, 0.0977125676, 0.0978721009, 0.0979758210");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0537247235, 0.0537660124, 0.0538319205, 0.0540466407, 0.0544205946, 0.0546075599, 0.0551388159", \
                    "0.0535033225, 0.0535438914, 0.0536306795, 0.0537625997, 0.0540715735, 0.0540387589, 0.0545718149", \
                    "0.0531152402, 0.0531550891, 0.0532434972, 0.0534123174, 0.0535688312, 0.0537327566, 0.0542658126", \
                    "0.0526369748, 0.0526766437, 0.0527639719, 0.0529426920, 0.0533198859, 0.0535617512, 0.0540858073", \
                    "0.0522933425, 0.0523328314, 0.0524206995, 0.0525907797, 0.0528522335, 0.0532161389, 0.0537275949", \
                    "0.0523631541, 0.0524022829, 0.0524888911, 0.0526595112, 0.0529011651, 0.0533187105, 0.0538013665", \
                    "0.0534742285, 0.0535124574, 0.0536014056, 0.0537718457, 0.0540264596, 0.0542222449, 0.0546851010");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 0.7730754000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.2008641000, 0.2038865000, 0.2109599000, 0.2267865000, 0.2628294000, 0.3501949000, 0.5672278000", \
                    "0.2061601000, 0.2091801000, 0.2162748000, 0.2322676000, 0.2680729000, 0.3544715000, 0.5714846000", \
                    "0.2193124000, 0.2223290000, 0.2294308000, 0.2454855000, 0.2818220000, 0.3693321000, 0.5863451000", \
                    "0.2509310000, 0.2539500000, 0.2610547000, 0.2771311000, 0.3135549000, 0.4001970000, 0.6172026000", \
                    "0.3132314000, 0.3162511000, 0.3233544000, 0.3394392000, 0.3759864000, 0.4629543000, 0.6800305000", \
                    "0.4147306000, 0.4177456000, 0.4248482000, 0.4409298000, 0.4773925000, 0.5648361000, 0.7819706000", \
                    "0.5781714000, 0.5811885000, 0.5882719000, 0.6043625000, 0.6408640000, 0.7279604000, 0.9450658000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.5157496000, 0.5195359000, 0.5285124000, 0.5494817000, 0.5997927000, 0.7241595000, 1.0354130000", \
                    "0.5205311000, 0.5243178000, 0.5333143000, 0.5543189000, 0.6046315000, 0.7286415000, 1.0399300000", \
                    "0.5316512000, 0.5354374000, 0.5444451000, 0.5655423000, 0.6159538000, 0.7401441000, 1.0513640000", \
                    "0.5549345000, 0.5587214000, 0.5677282000, 0.5888152000, 0.6393055000, 0.7636085000, 1.0748410000", \
                    "0.5886049000, 0.5923899000, 0.6013955000, 0.6224817000, 0.6729812000, 0.7974932000, 1.1086420000", \
                    "0.6281385000, 0.6319254000, 0.6409290000, 0.6620155000, 0.7124664000, 0.8367655000, 1.1478990000", \
                    "0.6563940000, 0.6601840000, 0.6692000000, 0.6902829000, 0.7406679000, 0.8652001000, 1.1762090000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0308404700, 0.0335545100, 0.0403749200, 0.0575764400, 0.1015189000, 0.2154225000, 0.5080354000", \
                    "0.0308440300, 0.0335406600, 0.0403739300, 0.0575782900, 0.1016307000, 0.2155208000, 0.5078949000", \
                    "0.0308449000, 0.0335397000, 0.0403551300, 0.0575088600, 0.1016691000, 0.2157170000, 0.5080372000", \
                    "0.0308439000, 0.0335460300, 0.0403823100, 0.0575831800, 0.1016217000, 0.2156710000, 0.5079319000", \
                    "0.0308452100, 0.0335726300, 0.0403871200, 0.0575873900, 0.1017149000, 0.2157281000, 0.5080434000", \
                    "0.0308637100, 0.0335587900, 0.0403918100, 0.0575236400, 0.1016898000, 0.2157600000, 0.5080605000", \
                    "0.0308872100, 0.0336067700, 0.0404017100, 0.0576166800, 0.1015054000, 0.2155810000, 0.5078531000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0410697900, 0.0449044300, 0.0548296700, 0.0808625600, 0.1492670000, 0.3256029000, 0.7730626000", \
                    "0.0410732500, 0.0449080100, 0.0548411300, 0.0808537200, 0.1493333000, 0.3257354000, 0.7730754000", \
                    "0.0410714400, 0.0449061300, 0.0548415900, 0.0808227400, 0.1492992000, 0.3257652000, 0.7730205000", \
                    "0.0410817200, 0.0449179900, 0.0548068700, 0.0808618300, 0.1493399000, 0.3256544000, 0.7730194000", \
                    "0.0410720000, 0.0449068700, 0.0548094600, 0.0808001700, 0.1493066000, 0.3256941000, 0.7729975000", \
                    "0.0410865900, 0.0449203200, 0.0548114600, 0.0808141800, 0.1493326000, 0.3257787000, 0.7730456000", \
                    "0.0410860600, 0.0449194600, 0.0548390000, 0.0807948700, 0.1492991000, 0.3256675000, 0.7729333000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__conb_1") {
        area : 5.0048000000;
        cell_footprint : "conb";
        cell_leakage_power : 0.0000001030;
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
