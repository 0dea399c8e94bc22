library ("udon_sc_hd_clocking__ss_n40C_1v60") {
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

    cell ("udon_sc_hd__clkbuf_16") {
        leakage_power () {
            value : 0.0476635200;
            when : "A";
        }
        leakage_power () {
            value : 0.0516123200;
            when : "!A";
        }
        area : 25.0240000000;
        cell_footprint : "udon_sc_hd__clkbuf";
        cell_leakage_power : 0.0496379200;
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
            capacitance : 0.0076270312;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0076264375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0076276250;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0691703415, 0.0694207410, 0.0701919394, 0.0722068128, 0.0746447063, 0.0757690150, 0.0760750415", \
                    "0.0690332204, 0.0692666600, 0.0700367383, 0.0720584917, 0.0744979852, 0.0755883739, 0.0758494404", \
                    "0.0687932179, 0.0690181775, 0.0697855358, 0.0718008892, 0.0743250227, 0.0751341314, 0.0755012779", \
                    "0.0684544922, 0.0686770517, 0.0694352901, 0.0713740035, 0.0739285370, 0.0749787657, 0.0752278321", \
                    "0.0680362389, 0.0682400785, 0.0689162369, 0.0705949503, 0.0730795638, 0.0745819525, 0.0749425389", \
                    "0.0671853284, 0.0673488480, 0.0678938064, 0.0692925198, 0.0717300933, 0.0738371220, 0.0745767484", \
                    "0.0664225382, 0.0665500578, 0.0669871761, 0.0681399695, 0.0703282625, 0.0728799312, 0.0742126782");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0520402615, 0.0522165490, 0.0527832994, 0.0542743328, 0.0563953623, 0.0577456550, 0.0579990415", \
                    "0.0519383404, 0.0521141480, 0.0526784983, 0.0541596117, 0.0562737612, 0.0572160539, 0.0572950404", \
                    "0.0517439379, 0.0519203855, 0.0524839358, 0.0539136892, 0.0560337587, 0.0566656514, 0.0568470379", \
                    "0.0514052122, 0.0515706197, 0.0520778501, 0.0532805635, 0.0552801530, 0.0570320457, 0.0574870321", \
                    "0.0506728789, 0.0508064465, 0.0512163969, 0.0522013503, 0.0540049398, 0.0554272325, 0.0561750189", \
                    "0.0499219684, 0.0500345760, 0.0503760464, 0.0511814798, 0.0527313093, 0.0546976020, 0.0557589884", \
                    "0.0492657382, 0.0493609058, 0.0496479761, 0.0503332495, 0.0516064385, 0.0535151312, 0.0550069182");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 3.1323570000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1879831000, 0.1900168000, 0.1973351000, 0.2199939000, 0.2842185000, 0.4978243000, 1.3356340000", \
                    "0.1951299000, 0.1971583000, 0.2044730000, 0.2271518000, 0.2914711000, 0.5042212000, 1.3418690000", \
                    "0.2124920000, 0.2145230000, 0.2218257000, 0.2444926000, 0.3089161000, 0.5215058000, 1.3590320000", \
                    "0.2533968000, 0.2554247000, 0.2627128000, 0.2853371000, 0.3498191000, 0.5630060000, 1.4007240000", \
                    "0.3490337000, 0.3510503000, 0.3582962000, 0.3808219000, 0.4453271000, 0.6589590000, 1.4968030000", \
                    "0.5707195000, 0.5727374000, 0.5799845000, 0.6025250000, 0.6671754000, 0.8811695000, 1.7191340000", \
                    "1.0314320000, 1.0339890000, 1.0430570000, 1.0698990000, 1.1396790000, 1.3555560000, 2.1930020000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.1310631000, 0.1336500000, 0.1431256000, 0.1751528000, 0.2857122000, 0.7140627000, 2.4267340000", \
                    "0.1369525000, 0.1395388000, 0.1490143000, 0.1810432000, 0.2918692000, 0.7193703000, 2.4311200000", \
                    "0.1510249000, 0.1536121000, 0.1630851000, 0.1950721000, 0.3059741000, 0.7336752000, 2.4463130000", \
                    "0.1839751000, 0.1865503000, 0.1959714000, 0.2277771000, 0.3386064000, 0.7671776000, 2.4797210000", \
                    "0.2596337000, 0.2622016000, 0.2716044000, 0.3033426000, 0.4141099000, 0.8432078000, 2.5560230000", \
                    "0.4005803000, 0.4033840000, 0.4135405000, 0.4467527000, 0.5584388000, 0.9874526000, 2.7005220000", \
                    "0.6422483000, 0.6456070000, 0.6574756000, 0.6940333000, 0.8079040000, 1.2371980000, 2.9497220000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0356958300, 0.0368855200, 0.0414784000, 0.0586876700, 0.1231245000, 0.3899018000, 1.4954720000", \
                    "0.0356954900, 0.0368865200, 0.0414786300, 0.0586893900, 0.1231057000, 0.3900541000, 1.4954760000", \
                    "0.0357035000, 0.0368843300, 0.0414859500, 0.0586821100, 0.1231184000, 0.3899401000, 1.4954600000", \
                    "0.0357042100, 0.0368832500, 0.0414859600, 0.0587049200, 0.1231292000, 0.3899326000, 1.4954750000", \
                    "0.0357243400, 0.0369223800, 0.0415431500, 0.0588149500, 0.1231898000, 0.3899468000, 1.4954570000", \
                    "0.0363248900, 0.0375048700, 0.0421135200, 0.0592958900, 0.1233800000, 0.3900777000, 1.4954700000", \
                    "0.0524889800, 0.0536804900, 0.0582045500, 0.0740427100, 0.1330624000, 0.3922392000, 1.4954780000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0359852200, 0.0382031100, 0.0470334600, 0.0817191100, 0.2236156000, 0.8036655000, 3.1323410000", \
                    "0.0359976000, 0.0382285700, 0.0470442800, 0.0817291000, 0.2236088000, 0.8036368000, 3.1323570000", \
                    "0.0359829000, 0.0382003400, 0.0470314500, 0.0817363000, 0.2236104000, 0.8037049000, 3.1323430000", \
                    "0.0359790200, 0.0382161600, 0.0470477900, 0.0817719100, 0.2236163000, 0.8036694000, 3.1323570000", \
                    "0.0363330000, 0.0385586600, 0.0473391200, 0.0819512000, 0.2236568000, 0.8036608000, 3.1323550000", \
                    "0.0424413000, 0.0445548500, 0.0529764000, 0.0863216900, 0.2252487000, 0.8037132000, 3.1323560000", \
                    "0.0567077700, 0.0586184300, 0.0662242300, 0.0969139300, 0.2303489000, 0.8053340000, 3.1323520000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkinv_16") {
        leakage_power () {
            value : 0.0650291200;
            when : "A";
        }
        leakage_power () {
            value : 0.0563425600;
            when : "!A";
        }
        area : 30.0288000000;
        cell_footprint : "udon_sc_hd__clkinv";
        cell_leakage_power : 0.0606858400;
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
            capacitance : 0.0419718750;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0419653750;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0419783750;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("-0.0178178316, -0.0174039121, -0.0161611941, -0.0141073942, -0.0125143226, -0.0116708525, -0.0113063337", \
                    "-0.0200239129, -0.0195983134, -0.0182200754, -0.0154909155, -0.0133920199, -0.0118913658, -0.0117493590", \
                    "-0.0224648759, -0.0220909564, -0.0208397585, -0.0177791265, -0.0142876869, -0.0119596409, -0.0117391540", \
                    "-0.0246508029, -0.0243903235, -0.0234594455, -0.0208040935, -0.0163462059, -0.0132630079, -0.0122217210", \
                    "-0.0263050591, -0.0261322596, -0.0254980216, -0.0235986697, -0.0194142221, -0.0148279681, -0.0126944732", \
                    "-0.0275545364, -0.0274343769, -0.0269871789, -0.0256551870, -0.0225913794, -0.0174283093, -0.0137003505", \
                    "-0.0285263223, -0.0284373634, -0.0281125677, -0.0271417012, -0.0249817345, -0.0207539952, -0.0155893804");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0896410484, 0.0902075759, 0.0917125659, 0.0946056778, 0.0972161414, 0.0974880755, 0.0987512343", \
                    "0.0886383271, 0.0889933346, 0.0900655246, 0.0927128765, 0.0958065401, 0.0974048742, 0.0983832330", \
                    "0.0879018441, 0.0881162116, 0.0887988015, 0.0907144735, 0.0941121371, 0.0948528711, 0.0982392300", \
                    "0.0874082371, 0.0875558845, 0.0880250345, 0.0892824665, 0.0920257301, 0.0947200641, 0.0967512230", \
                    "0.0868799009, 0.0869941084, 0.0873571784, 0.0882824503, 0.0901649139, 0.0932960479, 0.0964472068", \
                    "0.0863417836, 0.0864268711, 0.0867182611, 0.0874360130, 0.0888240766, 0.0912656107, 0.0951511695", \
                    "0.0858373577, 0.0859107646, 0.0861333523, 0.0867126988, 0.0878399615, 0.0895775248, 0.0929590836");
                }
            }
            max_capacitance : 2.0800000000;
            max_transition : 1.9891280000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0236731600, 0.0243110900, 0.0267205200, 0.0355066000, 0.0687896100, 0.2008308000, 0.7321787000", \
                    "0.0285973700, 0.0292478700, 0.0317196100, 0.0407073100, 0.0741931500, 0.2055326000, 0.7367670000", \
                    "0.0412823500, 0.0420785300, 0.0449793800, 0.0543393100, 0.0882962400, 0.2204672000, 0.7514832000", \
                    "0.0633240800, 0.0645865800, 0.0692212500, 0.0837686000, 0.1213752000, 0.2543125000, 0.7853008000", \
                    "0.1004672000, 0.1025317000, 0.1100846000, 0.1335739000, 0.1918799000, 0.3311488000, 0.8621249000", \
                    "0.1616687000, 0.1652239000, 0.1781295000, 0.2174516000, 0.3120791000, 0.5072263000, 1.0389840000", \
                    "0.2567531000, 0.2632872000, 0.2867639000, 0.3562438000, 0.5153440000, 0.8293019000, 1.4484920000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0362505100, 0.0375868200, 0.0426995800, 0.0613788000, 0.1308844000, 0.4030359000, 1.4920860000", \
                    "0.0427649300, 0.0440415600, 0.0490172800, 0.0676850100, 0.1375774000, 0.4096618000, 1.4986060000", \
                    "0.0602027200, 0.0614348300, 0.0662606200, 0.0846522300, 0.1547686000, 0.4270456000, 1.5160720000", \
                    "0.1012435000, 0.1026472000, 0.1076176000, 0.1256946000, 0.1954339000, 0.4686746000, 1.5583650000", \
                    "0.1815435000, 0.1839374000, 0.1926224000, 0.2191616000, 0.2908341000, 0.5642006000, 1.6545170000", \
                    "0.3372836000, 0.3414896000, 0.3566652000, 0.4023414000, 0.5094654000, 0.7853589000, 1.8758370000", \
                    "0.6426727000, 0.6503877000, 0.6780561000, 0.7596428000, 0.9441111000, 1.2974720000, 2.3867830000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0106300300, 0.0113545700, 0.0140050600, 0.0248026300, 0.0686422900, 0.2435079000, 0.9412705000", \
                    "0.0107683000, 0.0114745600, 0.0141250600, 0.0248890100, 0.0687435200, 0.2436804000, 0.9412850000", \
                    "0.0141409200, 0.0146023300, 0.0166437500, 0.0259179000, 0.0688874200, 0.2436673000, 0.9412408000", \
                    "0.0242483900, 0.0250138400, 0.0278802900, 0.0371873200, 0.0718454800, 0.2437465000, 0.9412729000", \
                    "0.0427061500, 0.0438881800, 0.0482406800, 0.0621820100, 0.0985302100, 0.2456450000, 0.9412627000", \
                    "0.0784034900, 0.0802129900, 0.0868864800, 0.1079735000, 0.1619310000, 0.2908459000, 0.9412754000", \
                    "0.1518277000, 0.1546167000, 0.1647660000, 0.1962914000, 0.2764765000, 0.4548689000, 0.9845605000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020052000, 0.0080415000, 0.0322490000, 0.1293299000, 0.5186580000, 2.0800000000");
                    values("0.0215460300, 0.0230204900, 0.0289137500, 0.0524488900, 0.1451903000, 0.5135534000, 1.9891220000", \
                    "0.0217964600, 0.0232684600, 0.0291569600, 0.0526140000, 0.1452204000, 0.5135513000, 1.9891070000", \
                    "0.0221571500, 0.0236059800, 0.0294331500, 0.0527747300, 0.1452540000, 0.5134717000, 1.9891050000", \
                    "0.0275132200, 0.0285599600, 0.0330439900, 0.0535020200, 0.1452185000, 0.5134871000, 1.9891230000", \
                    "0.0480357200, 0.0493833300, 0.0544026800, 0.0703074000, 0.1470777000, 0.5134870000, 1.9891280000", \
                    "0.0869632400, 0.0890520400, 0.0967337000, 0.1208577000, 0.1842519000, 0.5135093000, 1.9891140000", \
                    "0.1653713000, 0.1685857000, 0.1803992000, 0.2173022000, 0.3088101000, 0.5645107000, 1.9891240000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__clkgen2ph_1") {
        leakage_power () {
            value : 0.0281700800;
            when : "CLK";
        }
        leakage_power () {
            value : 0.0277876800;
            when : "!CLK";
        }
        area : 31.2800000000;
        cell_footprint : "udon_sc_hd__clkgen2ph";
        cell_leakage_power : 0.0279788800;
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
            capacitance : 0.0037850406;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0037797125;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037903687;
        }
        pin ("PHI1") {
            direction : "output";
            function : "(!CLK)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0689988458, 0.0695201240, 0.0698685992, 0.0699885872, 0.0699599169, 0.0697790404, 0.0695337270", \
                    "0.0689849252, 0.0694713234, 0.0698044386, 0.0699101866, 0.0698519163, 0.0695547198, 0.0693418864", \
                    "0.0689502038, 0.0693649220, 0.0696572372, 0.0697460252, 0.0696640749, 0.0692462384, 0.0690927650", \
                    "0.0688876406, 0.0691797987, 0.0694033140, 0.0694836220, 0.0693602317, 0.0691068751, 0.0689151618", \
                    "0.0688359531, 0.0689700313, 0.0691045865, 0.0691933745, 0.0691461442, 0.0690545477, 0.0688129143", \
                    "0.0686800960, 0.0687295341, 0.0688148093, 0.0689000773, 0.0688914071, 0.0687497305, 0.0684904971", \
                    "0.0683989364, 0.0684387745, 0.0685158897, 0.0686144377, 0.0686454474, 0.0685100109, 0.0683435775");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0471655658, 0.0469176920, 0.0468820712, 0.0470521392, 0.0471944449, 0.0470848964, 0.0476348470", \
                    "0.0470689252, 0.0468359314, 0.0468231906, 0.0469513386, 0.0470403643, 0.0471264958, 0.0474380464", \
                    "0.0468863638, 0.0467087300, 0.0467126292, 0.0468377372, 0.0469298029, 0.0470640944, 0.0472428450", \
                    "0.0466438006, 0.0465506467, 0.0465926260, 0.0467105340, 0.0468557197, 0.0468816911, 0.0470604418", \
                    "0.0463652331, 0.0463899993, 0.0464785385, 0.0465982065, 0.0467592322, 0.0468640837, 0.0470988343", \
                    "0.0462044160, 0.0462656621, 0.0463569213, 0.0464693893, 0.0465905751, 0.0466928665, 0.0469276171", \
                    "0.0461146164, 0.0461461025, 0.0462044017, 0.0463083897, 0.0464542154, 0.0466016269, 0.0467819775");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 1.3548920000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.2202832000, 0.2248270000, 0.2351891000, 0.2576438000, 0.3075816000, 0.4259216000, 0.7242341000", \
                    "0.2264375000, 0.2309785000, 0.2413681000, 0.2639724000, 0.3134016000, 0.4314647000, 0.7297663000", \
                    "0.2405137000, 0.2450490000, 0.2554319000, 0.2780877000, 0.3279074000, 0.4465818000, 0.7448737000", \
                    "0.2733349000, 0.2778524000, 0.2882166000, 0.3109026000, 0.3610201000, 0.4800043000, 0.7783012000", \
                    "0.3419473000, 0.3464542000, 0.3567898000, 0.3795204000, 0.4297813000, 0.5487091000, 0.8470083000", \
                    "0.4611511000, 0.4656545000, 0.4760013000, 0.4987520000, 0.5490992000, 0.6683369000, 0.9666144000", \
                    "0.6663929000, 0.6709032000, 0.6812730000, 0.7041073000, 0.7546085000, 0.8739339000, 1.1722100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("1.0774950000, 1.0843850000, 1.1004860000, 1.1382730000, 1.2302320000, 1.4629630000, 2.0440950000", \
                    "1.0845810000, 1.0914260000, 1.1075020000, 1.1453860000, 1.2376750000, 1.4686050000, 2.0509290000", \
                    "1.1016730000, 1.1084440000, 1.1244610000, 1.1624080000, 1.2549400000, 1.4858500000, 2.0681490000", \
                    "1.1425260000, 1.1492230000, 1.1651640000, 1.2031210000, 1.2959870000, 1.5273770000, 2.1096850000", \
                    "1.2384990000, 1.2451590000, 1.2610570000, 1.2990300000, 1.3921040000, 1.6239230000, 2.2061880000", \
                    "1.4548240000, 1.4614760000, 1.4773680000, 1.5153620000, 1.6084320000, 1.8403650000, 2.4226630000", \
                    "1.8836690000, 1.8903220000, 1.9062140000, 1.9441570000, 2.0370960000, 2.2685830000, 2.8508660000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0382832800, 0.0420504400, 0.0513990900, 0.0744875500, 0.1327040000, 0.2851833000, 0.6779686000", \
                    "0.0382791500, 0.0420635900, 0.0513951000, 0.0744955100, 0.1328909000, 0.2851486000, 0.6779736000", \
                    "0.0382769700, 0.0420424700, 0.0513978400, 0.0744985400, 0.1329381000, 0.2850890000, 0.6780227000", \
                    "0.0382849000, 0.0420696600, 0.0513983500, 0.0744560200, 0.1329326000, 0.2849594000, 0.6780268000", \
                    "0.0383077000, 0.0421011800, 0.0514409000, 0.0744559000, 0.1327673000, 0.2851655000, 0.6779598000", \
                    "0.0385386400, 0.0423198500, 0.0516525300, 0.0746300400, 0.1329942000, 0.2852302000, 0.6779966000", \
                    "0.0388613800, 0.0426462800, 0.0519795500, 0.0749403900, 0.1332074000, 0.2852281000, 0.6780393000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0550876400, 0.0621990100, 0.0804552600, 0.1277635000, 0.2503498000, 0.5630858000, 1.3548810000", \
                    "0.0550873500, 0.0622003600, 0.0804595500, 0.1277600000, 0.2503941000, 0.5631443000, 1.3548500000", \
                    "0.0550872200, 0.0621996400, 0.0804609900, 0.1277525000, 0.2503152000, 0.5630578000, 1.3548890000", \
                    "0.0550883200, 0.0622145700, 0.0804542200, 0.1277327000, 0.2503951000, 0.5631007000, 1.3548700000", \
                    "0.0550877300, 0.0622037100, 0.0804571600, 0.1277513000, 0.2503975000, 0.5631182000, 1.3548500000", \
                    "0.0550890500, 0.0622145200, 0.0804498800, 0.1277631000, 0.2503274000, 0.5631126000, 1.3548910000", \
                    "0.0550841300, 0.0622025900, 0.0804524100, 0.1277426000, 0.2503661000, 0.5631064000, 1.3548920000");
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
                    values("0.0710457258, 0.0735666840, 0.0749842792, 0.0752393072, 0.0752365569, 0.0748825604, 0.0750196470", \
                    "0.0712135652, 0.0735882834, 0.0749316386, 0.0751385066, 0.0750899963, 0.0748995198, 0.0747934064", \
                    "0.0715511638, 0.0736614020, 0.0748333972, 0.0750239452, 0.0749877549, 0.0748291184, 0.0746105250", \
                    "0.0722258806, 0.0738436387, 0.0747338740, 0.0748964220, 0.0749106317, 0.0747223951, 0.0745566018", \
                    "0.0732449131, 0.0741394713, 0.0746471465, 0.0747840945, 0.0748075842, 0.0746739077, 0.0744874743", \
                    "0.0741344960, 0.0743623341, 0.0745445693, 0.0746547973, 0.0746542871, 0.0745249305, 0.0743900171", \
                    "0.0742640564, 0.0743114145, 0.0743955697, 0.0744944377, 0.0745099274, 0.0744228109, 0.0742798975");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0414735658, 0.0415458520, 0.0416473512, 0.0417780592, 0.0419696449, 0.0421440964, 0.0423100470", \
                    "0.0414087652, 0.0414794514, 0.0415825506, 0.0417004586, 0.0418675643, 0.0419424958, 0.0421116464", \
                    "0.0412670038, 0.0413338500, 0.0414308692, 0.0415358172, 0.0416845229, 0.0416240944, 0.0417900450", \
                    "0.0410254006, 0.0410844067, 0.0411734260, 0.0412751740, 0.0413661197, 0.0414176911, 0.0415836418", \
                    "0.0407687531, 0.0408139993, 0.0408868585, 0.0409921265, 0.0411355522, 0.0413696837, 0.0415340343", \
                    "0.0405269760, 0.0405563821, 0.0406145213, 0.0407084293, 0.0408553751, 0.0410000665, 0.0411580171", \
                    "0.0402662964, 0.0402909025, 0.0403439217, 0.0404367097, 0.0405694154, 0.0407008269, 0.0408443775");
                }
            }
            max_capacitance : 0.1300000000;
            max_transition : 1.3675550000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.3492153000, 0.3536876000, 0.3637160000, 0.3855680000, 0.4344297000, 0.5548014000, 0.8519794000", \
                    "0.3563199000, 0.3607406000, 0.3707316000, 0.3926863000, 0.4418430000, 0.5604183000, 0.8589746000", \
                    "0.3734590000, 0.3777816000, 0.3876921000, 0.4096991000, 0.4591340000, 0.5776127000, 0.8761576000", \
                    "0.4143836000, 0.4185988000, 0.4283953000, 0.4504124000, 0.5001689000, 0.6192756000, 0.9178269000", \
                    "0.5104120000, 0.5145618000, 0.5242970000, 0.5463197000, 0.5962948000, 0.7158643000, 1.0143960000", \
                    "0.7267603000, 0.7308933000, 0.7406163000, 0.7626588000, 0.8126561000, 0.9321045000, 1.2307290000", \
                    "1.1547680000, 1.1588980000, 1.1686110000, 1.1906060000, 1.2405430000, 1.3597380000, 1.6584510000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.9600800000, 0.9664303000, 0.9819218000, 1.0194090000, 1.1122000000, 1.3433710000, 1.9258890000", \
                    "0.9662313000, 0.9725841000, 0.9881025000, 1.0257310000, 1.1180040000, 1.3487430000, 1.9312880000", \
                    "0.9802768000, 0.9866264000, 1.0021460000, 1.0398340000, 1.1325010000, 1.3639140000, 1.9464400000", \
                    "1.0130250000, 1.0193740000, 1.0349030000, 1.0726280000, 1.1656030000, 1.3971810000, 1.9797180000", \
                    "1.0816540000, 1.0880000000, 1.1035150000, 1.1412690000, 1.2343210000, 1.4659390000, 2.0484700000", \
                    "1.2011190000, 1.2074640000, 1.2229820000, 1.2607010000, 1.3537500000, 1.5856680000, 2.1681510000", \
                    "1.4070890000, 1.4134390000, 1.4289490000, 1.4666480000, 1.5595030000, 1.7912720000, 2.3736690000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0445309200, 0.0481960500, 0.0574055100, 0.0804394800, 0.1391895000, 0.2920016000, 0.6856312000", \
                    "0.0445266000, 0.0481910000, 0.0573916500, 0.0804035100, 0.1390861000, 0.2921380000, 0.6856202000", \
                    "0.0445245500, 0.0481909000, 0.0573969900, 0.0804261600, 0.1391774000, 0.2919604000, 0.6856626000", \
                    "0.0445313400, 0.0482082300, 0.0573814300, 0.0803961000, 0.1390765000, 0.2920307000, 0.6856562000", \
                    "0.0445245000, 0.0481972500, 0.0574066200, 0.0804253700, 0.1390488000, 0.2920726000, 0.6856392000", \
                    "0.0445381000, 0.0482149800, 0.0574099800, 0.0804433100, 0.1391999000, 0.2920713000, 0.6856416000", \
                    "0.0445603900, 0.0482357600, 0.0574142900, 0.0804580600, 0.1391993000, 0.2921058000, 0.6856545000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012632000, 0.0031913000, 0.0080623000, 0.0203682000, 0.0514574000, 0.1300000000");
                    values("0.0661570000, 0.0734124100, 0.0919553100, 0.1397498000, 0.2626554000, 0.5755619000, 1.3675320000", \
                    "0.0661675700, 0.0734136300, 0.0919622400, 0.1397374000, 0.2627349000, 0.5755543000, 1.3675510000", \
                    "0.0661536900, 0.0734164000, 0.0919623500, 0.1397389000, 0.2627482000, 0.5755144000, 1.3675150000", \
                    "0.0661677500, 0.0734138400, 0.0919606000, 0.1397481000, 0.2627469000, 0.5754671000, 1.3675430000", \
                    "0.0661628500, 0.0734188700, 0.0919500100, 0.1397559000, 0.2626942000, 0.5755592000, 1.3675550000", \
                    "0.0661674500, 0.0734157400, 0.0919499100, 0.1397417000, 0.2627176000, 0.5755543000, 1.3675220000", \
                    "0.0661691900, 0.0734159000, 0.0919612500, 0.1397624000, 0.2627458000, 0.5755390000, 1.3675080000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("udon_sc_hd__conb_1") {
        area : 5.0048000000;
        cell_footprint : "conb";
        cell_leakage_power : 0.0000000958;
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
