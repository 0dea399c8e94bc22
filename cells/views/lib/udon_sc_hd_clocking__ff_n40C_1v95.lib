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
            value : 0.1403682150;
            when : "A";
        }
        leakage_power () {
            value : 0.3331380000;
            when : "!A";
        }
        area : 45.0432000000;
        cell_footprint : "udon_sc_hd__clkbuf";
        cell_leakage_power : 0.2367531075;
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
            capacitance : 0.0113278205;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0113224103;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0113332308;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1488174808, 0.1489356488, 0.1493426059, 0.1517880694, 0.1588884780, 0.1649481811, 0.1673405530", \
                    "0.1485528606, 0.1486291037, 0.1490487358, 0.1514661193, 0.1583188779, 0.1649663109, 0.1673904678", \
                    "0.1481626537, 0.1482289518, 0.1486267439, 0.1509197174, 0.1576550860, 0.1640074840, 0.1665324559", \
                    "0.1477486414, 0.1478494544, 0.1482443216, 0.1498510900, 0.1558286886, 0.1625607517, 0.1657138186", \
                    "0.1517852733, 0.1514795114, 0.1502820085, 0.1498560970, 0.1543004106, 0.1624099536, 0.1667667555", \
                    "0.1615158229, 0.1608048510, 0.1585122281, 0.1561565966, 0.1578311302, 0.1641987382, 0.1701362101", \
                    "0.1854482278, 0.1846331259, 0.1821706580, 0.1772375165, 0.1737784801, 0.1773507631, 0.1835386150");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1263718108, 0.1264210658, 0.1266987672, 0.1282481569, 0.1330981583, 0.1385210011, 0.1406115130", \
                    "0.1257598956, 0.1258064207, 0.1260835370, 0.1276241518, 0.1321426531, 0.1390474959, 0.1408260078", \
                    "0.1249085137, 0.1249519188, 0.1252257202, 0.1266432899, 0.1309082912, 0.1362784840, 0.1385249959", \
                    "0.1247910964, 0.1247639114, 0.1247077728, 0.1255200625, 0.1287164639, 0.1321249567, 0.1340204686", \
                    "0.1283176083, 0.1279731584, 0.1269139397, 0.1277663995, 0.1280339008, 0.1323978936, 0.1350344055", \
                    "0.1378055779, 0.1372791930, 0.1351736044, 0.1330741541, 0.1323471554, 0.1352252482, 0.1381347601", \
                    "0.1618364578, 0.1609413279, 0.1581434893, 0.1546661690, 0.1495828703, 0.1486214131, 0.1509849250");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 0.9533976000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0946451000, 0.0956093900, 0.0991707100, 0.1105963000, 0.1427953000, 0.2446009000, 0.6325070000", \
                    "0.0994929000, 0.1004535000, 0.1040119000, 0.1154362000, 0.1476749000, 0.2488828000, 0.6369502000", \
                    "0.1113504000, 0.1123197000, 0.1158704000, 0.1272848000, 0.1595615000, 0.2610715000, 0.6494842000", \
                    "0.1394460000, 0.1404123000, 0.1439545000, 0.1553413000, 0.1875787000, 0.2897353000, 0.6781424000", \
                    "0.1974053000, 0.1983789000, 0.2021001000, 0.2145405000, 0.2480643000, 0.3504424000, 0.7389893000", \
                    "0.2894756000, 0.2906135000, 0.2949313000, 0.3102338000, 0.3490208000, 0.4542771000, 0.8430401000", \
                    "0.4353186000, 0.4368036000, 0.4423070000, 0.4606772000, 0.5091096000, 0.6233158000, 1.0123300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0779614100, 0.0789814800, 0.0827815500, 0.0953519700, 0.1328262000, 0.2569513000, 0.7385342000", \
                    "0.0815299200, 0.0825502800, 0.0863502600, 0.0989170700, 0.1364499000, 0.2603286000, 0.7413118000", \
                    "0.0907699700, 0.0917880600, 0.0955822600, 0.1081226000, 0.1456409000, 0.2696335000, 0.7511832000", \
                    "0.1124683000, 0.1134794000, 0.1172850000, 0.1297654000, 0.1671548000, 0.2911673000, 0.7728193000", \
                    "0.1436641000, 0.1447726000, 0.1490158000, 0.1628018000, 0.2017984000, 0.3263796000, 0.8080476000", \
                    "0.1731151000, 0.1744083000, 0.1793292000, 0.1958630000, 0.2394965000, 0.3658010000, 0.8474693000", \
                    "0.1805308000, 0.1820586000, 0.1878487000, 0.2078146000, 0.2609681000, 0.3935695000, 0.8746349000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0219582400, 0.0225987300, 0.0249661000, 0.0331687500, 0.0640534700, 0.1923719000, 0.7261858000", \
                    "0.0219616700, 0.0225994400, 0.0249682600, 0.0331669600, 0.0640187800, 0.1925234000, 0.7262854000", \
                    "0.0220201000, 0.0226237300, 0.0250093800, 0.0332067300, 0.0640791200, 0.1925945000, 0.7262142000", \
                    "0.0225880300, 0.0231671100, 0.0254562600, 0.0336067200, 0.0641828700, 0.1923190000, 0.7262853000", \
                    "0.0277015900, 0.0291051200, 0.0320310100, 0.0384949600, 0.0674402300, 0.1929613000, 0.7262616000", \
                    "0.0368280500, 0.0376399900, 0.0431940900, 0.0518614000, 0.0773443400, 0.1968752000, 0.7266640000", \
                    "0.0514512300, 0.0524111900, 0.0569106500, 0.0676463200, 0.0980895200, 0.2068628000, 0.7284691000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0228215600, 0.0236198100, 0.0266239800, 0.0376976700, 0.0794255600, 0.2501202000, 0.9523620000", \
                    "0.0228436800, 0.0235954300, 0.0266283700, 0.0377235300, 0.0793939200, 0.2500811000, 0.9523636000", \
                    "0.0228715400, 0.0236158600, 0.0266282300, 0.0377292000, 0.0793726300, 0.2500405000, 0.9523289000", \
                    "0.0240123900, 0.0249189700, 0.0276380000, 0.0384377400, 0.0796130100, 0.2499980000, 0.9523559000", \
                    "0.0322935100, 0.0329714100, 0.0348898900, 0.0451291000, 0.0831881900, 0.2506100000, 0.9523568000", \
                    "0.0433925300, 0.0445348800, 0.0473518100, 0.0571398200, 0.0925488700, 0.2532048000, 0.9525784000", \
                    "0.0581110500, 0.0589649700, 0.0615846300, 0.0749759600, 0.1117788000, 0.2602504000, 0.9533976000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkinv_16") {
        leakage_power () {
            value : 0.3179280000;
            when : "A";
        }
        leakage_power () {
            value : 0.0609006450;
            when : "!A";
        }
        area : 35.0336000000;
        cell_footprint : "udon_sc_hd__clkinv";
        cell_leakage_power : 0.1894143225;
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
            capacitance : 0.0459304103;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0459268718;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0459339487;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("-0.0453205634, -0.0448320900, -0.0430043613, -0.0380404665, -0.0311486826, -0.0275092182, -0.0260538048", \
                    "-0.0479947975, -0.0476143541, -0.0461696054, -0.0415296056, -0.0339311417, -0.0285544223, -0.0267606839", \
                    "-0.0499857570, -0.0497817886, -0.0489017599, -0.0455526601, -0.0376343962, -0.0310867018, -0.0280278034", \
                    "-0.0489509139, -0.0489150355, -0.0486954718, -0.0477004120, -0.0421976131, -0.0332348437, -0.0284267953", \
                    "-0.0380375944, -0.0385707259, -0.0406972072, -0.0432144874, -0.0435794336, -0.0370420742, -0.0299314657", \
                    "-0.0053120502, -0.0064904367, -0.0106675965, -0.0199863988, -0.0324528499, -0.0363091855, -0.0311362921", \
                    "0.0831646612, 0.0815557147, 0.0753820084, 0.0558057381, 0.0173490435, -0.0143546571, -0.0253119102");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1483698166, 0.1488743970, 0.1503211250, 0.1546180710, 0.1611918976, 0.1630911918, 0.1657086102", \
                    "0.1481360075, 0.1484044429, 0.1493500209, 0.1525959169, 0.1584911435, 0.1631301877, 0.1652796061", \
                    "0.1493674230, 0.1494279884, 0.1497382564, 0.1513108574, 0.1559093340, 0.1560711782, 0.1645775966", \
                    "0.1538496711, 0.1537333715, 0.1535641345, 0.1530248855, 0.1545872121, 0.1579821563, 0.1614575747", \
                    "0.1669828706, 0.1665438461, 0.1656971790, 0.1625661851, 0.1585573617, 0.1586451058, 0.1624130243", \
                    "0.2041743243, 0.2033218998, 0.2000989627, 0.1915118687, 0.1784277454, 0.1669714895, 0.1647529079", \
                    "0.2968634062, 0.2954649817, 0.2901867446, 0.2738016006, 0.2416289273, 0.2058152214, 0.1807621398");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.0393550000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0292290900, 0.0298280000, 0.0320941600, 0.0399258000, 0.0660567800, 0.1634837000, 0.5508813000", \
                    "0.0314513000, 0.0320446000, 0.0342831800, 0.0420990100, 0.0683397000, 0.1652134000, 0.5531173000", \
                    "0.0374035000, 0.0381116800, 0.0407613800, 0.0492824800, 0.0759312400, 0.1733341000, 0.5609408000", \
                    "0.0418404900, 0.0428854300, 0.0469111200, 0.0600666100, 0.0953194900, 0.1944908000, 0.5820843000", \
                    "0.0403701300, 0.0418367200, 0.0475156700, 0.0672348100, 0.1211230000, 0.2458352000, 0.6331411000", \
                    "0.0230335500, 0.0252494600, 0.0333648500, 0.0612941400, 0.1412692000, 0.3297721000, 0.7532258000", \
                    "-0.0349030300, -0.0319288800, -0.0203796800, 0.0191908000, 0.1333806000, 0.4134311000, 1.0154670000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0308027000, 0.0315698300, 0.0344698200, 0.0444445200, 0.0772201000, 0.1981743000, 0.6786647000", \
                    "0.0342601900, 0.0350108000, 0.0378435600, 0.0476999000, 0.0804960500, 0.2012640000, 0.6818907000", \
                    "0.0440469000, 0.0448745300, 0.0478938400, 0.0579760100, 0.0908622400, 0.2116468000, 0.6924083000", \
                    "0.0592648400, 0.0604962800, 0.0649886400, 0.0795413200, 0.1177509000, 0.2389624000, 0.7197582000", \
                    "0.0838732100, 0.0855043200, 0.0917897400, 0.1130134000, 0.1699512000, 0.3040723000, 0.7844186000", \
                    "0.1280421000, 0.1302295000, 0.1386907000, 0.1683048000, 0.2519316000, 0.4451933000, 0.9351164000", \
                    "0.2125735000, 0.2156101000, 0.2271611000, 0.2675280000, 0.3856707000, 0.6739255000, 1.2865220000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0116195200, 0.0121627700, 0.0140639500, 0.0219932000, 0.0544635300, 0.1875254000, 0.7229343000", \
                    "0.0117566300, 0.0121731000, 0.0142141500, 0.0220853900, 0.0543830300, 0.1874415000, 0.7229494000", \
                    "0.0155482600, 0.0160019700, 0.0177065300, 0.0243554900, 0.0549823500, 0.1873836000, 0.7229699000", \
                    "0.0258435400, 0.0266683400, 0.0291731900, 0.0381768200, 0.0653993400, 0.1878146000, 0.7229745000", \
                    "0.0441561400, 0.0450172400, 0.0489624200, 0.0623333000, 0.1001060000, 0.2073380000, 0.7229790000", \
                    "0.0766224600, 0.0777730900, 0.0829138200, 0.1021588000, 0.1592373000, 0.2931398000, 0.7378211000", \
                    "0.1439458000, 0.1457014000, 0.1525159000, 0.1777165000, 0.2565362000, 0.4529556000, 0.9006024000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0153313800, 0.0160468000, 0.0187477100, 0.0293795900, 0.0720011200, 0.2464378000, 0.9486938000", \
                    "0.0154772200, 0.0162001600, 0.0188991200, 0.0295501600, 0.0720264900, 0.2464659000, 0.9486801000", \
                    "0.0193506500, 0.0199435700, 0.0221369500, 0.0314419700, 0.0725574200, 0.2463257000, 0.9486230000", \
                    "0.0315104000, 0.0323749700, 0.0353625600, 0.0452648300, 0.0793093200, 0.2466633000, 0.9487057000", \
                    "0.0511648600, 0.0522003700, 0.0573057300, 0.0720853800, 0.1122298000, 0.2552387000, 0.9486233000", \
                    "0.0864137000, 0.0882240300, 0.0934913900, 0.1148094000, 0.1756973000, 0.3207650000, 0.9498121000", \
                    "0.1572975000, 0.1591566000, 0.1660825000, 0.1929581000, 0.2793589000, 0.4886745000, 1.0393550000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkgen2ph_1") {
        leakage_power () {
            value : 0.0832878150;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0738634650;
            when : "!CLK";
        }
        area : 31.2800000000;
        cell_footprint : "udon_sc_hd__clkgen2ph";
        cell_leakage_power : 0.0785756400;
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
            capacitance : 0.0046325949;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0046315179;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0046336718;
        }
        pin ("PHI1") {
            direction : "output";
            function : "(!CLK)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.1052242441, 0.1052965838, 0.1054124005, 0.1056701568, 0.1058405017, 0.1061086067, 0.1059202786", \
                    "0.1049418824, 0.1050151971, 0.1051546088, 0.1054299151, 0.1053730850, 0.1053668250, 0.1054126919", \
                    "0.1044853834, 0.1045565532, 0.1047049348, 0.1048798161, 0.1050031661, 0.1049419161, 0.1059672680", \
                    "0.1041645994, 0.1042149041, 0.1043447607, 0.1045416771, 0.1045330120, 0.1054664570, 0.1053374089", \
                    "0.1040407534, 0.1040292431, 0.1041854248, 0.1047274911, 0.1048235410, 0.1051852461, 0.1050507380", \
                    "0.1059957752, 0.1060608999, 0.1057997816, 0.1056928879, 0.1061350628, 0.1069271328, 0.1066518347", \
                    "0.1110824340, 0.1111536037, 0.1112429003, 0.1121613167, 0.1116513066, 0.1124971966, 0.1131013485");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0765580741, 0.0765967958, 0.0766769372, 0.0768624460, 0.0770407762, 0.0774322382, 0.0785138086", \
                    "0.0763925174, 0.0764261691, 0.0765080655, 0.0766906493, 0.0771515345, 0.0771182865, 0.0780536069", \
                    "0.0762115534, 0.0762532002, 0.0763339266, 0.0764950604, 0.0765813506, 0.0772684326, 0.0780633530", \
                    "0.0761191144, 0.0761531561, 0.0762332975, 0.0763926763, 0.0768219715, 0.0771455735, 0.0779307439", \
                    "0.0762368734, 0.0764563601, 0.0766246416, 0.0767910404, 0.0768490555, 0.0771377526, 0.0779170730", \
                    "0.0773444252, 0.0772950069, 0.0772780383, 0.0771384821, 0.0778302473, 0.0782102043, 0.0789193247", \
                    "0.0811717740, 0.0811943107, 0.0811248871, 0.0811226109, 0.0813333111, 0.0815972431, 0.0822439635");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 0.6882432000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.1006263000, 0.1028924000, 0.1081550000, 0.1198550000, 0.1461408000, 0.2078920000, 0.3603350000", \
                    "0.1047155000, 0.1069799000, 0.1122546000, 0.1239891000, 0.1501529000, 0.2117096000, 0.3641136000", \
                    "0.1142591000, 0.1165194000, 0.1217858000, 0.1335330000, 0.1594309000, 0.2199567000, 0.3723218000", \
                    "0.1296525000, 0.1318879000, 0.1371661000, 0.1489053000, 0.1750962000, 0.2369067000, 0.3893076000", \
                    "0.1455611000, 0.1478197000, 0.1533223000, 0.1649850000, 0.1910003000, 0.2525465000, 0.4050059000", \
                    "0.1526890000, 0.1547054000, 0.1595445000, 0.1717656000, 0.1976783000, 0.2587369000, 0.4111435000", \
                    "0.1204533000, 0.1230609000, 0.1281804000, 0.1404327000, 0.1667766000, 0.2279971000, 0.3804376000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.3613980000, 0.3645076000, 0.3720135000, 0.3899902000, 0.4344330000, 0.5469064000, 0.8259524000", \
                    "0.3661700000, 0.3692799000, 0.3768021000, 0.3949266000, 0.4392732000, 0.5501056000, 0.8283257000", \
                    "0.3781211000, 0.3812288000, 0.3887395000, 0.4069109000, 0.4517483000, 0.5642513000, 0.8424416000", \
                    "0.4057356000, 0.4088525000, 0.4163278000, 0.4342972000, 0.4792666000, 0.5906580000, 0.8688645000", \
                    "0.4551173000, 0.4583054000, 0.4655926000, 0.4834567000, 0.5273978000, 0.6376405000, 0.9159480000", \
                    "0.5428753000, 0.5458929000, 0.5532903000, 0.5711347000, 0.6150352000, 0.7252064000, 1.0033060000", \
                    "0.7176196000, 0.7210674000, 0.7287413000, 0.7464468000, 0.7901077000, 0.9000474000, 1.1780210000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0226010100, 0.0245082800, 0.0292656500, 0.0413148700, 0.0722373400, 0.1518265000, 0.3581053000", \
                    "0.0226223000, 0.0245035700, 0.0292978100, 0.0413594100, 0.0723770900, 0.1520320000, 0.3581151000", \
                    "0.0226504400, 0.0245341100, 0.0292810000, 0.0413476500, 0.0719816400, 0.1521390000, 0.3580889000", \
                    "0.0230646700, 0.0251486200, 0.0297622300, 0.0415191000, 0.0723937800, 0.1521293000, 0.3581043000", \
                    "0.0262166500, 0.0277561300, 0.0310756400, 0.0432269400, 0.0725490000, 0.1521814000, 0.3581368000", \
                    "0.0285377200, 0.0294063100, 0.0350742600, 0.0447156200, 0.0739776000, 0.1521213000, 0.3580939000", \
                    "0.0303112600, 0.0312612700, 0.0361750000, 0.0455022700, 0.0746479200, 0.1524773000, 0.3581165000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0306003400, 0.0341028400, 0.0431863300, 0.0669939400, 0.1289969000, 0.2873911000, 0.6881470000", \
                    "0.0305977100, 0.0341087900, 0.0431981700, 0.0670038400, 0.1288767000, 0.2874901000, 0.6882154000", \
                    "0.0306464200, 0.0341435600, 0.0431823500, 0.0669806300, 0.1288996000, 0.2875158000, 0.6881134000", \
                    "0.0309593600, 0.0344248900, 0.0434254200, 0.0669269600, 0.1290654000, 0.2873915000, 0.6882161000", \
                    "0.0326856600, 0.0360484200, 0.0449587500, 0.0673632700, 0.1291212000, 0.2875123000, 0.6881046000", \
                    "0.0327637300, 0.0365982600, 0.0458809700, 0.0677875500, 0.1293199000, 0.2874411000, 0.6881340000", \
                    "0.0351972200, 0.0376400300, 0.0473890400, 0.0691054600, 0.1295011000, 0.2875485000, 0.6882432000");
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
                    values("0.1184524591, 0.1185012038, 0.1185852355, 0.1187374968, 0.1188425167, 0.1188502967, 0.1188745186", \
                    "0.1182845624, 0.1183284321, 0.1184163638, 0.1185501001, 0.1188080000, 0.1185702750, 0.1189614869", \
                    "0.1180979434, 0.1181503932, 0.1182367648, 0.1183664061, 0.1182050561, 0.1186276011, 0.1195466780", \
                    "0.1180092094, 0.1180419641, 0.1181388657, 0.1182712371, 0.1185948520, 0.1185919070, 0.1181401339", \
                    "0.1183137784, 0.1185647381, 0.1185939748, 0.1184535411, 0.1183467910, 0.1186334211, 0.1195160330", \
                    "0.1189582052, 0.1189722399, 0.1191561116, 0.1194060679, 0.1196436878, 0.1204326378, 0.1206040847", \
                    "0.1231273890, 0.1231929037, 0.1231864553, 0.1229011367, 0.1238707866, 0.1234092016, 0.1238440935");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0635578141, 0.0635912708, 0.0636306572, 0.0638446360, 0.0641885212, 0.0646343882, 0.0653922586", \
                    "0.0632752574, 0.0633081291, 0.0633752055, 0.0635866493, 0.0634923695, 0.0634955865, 0.0642534569", \
                    "0.0628203184, 0.0628516302, 0.0629304066, 0.0630402554, 0.0632856656, 0.0635092326, 0.0642593030", \
                    "0.0624704794, 0.0625027661, 0.0625725725, 0.0627103063, 0.0628987765, 0.0635735735, 0.0643177939", \
                    "0.0624860584, 0.0624928001, 0.0625427166, 0.0626868854, 0.0628726255, 0.0633317526, 0.0640428230", \
                    "0.0641290802, 0.0641342619, 0.0642590583, 0.0645249071, 0.0647018723, 0.0649794543, 0.0656671247", \
                    "0.0700421490, 0.0701380057, 0.0702928321, 0.0703724559, 0.0705747711, 0.0709053931, 0.0715540635");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 0.6995521000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.1562050000, 0.1581816000, 0.1629117000, 0.1738351000, 0.1992668000, 0.2614859000, 0.4144896000", \
                    "0.1609743000, 0.1629510000, 0.1677023000, 0.1787711000, 0.2040986000, 0.2649456000, 0.4173673000", \
                    "0.1729120000, 0.1748830000, 0.1796317000, 0.1907646000, 0.2165763000, 0.2788831000, 0.4312910000", \
                    "0.2003622000, 0.2023473000, 0.2071007000, 0.2181225000, 0.2440815000, 0.3052648000, 0.4576603000", \
                    "0.2487577000, 0.2507169000, 0.2554955000, 0.2665479000, 0.2919646000, 0.3523604000, 0.5047848000", \
                    "0.3267969000, 0.3290663000, 0.3338141000, 0.3445528000, 0.3699513000, 0.4307725000, 0.5832787000", \
                    "0.4602872000, 0.4624886000, 0.4670935000, 0.4779064000, 0.5033532000, 0.5641983000, 0.7166990000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.3122915000, 0.3152007000, 0.3224155000, 0.3402043000, 0.3848737000, 0.4964636000, 0.7747361000", \
                    "0.3163747000, 0.3192892000, 0.3265100000, 0.3443340000, 0.3888350000, 0.5001956000, 0.7784782000", \
                    "0.3259385000, 0.3288494000, 0.3360515000, 0.3538914000, 0.3982289000, 0.5086497000, 0.7869466000", \
                    "0.3415053000, 0.3443917000, 0.3515951000, 0.3693006000, 0.4138033000, 0.5254366000, 0.8037006000", \
                    "0.3586236000, 0.3615190000, 0.3684722000, 0.3861831000, 0.4300888000, 0.5412599000, 0.8194614000", \
                    "0.3661947000, 0.3692491000, 0.3765325000, 0.3938812000, 0.4375914000, 0.5476650000, 0.8258807000", \
                    "0.3353528000, 0.3381623000, 0.3455990000, 0.3629148000, 0.4067708000, 0.5169393000, 0.7949784000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0277647000, 0.0296072400, 0.0343560500, 0.0464696000, 0.0775396600, 0.1576465000, 0.3645625000", \
                    "0.0277605700, 0.0296134600, 0.0343597800, 0.0464667400, 0.0773601200, 0.1577535000, 0.3647846000", \
                    "0.0277689700, 0.0296275300, 0.0343541100, 0.0464076600, 0.0773275700, 0.1581230000, 0.3646800000", \
                    "0.0281451500, 0.0301286200, 0.0347221300, 0.0465499500, 0.0776572100, 0.1576499000, 0.3647580000", \
                    "0.0298513400, 0.0312749400, 0.0359174100, 0.0477078800, 0.0779008700, 0.1582173000, 0.3646504000", \
                    "0.0320410200, 0.0332195000, 0.0383401900, 0.0489803900, 0.0784301600, 0.1581183000, 0.3648126000", \
                    "0.0319775600, 0.0330914500, 0.0385235700, 0.0491030600, 0.0785269300, 0.1580449000, 0.3646494000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0404061400, 0.0440359800, 0.0533937500, 0.0776169900, 0.1400072000, 0.2986062000, 0.6994996000", \
                    "0.0403943300, 0.0440413100, 0.0534055800, 0.0776252800, 0.1400600000, 0.2985394000, 0.6995242000", \
                    "0.0404266800, 0.0440616500, 0.0533881200, 0.0776251000, 0.1399072000, 0.2986484000, 0.6995357000", \
                    "0.0407020300, 0.0441795500, 0.0535337600, 0.0776536000, 0.1400611000, 0.2986219000, 0.6995344000", \
                    "0.0416334700, 0.0451079200, 0.0540632000, 0.0781893600, 0.1399102000, 0.2986380000, 0.6995369000", \
                    "0.0423385600, 0.0466241300, 0.0546717600, 0.0791104600, 0.1403028000, 0.2986158000, 0.6995521000", \
                    "0.0434146000, 0.0468493100, 0.0549417900, 0.0790174300, 0.1402978000, 0.2986271000, 0.6993514000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__conb_1") {
        area : 5.0048000000;
        cell_footprint : "conb";
        cell_leakage_power : 0.0000000812;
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
