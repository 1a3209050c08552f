library ("uvmon__tt_025C_1v80") {
    /* Written by python3 -m uvmon.characterise from the extracted netlists, at tt_025C_1v80 */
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
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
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
            value : 0.0000584408;
            when : "!A";
        }
        leakage_power () {
            value : 0.3000492000;
            when : "A";
        }
        cell_leakage_power : 0.3000492000;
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
            capacitance : 0.0025608306;
            rise_capacitance : 0.0025611778;
            fall_capacitance : 0.0025604833;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 1.2946000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0147601000, 0.0187803000, 0.0292467000, 0.0568095000, 0.1272880000, 0.3224220000, 0.8305170000", \
                    "0.0199254000, 0.0237969000, 0.0342372000, 0.0619252000, 0.1325210000, 0.3277170000, 0.8358400000", \
                    "0.0279874000, 0.0341394000, 0.0463647000, 0.0739779000, 0.1446680000, 0.3399590000, 0.8481280000", \
                    "0.0380644000, 0.0478252000, 0.0672941000, 0.1015460000, 0.1720950000, 0.3673850000, 0.8755950000", \
                    "0.0506067000, 0.0655542000, 0.0964833000, 0.1516430000, 0.2384150000, 0.4333220000, 0.9413460000", \
                    "0.0653901000, 0.0869247000, 0.1328700000, 0.2193730000, 0.3584340000, 0.5871470000, 1.0942200000", \
                    "0.0809443000, 0.1112260000, 0.1767050000, 0.3042100000, 0.5215930000, 0.8835770000, 1.4478800000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0173034000, 0.0219522000, 0.0339278000, 0.0652030000, 0.1449580000, 0.3656770000, 0.9403520000", \
                    "0.0214469000, 0.0260554000, 0.0381806000, 0.0697517000, 0.1497140000, 0.3705320000, 0.9452480000", \
                    "0.0293785000, 0.0357102000, 0.0488326000, 0.0805249000, 0.1607560000, 0.3817550000, 0.9565490000", \
                    "0.0393470000, 0.0489450000, 0.0688532000, 0.1055280000, 0.1857450000, 0.4069070000, 0.9818180000", \
                    "0.0522427000, 0.0665844000, 0.0968263000, 0.1532530000, 0.2466840000, 0.4674600000, 1.0423100000", \
                    "0.0678509000, 0.0887299000, 0.1331060000, 0.2179020000, 0.3607290000, 0.6094350000, 1.1830700000", \
                    "0.0847782000, 0.1146610000, 0.1786690000, 0.3022420000, 0.5160400000, 0.8903680000, 1.5099200000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0107730000, 0.0162065000, 0.0311480000, 0.0718703000, 0.1770420000, 0.4687940000, 1.2287000000", \
                    "0.0123032000, 0.0167721000, 0.0311501000, 0.0718737000, 0.1770450000, 0.4687950000, 1.2287000000", \
                    "0.0199635000, 0.0239690000, 0.0346512000, 0.0719178000, 0.1770590000, 0.4688000000, 1.2287000000", \
                    "0.0316209000, 0.0380673000, 0.0512444000, 0.0806025000, 0.1772120000, 0.4688330000, 1.2287200000", \
                    "0.0518449000, 0.0623318000, 0.0831811000, 0.1198400000, 0.1967190000, 0.4688620000, 1.2287900000", \
                    "0.0871501000, 0.1025980000, 0.1355450000, 0.1945010000, 0.2868210000, 0.5059170000, 1.2289100000", \
                    "0.1554650000, 0.1764400000, 0.2235000000, 0.3154420000, 0.4634320000, 0.7050180000, 1.2946000000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0101280000, 0.0155296000, 0.0304067000, 0.0709941000, 0.1758530000, 0.4667580000, 1.2244700000", \
                    "0.0107425000, 0.0156354000, 0.0304180000, 0.0710033000, 0.1758580000, 0.4667590000, 1.2244700000", \
                    "0.0167671000, 0.0209396000, 0.0324862000, 0.0710635000, 0.1758740000, 0.4667690000, 1.2244700000", \
                    "0.0271074000, 0.0335469000, 0.0468030000, 0.0773639000, 0.1758900000, 0.4667950000, 1.2244800000", \
                    "0.0453783000, 0.0551683000, 0.0755146000, 0.1127690000, 0.1913460000, 0.4669310000, 1.2245600000", \
                    "0.0791111000, 0.0932865000, 0.1232120000, 0.1797460000, 0.2738920000, 0.4962910000, 1.2246200000", \
                    "0.1453550000, 0.1651680000, 0.2079430000, 0.2905090000, 0.4324480000, 0.6796260000, 1.2757900000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0070287119, 0.0071744039, 0.0073463399, 0.0074638799, 0.0075178798, 0.0075401996, 0.0075491991", \
                    "0.0068632019, 0.0069805079, 0.0071737199, 0.0073609199, 0.0074690998, 0.0075185996, 0.0075257991", \
                    "0.0068318819, 0.0068803559, 0.0070018199, 0.0072035999, 0.0073758598, 0.0074735996, 0.0075149991", \
                    "0.0070036919, 0.0069905159, 0.0070021799, 0.0070952399, 0.0072588598, 0.0073943996, 0.0074681991", \
                    "0.0077016959, 0.0075959279, 0.0074428199, 0.0072998999, 0.0072649798, 0.0073331996, 0.0073889991", \
                    "0.0096845759, 0.0094322159, 0.0090095399, 0.0084590998, 0.0079401598, 0.0076067996, 0.0074375990", \
                    "0.0147709798, 0.0142963198, 0.0134126998, 0.0121402798, 0.0106840797, 0.0092429995, 0.0082529990");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0021984591, -0.0020276583, -0.0018186951, -0.0016761567, -0.0016118547, -0.0015847979, -0.0015755308", \
                    "-0.0025057976, -0.0023319008, -0.0020551496, -0.0018027716, -0.0016670366, -0.0016064800, -0.0015832035", \
                    "-0.0027197786, -0.0026088998, -0.0023558186, -0.0020226566, -0.0017801781, -0.0016543714, -0.0016032849", \
                    "-0.0027274441, -0.0026945773, -0.0025683601, -0.0022884781, -0.0019653722, -0.0017416509, -0.0016388954", \
                    "-0.0022567341, -0.0023486253, -0.0024306681, -0.0023918781, -0.0021672322, -0.0018798683, -0.0017047204", \
                    "-0.0004616315, -0.0007907573, -0.0012948443, -0.0017649143, -0.0019890732, -0.0019253594, -0.0017610618", \
                    "0.0045078658, 0.0038759206, 0.0026745838, 0.0010511062, -0.0003116967, -0.0011742286, -0.0014917821");
                }
            }
        }
    }

    cell ("uvmon_inv_4") {
        area : 11.2608000000;
        leakage_power () {
            value : 0.0002309778;
            when : "!A";
        }
        leakage_power () {
            value : 1.2001986000;
            when : "A";
        }
        cell_leakage_power : 1.2001986000;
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
            capacitance : 0.0097775278;
            rise_capacitance : 0.0097787222;
            fall_capacitance : 0.0097763333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 1.2943300000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0144475000, 0.0184884000, 0.0289687000, 0.0565386000, 0.1270190000, 0.3221530000, 0.8302490000", \
                    "0.0196364000, 0.0235214000, 0.0339584000, 0.0616559000, 0.1322520000, 0.3274490000, 0.8355720000", \
                    "0.0274666000, 0.0337342000, 0.0460969000, 0.0737058000, 0.1443990000, 0.3396910000, 0.8478600000", \
                    "0.0372459000, 0.0471826000, 0.0668583000, 0.1012790000, 0.1718280000, 0.3671170000, 0.8753270000", \
                    "0.0493967000, 0.0645743000, 0.0957842000, 0.1512100000, 0.2381510000, 0.4330530000, 0.9410800000", \
                    "0.0636908000, 0.0855205000, 0.1318230000, 0.2186840000, 0.3580210000, 0.5868840000, 1.0939500000", \
                    "0.0786326000, 0.1092670000, 0.1752080000, 0.3031720000, 0.5209320000, 0.8831880000, 1.4476100000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0170249000, 0.0216867000, 0.0336732000, 0.0649533000, 0.1447090000, 0.3654280000, 0.9401030000", \
                    "0.0211749000, 0.0257865000, 0.0379220000, 0.0695004000, 0.1494640000, 0.3702820000, 0.9449980000", \
                    "0.0289665000, 0.0353779000, 0.0485765000, 0.0802723000, 0.1605060000, 0.3815050000, 0.9562990000", \
                    "0.0387287000, 0.0484456000, 0.0684915000, 0.1052760000, 0.1854920000, 0.4066550000, 0.9815670000", \
                    "0.0513267000, 0.0658159000, 0.0962750000, 0.1528790000, 0.2464330000, 0.4672080000, 1.0420600000", \
                    "0.0665079000, 0.0876118000, 0.1322840000, 0.2173490000, 0.3603670000, 0.6091850000, 1.1828100000", \
                    "0.0828453000, 0.1130370000, 0.1774740000, 0.3014340000, 0.5154990000, 0.8900340000, 1.5096700000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0104242000, 0.0158611000, 0.0308037000, 0.0715254000, 0.1766980000, 0.4684510000, 1.2283600000", \
                    "0.0120562000, 0.0164903000, 0.0308147000, 0.0715336000, 0.1767010000, 0.4684520000, 1.2283600000", \
                    "0.0196867000, 0.0238420000, 0.0343875000, 0.0715863000, 0.1767170000, 0.4684550000, 1.2283600000", \
                    "0.0312466000, 0.0377051000, 0.0509988000, 0.0803462000, 0.1768710000, 0.4684890000, 1.2283700000", \
                    "0.0512206000, 0.0618612000, 0.0828471000, 0.1196220000, 0.1964630000, 0.4685280000, 1.2284400000", \
                    "0.0862683000, 0.1018800000, 0.1350270000, 0.1941760000, 0.2866200000, 0.5056370000, 1.2285600000", \
                    "0.1544010000, 0.1754390000, 0.2226900000, 0.3148960000, 0.4631040000, 0.7048260000, 1.2943300000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0097961800, 0.0151976000, 0.0300702000, 0.0706560000, 0.1755150000, 0.4664210000, 1.2241300000", \
                    "0.0104583000, 0.0153051000, 0.0300952000, 0.0706679000, 0.1755200000, 0.4664220000, 1.2241300000", \
                    "0.0163892000, 0.0206986000, 0.0322071000, 0.0707181000, 0.1755300000, 0.4664300000, 1.2241300000", \
                    "0.0265623000, 0.0331696000, 0.0465322000, 0.0770676000, 0.1755650000, 0.4664510000, 1.2241400000", \
                    "0.0446087000, 0.0545715000, 0.0750845000, 0.1125020000, 0.1910700000, 0.4665930000, 1.2242200000", \
                    "0.0780098000, 0.0923422000, 0.1225650000, 0.1793030000, 0.2736270000, 0.4959920000, 1.2242900000", \
                    "0.1437010000, 0.1638470000, 0.2069560000, 0.2898620000, 0.4320290000, 0.6793720000, 1.2754900000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0269272798, 0.0275399997, 0.0282551397, 0.0287360996, 0.0289547993, 0.0290465985, 0.0290699964", \
                    "0.0262947598, 0.0267731997, 0.0275630397, 0.0283242596, 0.0287603993, 0.0289601985, 0.0289799964", \
                    "0.0261979197, 0.0263935797, 0.0268804797, 0.0276949796, 0.0283895993, 0.0287801985, 0.0289439964", \
                    "0.0269126997, 0.0268545597, 0.0268948797, 0.0272651395, 0.0279197993, 0.0284597985, 0.0287639964", \
                    "0.0297401397, 0.0293023796, 0.0286741796, 0.0280920595, 0.0279485992, 0.0282203984, 0.0284399963", \
                    "0.0377234995, 0.0366859795, 0.0349664395, 0.0327428993, 0.0306539991, 0.0293147983, 0.0286379962", \
                    "0.0581376592, 0.0562017592, 0.0526183191, 0.0474879590, 0.0416411987, 0.0358667979, 0.0318959959");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0084058642, -0.0077048230, -0.0068514023, -0.0062742864, -0.0060156386, -0.0059071413, -0.0058700331", \
                    "-0.0096335802, -0.0089267970, -0.0078028543, -0.0067833704, -0.0062378206, -0.0059949713, -0.0059019371", \
                    "-0.0104712702, -0.0100248930, -0.0090063583, -0.0076649084, -0.0066909406, -0.0061868753, -0.0059823311", \
                    "-0.0104790542, -0.0103544451, -0.0098500083, -0.0087279604, -0.0074321166, -0.0065362093, -0.0061250971", \
                    "-0.0085616723, -0.0089466071, -0.0092870543, -0.0091370424, -0.0082389087, -0.0070889854, -0.0063882892", \
                    "-0.0013192790, -0.0026658692, -0.0047180265, -0.0066194566, -0.0075227988, -0.0072699775, -0.0066132193", \
                    "0.0186369113, 0.0160702505, 0.0112115152, 0.0046687132, -0.0008052881, -0.0042629058, -0.0055351896");
                }
            }
        }
    }
}
