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
            value : 0.0655300800;
            when : "A";
        }
        leakage_power () {
            value : 0.0765203200;
            when : "!A";
        }
        area : 25.0240000000;
        cell_footprint : "udon_sc_hd__clkbuf";
        cell_leakage_power : 0.0710252000;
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
            capacitance : 0.0081121875;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0081119375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0081124375;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0714901562, 0.0717267956, 0.0725555933, 0.0751295038, 0.0788365059, 0.0805096221, 0.0813075886", \
                    "0.0713323947, 0.0715583141, 0.0724015117, 0.0749787823, 0.0786549044, 0.0804837005, 0.0811264671", \
                    "0.0710509511, 0.0712715905, 0.0721168682, 0.0746576587, 0.0783912208, 0.0800764970, 0.0806861435", \
                    "0.0706336629, 0.0708485423, 0.0716655000, 0.0740438905, 0.0777257726, 0.0797486488, 0.0803411753", \
                    "0.0698853240, 0.0700589234, 0.0707126811, 0.0726563516, 0.0761835137, 0.0788281499, 0.0797859564", \
                    "0.0693267204, 0.0694297598, 0.0698452774, 0.0712595080, 0.0744156301, 0.0778447461, 0.0795051128", \
                    "0.0701299799, 0.0701451793, 0.0702778169, 0.0710317275, 0.0734201695, 0.0770705642, 0.0794992522");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0549874362, 0.0551645236, 0.0557989533, 0.0576445438, 0.0603521219, 0.0616672221, 0.0620149486", \
                    "0.0547674347, 0.0549438821, 0.0555757517, 0.0574160623, 0.0600849204, 0.0613648205, 0.0616789471", \
                    "0.0543594311, 0.0545352385, 0.0551663082, 0.0569720587, 0.0596577168, 0.0606352170, 0.0610229435", \
                    "0.0537362229, 0.0539038703, 0.0545016600, 0.0561227705, 0.0586721086, 0.0606336088, 0.0611829353", \
                    "0.0528774840, 0.0529974514, 0.0534435611, 0.0547155516, 0.0570608897, 0.0588607899, 0.0595829164", \
                    "0.0525065604, 0.0525772478, 0.0528513574, 0.0537494280, 0.0557488461, 0.0581423461, 0.0593748728", \
                    "0.0533835799, 0.0533995473, 0.0534922169, 0.0539728475, 0.0554191455, 0.0577902442, 0.0595347722");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 2.3812530000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1540928000, 0.1563650000, 0.1645585000, 0.1901001000, 0.2636678000, 0.5160301000, 1.5124760000", \
                    "0.1600274000, 0.1623027000, 0.1704883000, 0.1960435000, 0.2697316000, 0.5212122000, 1.5174020000", \
                    "0.1743861000, 0.1766570000, 0.1848415000, 0.2103783000, 0.2841536000, 0.5357301000, 1.5320790000", \
                    "0.2081786000, 0.2104451000, 0.2186058000, 0.2440624000, 0.3178522000, 0.5700109000, 1.5664200000", \
                    "0.2869168000, 0.2891695000, 0.2972603000, 0.3225560000, 0.3963762000, 0.6491443000, 1.6457410000", \
                    "0.4462457000, 0.4488121000, 0.4579079000, 0.4853334000, 0.5617550000, 0.8151522000, 1.8119400000", \
                    "0.7055212000, 0.7089577000, 0.7210439000, 0.7556762000, 0.8410344000, 1.0989840000, 2.0954790000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1320082000, 0.1344709000, 0.1433091000, 0.1711477000, 0.2564839000, 0.5695646000, 1.8168740000", \
                    "0.1371133000, 0.1395757000, 0.1484133000, 0.1762579000, 0.2617623000, 0.5741687000, 1.8208390000", \
                    "0.1495443000, 0.1520058000, 0.1608397000, 0.1886627000, 0.2742452000, 0.5868320000, 1.8339660000", \
                    "0.1791230000, 0.1815801000, 0.1903890000, 0.2180955000, 0.3036341000, 0.6168466000, 1.8640890000", \
                    "0.2470547000, 0.2495246000, 0.2583604000, 0.2860854000, 0.3716976000, 0.6853086000, 1.9327350000", \
                    "0.3627809000, 0.3657871000, 0.3762994000, 0.4074226000, 0.4961785000, 0.8102734000, 2.0577420000", \
                    "0.5319445000, 0.5361026000, 0.5504654000, 0.5903097000, 0.6878283000, 1.0036950000, 2.2507700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0345508600, 0.0359955800, 0.0416088600, 0.0622257100, 0.1409489000, 0.4698630000, 1.8166480000", \
                    "0.0345394500, 0.0360108300, 0.0415990100, 0.0622261000, 0.1409344000, 0.4698139000, 1.8166280000", \
                    "0.0345453300, 0.0360096400, 0.0416006000, 0.0622340900, 0.1409309000, 0.4698192000, 1.8166550000", \
                    "0.0345480900, 0.0360142400, 0.0416141800, 0.0622795200, 0.1410024000, 0.4697293000, 1.8166450000", \
                    "0.0347032400, 0.0361526400, 0.0418173700, 0.0625224300, 0.1411237000, 0.4697703000, 1.8166570000", \
                    "0.0440394300, 0.0453891200, 0.0505761200, 0.0698673100, 0.1451690000, 0.4702305000, 1.8166570000", \
                    "0.0668151900, 0.0683735700, 0.0739989600, 0.0922773600, 0.1613356000, 0.4760914000, 1.8168170000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0350786800, 0.0368703900, 0.0438336200, 0.0702101600, 0.1751768000, 0.6129660000, 2.3810560000", \
                    "0.0350870500, 0.0368591500, 0.0438438900, 0.0702175700, 0.1751770000, 0.6129673000, 2.3810560000", \
                    "0.0350645100, 0.0368780200, 0.0438256100, 0.0702231100, 0.1751905000, 0.6129521000, 2.3810370000", \
                    "0.0350593700, 0.0368656900, 0.0438385900, 0.0702617700, 0.1752037000, 0.6129428000, 2.3810570000", \
                    "0.0366832500, 0.0383678300, 0.0451077200, 0.0710141700, 0.1754171000, 0.6129362000, 2.3810570000", \
                    "0.0488467100, 0.0503956200, 0.0564818900, 0.0803160300, 0.1799403000, 0.6132483000, 2.3810570000", \
                    "0.0730705800, 0.0748264000, 0.0812287700, 0.1029749000, 0.1929966000, 0.6165453000, 2.3812530000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkinv_16") {
        leakage_power () {
            value : 0.0957611200;
            when : "A";
        }
        leakage_power () {
            value : 0.0743193600;
            when : "!A";
        }
        area : 30.0288000000;
        cell_footprint : "udon_sc_hd__clkinv";
        cell_leakage_power : 0.0850402400;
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
            capacitance : 0.0446338437;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0446254375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0446422500;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("-0.0218023403, -0.0212802610, -0.0195994638, -0.0162701951, -0.0132990086, -0.0120685507, -0.0118946569", \
                    "-0.0249663421, -0.0244916229, -0.0228453857, -0.0188356370, -0.0146833624, -0.0127288565, -0.0119915868", \
                    "-0.0281604264, -0.0278089071, -0.0265095499, -0.0226862013, -0.0168636867, -0.0136555968, -0.0125464390", \
                    "-0.0304090762, -0.0302095569, -0.0294265198, -0.0267386911, -0.0206001765, -0.0150556386, -0.0128609289", \
                    "-0.0309361389, -0.0308582196, -0.0305463824, -0.0292193537, -0.0248589192, -0.0178626212, -0.0138044875", \
                    "-0.0287963511, -0.0288317118, -0.0289315546, -0.0289085274, -0.0273181714, -0.0217057135, -0.0156376757", \
                    "-0.0209347489, -0.0210942711, -0.0216773192, -0.0231531831, -0.0250009169, -0.0238896738, -0.0182568041");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0956325397, 0.0962765070, 0.0980106162, 0.1014552449, 0.1044096954, 0.1045631773, 0.1057909271", \
                    "0.0941704579, 0.0945758651, 0.0959090143, 0.0992728430, 0.1027776936, 0.1045455755, 0.1054069252", \
                    "0.0931298136, 0.0933669009, 0.0942088501, 0.0967800387, 0.1010496893, 0.1014607712, 0.1053749210", \
                    "0.0926950838, 0.0928230511, 0.0932986002, 0.0948504289, 0.0985600795, 0.1017951614, 0.1036789111", \
                    "0.0931360211, 0.0931783884, 0.0933337776, 0.0940152063, 0.0962624568, 0.1002719388, 0.1035988885", \
                    "0.0955804489, 0.0955311362, 0.0953713254, 0.0951239526, 0.0955568046, 0.0980910865, 0.1023508363", \
                    "0.1031804511, 0.1029919369, 0.1023514808, 0.1007957769, 0.0986366191, 0.0978237662, 0.1005107159");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.5080530000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0269071800, 0.0276949500, 0.0307074900, 0.0415904700, 0.0817036800, 0.2393201000, 0.8714051000", \
                    "0.0309070400, 0.0316901000, 0.0347198100, 0.0458224100, 0.0863762900, 0.2436928000, 0.8754147000", \
                    "0.0421415100, 0.0430720600, 0.0463771200, 0.0576034700, 0.0987184300, 0.2568168000, 0.8886442000", \
                    "0.0599123600, 0.0613953200, 0.0668404500, 0.0839062000, 0.1282980000, 0.2873050000, 0.9194261000", \
                    "0.0854571000, 0.0878674100, 0.0967036000, 0.1242915000, 0.1923239000, 0.3571049000, 0.9895753000", \
                    "0.1180808000, 0.1220542000, 0.1366099000, 0.1819188000, 0.2923465000, 0.5186528000, 1.1512210000", \
                    "0.1501936000, 0.1567853000, 0.1806566000, 0.2555542000, 0.4375045000, 0.8026291000, 1.5258360000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0291010300, 0.0301204500, 0.0339706500, 0.0478072500, 0.0985008900, 0.2964628000, 1.0881210000", \
                    "0.0342745300, 0.0352560900, 0.0390124400, 0.0528990600, 0.1039688000, 0.3020520000, 1.0938630000", \
                    "0.0484306400, 0.0493945300, 0.0530769000, 0.0667538400, 0.1181068000, 0.3162120000, 1.1080280000", \
                    "0.0740226600, 0.0756844700, 0.0816936400, 0.0999687600, 0.1516664000, 0.3506832000, 1.1429030000", \
                    "0.1139094000, 0.1167215000, 0.1269038000, 0.1576907000, 0.2299173000, 0.4296126000, 1.2223490000", \
                    "0.1746109000, 0.1793788000, 0.1967343000, 0.2494375000, 0.3716955000, 0.6123487000, 1.4052580000", \
                    "0.2658574000, 0.2736089000, 0.3021240000, 0.3907203000, 0.5996811000, 0.9953830000, 1.8276070000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0126864300, 0.0134661100, 0.0167404300, 0.0299248900, 0.0832751400, 0.2956691000, 1.1435350000", \
                    "0.0127281200, 0.0135622300, 0.0167808400, 0.0299928100, 0.0833151400, 0.2955073000, 1.1435560000", \
                    "0.0162070500, 0.0167592800, 0.0192230300, 0.0306452100, 0.0833831000, 0.2956928000, 1.1435510000", \
                    "0.0284238600, 0.0293070800, 0.0325845000, 0.0432434300, 0.0858591300, 0.2955881000, 1.1435600000", \
                    "0.0506486500, 0.0520187000, 0.0570148300, 0.0728386500, 0.1147951000, 0.2967486000, 1.1435250000", \
                    "0.0911086000, 0.0933508200, 0.1015325000, 0.1266018000, 0.1888300000, 0.3439620000, 1.1435110000", \
                    "0.1639331000, 0.1676598000, 0.1816933000, 0.2236544000, 0.3218204000, 0.5298975000, 1.1837890000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0166656300, 0.0177824200, 0.0221976100, 0.0399922500, 0.1103768000, 0.3888046000, 1.5025420000", \
                    "0.0168497200, 0.0179777800, 0.0223705800, 0.0401362800, 0.1104231000, 0.3888020000, 1.5025290000", \
                    "0.0194678100, 0.0203187300, 0.0239074600, 0.0404409400, 0.1104441000, 0.3887695000, 1.5025280000", \
                    "0.0334983000, 0.0344317500, 0.0380147500, 0.0494100000, 0.1106602000, 0.3887742000, 1.5025430000", \
                    "0.0586731800, 0.0601050000, 0.0653209000, 0.0820016100, 0.1303379000, 0.3887538000, 1.5025170000", \
                    "0.1048066000, 0.1072128000, 0.1159589000, 0.1424652000, 0.2076663000, 0.4119549000, 1.5025350000", \
                    "0.1838500000, 0.1881768000, 0.2038853000, 0.2507926000, 0.3562701000, 0.5740786000, 1.5080530000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkgen2ph_1") {
        leakage_power () {
            value : 0.0452323200;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0431436800;
            when : "!CLK";
        }
        area : 31.2800000000;
        cell_footprint : "udon_sc_hd__clkgen2ph";
        cell_leakage_power : 0.0441880000;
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
            capacitance : 0.0039625000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0039598937;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039651062;
        }
        pin ("PHI1") {
            direction : "output";
            function : "(!CLK)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0711372261, 0.0712570631, 0.0714069756, 0.0715679167, 0.0715742688, 0.0715299879, 0.0714239225", \
                    "0.0710137051, 0.0711295421, 0.0712874546, 0.0714058357, 0.0714214678, 0.0713251869, 0.0712133615", \
                    "0.0707977029, 0.0709048999, 0.0710578524, 0.0711928735, 0.0711635456, 0.0709496647, 0.0708383193", \
                    "0.0704712978, 0.0705644148, 0.0707047273, 0.0708365484, 0.0708057805, 0.0706011796, 0.0704995942", \
                    "0.0701268060, 0.0701980030, 0.0703199155, 0.0704603766, 0.0704987287, 0.0704216479, 0.0703079024", \
                    "0.0698845389, 0.0699378159, 0.0700432484, 0.0701845095, 0.0702515016, 0.0701795407, 0.0700741153", \
                    "0.0698705563, 0.0699132734, 0.0700046259, 0.0701492469, 0.0702544791, 0.0702778782, 0.0702127728");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0487671461, 0.0488415111, 0.0489783676, 0.0491745087, 0.0493524768, 0.0493136039, 0.0499546425", \
                    "0.0486964251, 0.0487634301, 0.0488974066, 0.0490687477, 0.0492137558, 0.0493456029, 0.0498442415", \
                    "0.0485658629, 0.0486378279, 0.0487639644, 0.0489333855, 0.0490889536, 0.0493200007, 0.0496906393", \
                    "0.0484180178, 0.0484815028, 0.0486010793, 0.0487593004, 0.0489663885, 0.0491439956, 0.0495146342", \
                    "0.0482776860, 0.0483376510, 0.0484449075, 0.0486013686, 0.0487929367, 0.0490063839, 0.0493578224", \
                    "0.0481874189, 0.0482329839, 0.0483240804, 0.0484727015, 0.0486714696, 0.0488975567, 0.0492377953", \
                    "0.0482918363, 0.0483306814, 0.0484118579, 0.0485563189, 0.0487549271, 0.0489518942, 0.0492985328");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 1.0307720000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.2064127000, 0.2114884000, 0.2231766000, 0.2489747000, 0.3071962000, 0.4481304000, 0.8019450000", \
                    "0.2119797000, 0.2170530000, 0.2287646000, 0.2546692000, 0.3126188000, 0.4527262000, 0.8065176000", \
                    "0.2248714000, 0.2299421000, 0.2416589000, 0.2676179000, 0.3258234000, 0.4662479000, 0.8200311000", \
                    "0.2548546000, 0.2599157000, 0.2716222000, 0.2975991000, 0.3559725000, 0.4966286000, 0.8504078000", \
                    "0.3158415000, 0.3208905000, 0.3325765000, 0.3585894000, 0.4171997000, 0.5583182000, 0.9121014000", \
                    "0.4114879000, 0.4165411000, 0.4282470000, 0.4543258000, 0.5130692000, 0.6541971000, 1.0080330000", \
                    "0.5498040000, 0.5548942000, 0.5666604000, 0.5929303000, 0.6519940000, 0.7933819000, 1.1472940000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.9598316000, 0.9659685000, 0.9798170000, 1.0100140000, 1.0791010000, 1.2494510000, 1.6739850000", \
                    "0.9657225000, 0.9718364000, 0.9856770000, 1.0160380000, 1.0850030000, 1.2542900000, 1.6795750000", \
                    "0.9798377000, 0.9859082000, 0.9997127000, 1.0301180000, 1.0995130000, 1.2687500000, 1.6940090000", \
                    "1.0135570000, 1.0195800000, 1.0333290000, 1.0637550000, 1.1334150000, 1.3032610000, 1.7285270000", \
                    "1.0898870000, 1.0958800000, 1.1096010000, 1.1400160000, 1.2097000000, 1.3794550000, 1.8046860000", \
                    "1.2253830000, 1.2313700000, 1.2450780000, 1.2754930000, 1.3451600000, 1.5148620000, 1.9401520000", \
                    "1.4767060000, 1.4826940000, 1.4963810000, 1.5267520000, 1.5963700000, 1.7660300000, 2.1911930000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0411127000, 0.0456300500, 0.0568519700, 0.0848910400, 0.1567233000, 0.3434089000, 0.8207537000", \
                    "0.0411001000, 0.0456237700, 0.0568494500, 0.0848825000, 0.1568180000, 0.3434384000, 0.8208034000", \
                    "0.0411056600, 0.0456278700, 0.0568580400, 0.0849096700, 0.1568222000, 0.3432786000, 0.8208249000", \
                    "0.0411028400, 0.0456278000, 0.0568607600, 0.0849213500, 0.1567336000, 0.3434371000, 0.8208132000", \
                    "0.0411697300, 0.0456940600, 0.0569065200, 0.0849642300, 0.1567869000, 0.3433155000, 0.8208305000", \
                    "0.0415440300, 0.0460491500, 0.0572647400, 0.0852242000, 0.1567920000, 0.3435267000, 0.8208013000", \
                    "0.0424497400, 0.0469343700, 0.0580821100, 0.0858879900, 0.1574164000, 0.3434530000, 0.8208615000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0522702200, 0.0573895600, 0.0705000800, 0.1044975000, 0.1946474000, 0.4301589000, 1.0307050000", \
                    "0.0522458500, 0.0574047000, 0.0704884700, 0.1045088000, 0.1945907000, 0.4302245000, 1.0307720000", \
                    "0.0522703800, 0.0573893400, 0.0704888700, 0.1045070000, 0.1945173000, 0.4301447000, 1.0307040000", \
                    "0.0522701700, 0.0573921000, 0.0705048200, 0.1044518000, 0.1944887000, 0.4302074000, 1.0307250000", \
                    "0.0522482100, 0.0574047600, 0.0705024200, 0.1045112000, 0.1946105000, 0.4301958000, 1.0307000000", \
                    "0.0522636100, 0.0573965500, 0.0705032100, 0.1044713000, 0.1945865000, 0.4301893000, 1.0307710000", \
                    "0.0522692900, 0.0574220400, 0.0705129300, 0.1044953000, 0.1945814000, 0.4302328000, 1.0307680000");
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
                    values("0.0766833061, 0.0769297031, 0.0771583356, 0.0773567167, 0.0774117088, 0.0771210279, 0.0772903225", \
                    "0.0766372251, 0.0768599421, 0.0770765746, 0.0772501557, 0.0772718678, 0.0771309469, 0.0771680815", \
                    "0.0765517829, 0.0767500199, 0.0769445724, 0.0771154335, 0.0771481856, 0.0770955847, 0.0770157593", \
                    "0.0764732178, 0.0766149748, 0.0767813673, 0.0769408684, 0.0770283405, 0.0769448596, 0.0768739942", \
                    "0.0763991260, 0.0764888830, 0.0766239155, 0.0767821366, 0.0768566487, 0.0767994079, 0.0767307824", \
                    "0.0763242189, 0.0763842159, 0.0765005284, 0.0766542695, 0.0767388616, 0.0767262607, 0.0766571553", \
                    "0.0764118363, 0.0764681534, 0.0765780659, 0.0767332469, 0.0768344791, 0.0767967582, 0.0767338928");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0430324261, 0.0430987911, 0.0431967676, 0.0433674687, 0.0435713568, 0.0438848039, 0.0442490425", \
                    "0.0429057051, 0.0429707901, 0.0430780466, 0.0432042677, 0.0434182358, 0.0436560029, 0.0440218415", \
                    "0.0426813829, 0.0427435879, 0.0428479644, 0.0429925855, 0.0431612736, 0.0432720007, 0.0436394393", \
                    "0.0423400978, 0.0423970228, 0.0424940393, 0.0426396204, 0.0427947085, 0.0429311956, 0.0432970342", \
                    "0.0419903260, 0.0420376510, 0.0421250675, 0.0422690486, 0.0424721367, 0.0427199839, 0.0430794224", \
                    "0.0417494989, 0.0417869039, 0.0418632804, 0.0420013415, 0.0421945096, 0.0423951567, 0.0427401953", \
                    "0.0417390363, 0.0417730814, 0.0418452979, 0.0419803189, 0.0421587671, 0.0423422942, 0.0426633328");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 1.0404780000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.3081602000, 0.3131044000, 0.3244372000, 0.3496116000, 0.4073260000, 0.5490697000, 0.9024499000", \
                    "0.3140828000, 0.3189872000, 0.3302979000, 0.3556326000, 0.4132353000, 0.5539344000, 0.9080432000", \
                    "0.3282539000, 0.3330893000, 0.3443367000, 0.3697124000, 0.4277588000, 0.5683706000, 0.9224936000", \
                    "0.3620494000, 0.3668027000, 0.3779606000, 0.4033395000, 0.4616613000, 0.6029132000, 0.9570296000", \
                    "0.4384357000, 0.4431333000, 0.4542380000, 0.4796102000, 0.5379365000, 0.6791570000, 1.0332730000", \
                    "0.5739527000, 0.5786392000, 0.5897238000, 0.6150898000, 0.6734465000, 0.8147019000, 1.1689270000", \
                    "0.7909166000, 0.7955983000, 0.8066779000, 0.8320252000, 0.8903919000, 1.0317190000, 1.3859930000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.8657165000, 0.8712277000, 0.8841776000, 0.9137352000, 0.9829838000, 1.1529460000, 1.5784600000", \
                    "0.8712794000, 0.8767970000, 0.8897651000, 0.9194341000, 0.9883798000, 1.1575170000, 1.5830230000", \
                    "0.8841565000, 0.8896722000, 0.9026521000, 0.9323719000, 1.0015750000, 1.1710370000, 1.5965550000", \
                    "0.9141028000, 0.9196195000, 0.9326023000, 0.9623504000, 1.0317310000, 1.2013940000, 1.6269030000", \
                    "0.9751011000, 0.9806152000, 0.9935961000, 1.0233600000, 1.0928750000, 1.2629020000, 1.6883900000", \
                    "1.0711200000, 1.0766340000, 1.0896280000, 1.1193810000, 1.1888550000, 1.3586620000, 1.7840870000", \
                    "1.2101960000, 1.2157120000, 1.2286340000, 1.2583740000, 1.3278070000, 1.4976340000, 1.9229780000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0480845700, 0.0525064900, 0.0636701100, 0.0918148800, 0.1642011000, 0.3516065000, 0.8297224000", \
                    "0.0480716500, 0.0525210400, 0.0636548600, 0.0918356700, 0.1640698000, 0.3515361000, 0.8298201000", \
                    "0.0480860600, 0.0525077400, 0.0636545200, 0.0918318700, 0.1641493000, 0.3515718000, 0.8297219000", \
                    "0.0480867900, 0.0525066600, 0.0636627300, 0.0918238400, 0.1641700000, 0.3514793000, 0.8297696000", \
                    "0.0480711900, 0.0525271300, 0.0636843000, 0.0918511400, 0.1642248000, 0.3515136000, 0.8297411000", \
                    "0.0481493400, 0.0525815100, 0.0637391400, 0.0918991900, 0.1642651000, 0.3516180000, 0.8298259000", \
                    "0.0480886800, 0.0525369200, 0.0636867700, 0.0918236700, 0.1640974000, 0.3514239000, 0.8297535000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0601205300, 0.0653059000, 0.0785910800, 0.1130882000, 0.2037655000, 0.4397976000, 1.0404430000", \
                    "0.0601028200, 0.0653100200, 0.0785862800, 0.1130841000, 0.2038766000, 0.4397495000, 1.0404110000", \
                    "0.0601100800, 0.0653058500, 0.0785926000, 0.1130902000, 0.2038828000, 0.4397549000, 1.0404700000", \
                    "0.0601041100, 0.0653095300, 0.0785922800, 0.1130794000, 0.2037734000, 0.4397284000, 1.0404240000", \
                    "0.0601114800, 0.0653049600, 0.0785936900, 0.1130355000, 0.2038240000, 0.4397297000, 1.0404670000", \
                    "0.0601177700, 0.0653097300, 0.0785919500, 0.1130521000, 0.2038198000, 0.4397809000, 1.0404280000", \
                    "0.0601090400, 0.0653114700, 0.0786040300, 0.1130884000, 0.2038738000, 0.4397870000, 1.0404780000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__conb_1") {
        area : 5.0048000000;
        cell_footprint : "conb";
        cell_leakage_power : 0.0000000874;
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
