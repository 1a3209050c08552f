library ("uvmon__ss_100C_1v60") {
    /* Written by python3 -m uvmon.characterise from the extracted netlists, at ss_100C_1v60 */
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_operating_conditions : "ss_100C_1v60";
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.6000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VNB", 0.0000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("uvmon_inv_1") {
        area : 3.7536000000;
        leakage_power () {
            value : 0.0016899200;
            when : "!A";
        }
        leakage_power () {
            value : 2.3567520000;
            when : "A";
        }
        cell_leakage_power : 2.3567520000;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0025235937;
            rise_capacitance : 0.0025231375;
            fall_capacitance : 0.0025240500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 2.0620900000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0196132000, 0.0249662000, 0.0389194000, 0.0760415000, 0.1713510000, 0.4354710000, 1.1232900000", \
                    "0.0247241000, 0.0300441000, 0.0441130000, 0.0813831000, 0.1767850000, 0.4409450000, 1.1287900000", \
                    "0.0353825000, 0.0422212000, 0.0564547000, 0.0938290000, 0.1893580000, 0.4535920000, 1.1414700000", \
                    "0.0485764000, 0.0598521000, 0.0820028000, 0.1220030000, 0.2175830000, 0.4818800000, 1.1697900000", \
                    "0.0623662000, 0.0812561000, 0.1186280000, 0.1825470000, 0.2854870000, 0.5496870000, 1.2375300000", \
                    "0.0683356000, 0.0982353000, 0.1593190000, 0.2662700000, 0.4284590000, 0.7072600000, 1.3946400000", \
                    "0.0489105000, 0.0934060000, 0.1871950000, 0.3596150000, 0.6292720000, 1.0508400000, 1.7570600000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0277639000, 0.0354254000, 0.0551813000, 0.1070510000, 0.2396480000, 0.6067870000, 1.5627700000", \
                    "0.0320177000, 0.0397795000, 0.0599205000, 0.1122670000, 0.2451450000, 0.6124160000, 1.5684500000", \
                    "0.0440420000, 0.0515693000, 0.0717222000, 0.1245370000, 0.2578830000, 0.6254120000, 1.5815600000", \
                    "0.0650228000, 0.0765068000, 0.1001640000, 0.1528290000, 0.2865880000, 0.6544950000, 1.6108400000", \
                    "0.0989091000, 0.1170810000, 0.1545090000, 0.2224120000, 0.3561700000, 0.7243190000, 1.6808600000", \
                    "0.1531710000, 0.1813390000, 0.2398820000, 0.3468820000, 0.5196430000, 0.8871250000, 1.8434000000", \
                    "0.2450560000, 0.2874580000, 0.3765630000, 0.5423660000, 0.8133180000, 1.2658700000, 2.2190200000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0151007000, 0.0223624000, 0.0423234000, 0.0967435000, 0.2373050000, 0.6272350000, 1.6428600000", \
                    "0.0152486000, 0.0223782000, 0.0423365000, 0.0967502000, 0.2373070000, 0.6272360000, 1.6428600000", \
                    "0.0222859000, 0.0269075000, 0.0435013000, 0.0967805000, 0.2373210000, 0.6272410000, 1.6428600000", \
                    "0.0367132000, 0.0436779000, 0.0576853000, 0.1006460000, 0.2373570000, 0.6272400000, 1.6428700000", \
                    "0.0633689000, 0.0744227000, 0.0962921000, 0.1360790000, 0.2466150000, 0.6272860000, 1.6429100000", \
                    "0.1079160000, 0.1270250000, 0.1640310000, 0.2261090000, 0.3268240000, 0.6425420000, 1.6430100000", \
                    "0.1843380000, 0.2144580000, 0.2762120000, 0.3820950000, 0.5383420000, 0.8103030000, 1.6644900000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0177047000, 0.0268063000, 0.0518527000, 0.1201810000, 0.2967080000, 0.7864300000, 2.0619900000", \
                    "0.0177395000, 0.0268257000, 0.0518670000, 0.1201840000, 0.2967090000, 0.7864320000, 2.0619900000", \
                    "0.0201353000, 0.0277935000, 0.0518976000, 0.1202200000, 0.2967170000, 0.7864340000, 2.0619900000", \
                    "0.0328407000, 0.0403558000, 0.0583521000, 0.1203950000, 0.2967450000, 0.7864610000, 2.0620000000", \
                    "0.0559596000, 0.0676218000, 0.0913299000, 0.1399090000, 0.2975510000, 0.7865310000, 2.0620400000", \
                    "0.0963562000, 0.1146990000, 0.1516810000, 0.2181730000, 0.3432930000, 0.7870420000, 2.0620900000", \
                    "0.1691210000, 0.1972100000, 0.2547330000, 0.3582610000, 0.5253830000, 0.8770380000, 2.0620800000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0057528462, 0.0058385101, 0.0059195818, 0.0059667170, 0.0059860749, 0.0059935891, 0.0059951739", \
                    "0.0056179502, 0.0057132461, 0.0058347978, 0.0059238370, 0.0059670349, 0.0059855891, 0.0059807739", \
                    "0.0055165901, 0.0055837580, 0.0057123337, 0.0058438369, 0.0059267148, 0.0059663890, 0.0059791738", \
                    "0.0055034539, 0.0055347018, 0.0056113575, 0.0057447967, 0.0058609546, 0.0059263888, 0.0059567736", \
                    "0.0056758375, 0.0056552613, 0.0056469730, 0.0056900762, 0.0057879941, 0.0058751883, 0.0059071732", \
                    "0.0062856604, 0.0061975643, 0.0060625240, 0.0059193552, 0.0058507131, 0.0058735873, 0.0058735721", \
                    "0.0079828900, 0.0077811779, 0.0074342336, 0.0069710328, 0.0065071907, 0.0061679849, 0.0060095698");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0015323303, -0.0014100891, -0.0012720143, -0.0011844880, -0.0011464359, -0.0011321208, -0.0011293541", \
                    "-0.0017843654, -0.0016411082, -0.0014309646, -0.0012643774, -0.0011803478, -0.0011445334, -0.0011338723", \
                    "-0.0020132832, -0.0018964420, -0.0016693688, -0.0014153865, -0.0012526176, -0.0011747441, -0.0011461070", \
                    "-0.0021302344, -0.0020664492, -0.0019064480, -0.0016343472, -0.0013833048, -0.0012315912, -0.0011689685", \
                    "-0.0020558388, -0.0020513977, -0.0020031245, -0.0018445117, -0.0015800965, -0.0013418197, -0.0012180162", \
                    "-0.0015442906, -0.0016258590, -0.0017321778, -0.0017896610, -0.0017027754, -0.0014801002, -0.0012977655", \
                    "0.0000717291, -0.0001550078, -0.0005355501, -0.0009826686, -0.0013171941, -0.0014204230, -0.0013293795");
                }
            }
        }
    }

    cell ("uvmon_inv_4") {
        area : 11.2608000000;
        leakage_power () {
            value : 0.0029302080;
            when : "!A";
        }
        leakage_power () {
            value : 9.4270400000;
            when : "A";
        }
        cell_leakage_power : 9.4270400000;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0096288437;
            rise_capacitance : 0.0096271875;
            fall_capacitance : 0.0096305000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 2.0613500000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0190810000, 0.0244668000, 0.0384470000, 0.0755757000, 0.1708870000, 0.4350080000, 1.1228300000", \
                    "0.0241969000, 0.0295429000, 0.0436369000, 0.0809196000, 0.1763220000, 0.4404830000, 1.1283200000", \
                    "0.0346430000, 0.0416481000, 0.0559778000, 0.0933662000, 0.1888940000, 0.4531290000, 1.1410000000", \
                    "0.0473719000, 0.0589145000, 0.0813715000, 0.1215450000, 0.2171180000, 0.4814180000, 1.1693300000", \
                    "0.0603438000, 0.0796860000, 0.1175700000, 0.1819150000, 0.2850270000, 0.5492270000, 1.2370600000", \
                    "0.0652511000, 0.0957498000, 0.1575760000, 0.2652150000, 0.4278480000, 0.7067980000, 1.3941800000", \
                    "0.0444017000, 0.0896819000, 0.1844760000, 0.3578730000, 0.6282540000, 1.0502700000, 1.7566000000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0271785000, 0.0348694000, 0.0546497000, 0.1065280000, 0.2391270000, 0.6062650000, 1.5622500000", \
                    "0.0314279000, 0.0392101000, 0.0593810000, 0.1117410000, 0.2446220000, 0.6118930000, 1.5679300000", \
                    "0.0434129000, 0.0510159000, 0.0711776000, 0.1240080000, 0.2573590000, 0.6248890000, 1.5810300000", \
                    "0.0640576000, 0.0757275000, 0.0996100000, 0.1522970000, 0.2860640000, 0.6539720000, 1.6103200000", \
                    "0.0973871000, 0.1158500000, 0.1536430000, 0.2218510000, 0.3556450000, 0.7237960000, 1.6803400000", \
                    "0.1508280000, 0.1794260000, 0.2385150000, 0.3460050000, 0.5190940000, 0.8866030000, 1.8428800000", \
                    "0.2415280000, 0.2845570000, 0.3744670000, 0.5409960000, 0.8124670000, 1.2653500000, 2.2185000000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0145026000, 0.0217688000, 0.0417344000, 0.0961557000, 0.2367180000, 0.6266480000, 1.6422700000", \
                    "0.0147259000, 0.0217844000, 0.0417405000, 0.0961557000, 0.2367190000, 0.6266500000, 1.6422800000", \
                    "0.0220436000, 0.0265010000, 0.0429668000, 0.0961902000, 0.2367330000, 0.6266520000, 1.6422800000", \
                    "0.0362778000, 0.0432870000, 0.0573644000, 0.1001480000, 0.2367650000, 0.6266620000, 1.6422900000", \
                    "0.0624785000, 0.0738594000, 0.0959126000, 0.1357820000, 0.2461130000, 0.6267100000, 1.6423200000", \
                    "0.1064760000, 0.1258440000, 0.1632920000, 0.2256520000, 0.3264890000, 0.6420200000, 1.6424200000", \
                    "0.1820680000, 0.2126140000, 0.2749450000, 0.3813620000, 0.5379130000, 0.8099530000, 1.6639500000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0169671000, 0.0260701000, 0.0511159000, 0.1194450000, 0.2959720000, 0.7856930000, 2.0612500000", \
                    "0.0170138000, 0.0260985000, 0.0511247000, 0.1194510000, 0.2959740000, 0.7856960000, 2.0612500000", \
                    "0.0196012000, 0.0271570000, 0.0511735000, 0.1194720000, 0.2959800000, 0.7856980000, 2.0612600000", \
                    "0.0320690000, 0.0397352000, 0.0577472000, 0.1196720000, 0.2960180000, 0.7857200000, 2.0612700000", \
                    "0.0547517000, 0.0666677000, 0.0906729000, 0.1393100000, 0.2968170000, 0.7857930000, 2.0612900000", \
                    "0.0944632000, 0.1132360000, 0.1506650000, 0.2175340000, 0.3426850000, 0.7863080000, 2.0613500000", \
                    "0.1662040000, 0.1948930000, 0.2530910000, 0.3572330000, 0.5247440000, 0.8764160000, 2.0613500000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0219167969, 0.0222932767, 0.0226390362, 0.0228335948, 0.0229135912, 0.0229439811, 0.0229439548", \
                    "0.0213844768, 0.0217879967, 0.0222963161, 0.0226630347, 0.0228367911, 0.0229087810, 0.0228959548", \
                    "0.0209995167, 0.0212780765, 0.0218051160, 0.0223417546, 0.0226751910, 0.0228319809, 0.0228799546", \
                    "0.0209732764, 0.0210975962, 0.0214065557, 0.0219446343, 0.0224127906, 0.0226735805, 0.0227999543", \
                    "0.0216886356, 0.0215996754, 0.0215598349, 0.0217291135, 0.0221215898, 0.0224687798, 0.0225919535", \
                    "0.0241614338, 0.0237942336, 0.0232371131, 0.0226529517, 0.0223743880, 0.0224687780, 0.0224639517", \
                    "0.0310015896, 0.0301670294, 0.0287483089, 0.0268726275, 0.0250063839, 0.0236447738, 0.0230079475");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0058314812, -0.0053226926, -0.0047540477, -0.0043982527, -0.0042446142, -0.0041873953, -0.0041762775", \
                    "-0.0068429175, -0.0062501448, -0.0053954840, -0.0047200570, -0.0043815865, -0.0042378875, -0.0041952178", \
                    "-0.0077474848, -0.0072735122, -0.0063523553, -0.0053258563, -0.0046710498, -0.0043588229, -0.0042441531", \
                    "-0.0081959455, -0.0079406769, -0.0072977120, -0.0062028610, -0.0051943745, -0.0045864035, -0.0043357658", \
                    "-0.0078794994, -0.0078655907, -0.0076758899, -0.0070415509, -0.0059817364, -0.0050273974, -0.0045319277", \
                    "-0.0058037287, -0.0061422041, -0.0065795592, -0.0068164362, -0.0064709737, -0.0055801388, -0.0048507170", \
                    "0.0007104891, -0.0002201415, -0.0017694902, -0.0035779832, -0.0049243607, -0.0053402457, -0.0049767280");
                }
            }
        }
    }
}
