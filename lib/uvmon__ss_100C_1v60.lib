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
            capacitance : 0.0025293656;
            rise_capacitance : 0.0025288813;
            fall_capacitance : 0.0025298500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 2.0624500000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0198557000, 0.0251971000, 0.0391471000, 0.0762682000, 0.1715790000, 0.4356980000, 1.1235200000", \
                    "0.0249573000, 0.0302770000, 0.0443389000, 0.0816098000, 0.1770120000, 0.4411730000, 1.1290100000", \
                    "0.0357116000, 0.0424829000, 0.0566822000, 0.0940522000, 0.1895850000, 0.4538200000, 1.1416900000", \
                    "0.0491010000, 0.0602681000, 0.0822931000, 0.1222260000, 0.2178080000, 0.4821060000, 1.1700200000", \
                    "0.0632109000, 0.0819388000, 0.1190910000, 0.1828380000, 0.2857090000, 0.5499100000, 1.2377500000", \
                    "0.0696479000, 0.0993051000, 0.1600690000, 0.2667370000, 0.4287440000, 0.7074820000, 1.3948700000", \
                    "0.0508066000, 0.0949769000, 0.1883580000, 0.3603700000, 0.6297230000, 1.0511000000, 1.7572800000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0281074000, 0.0357562000, 0.0555012000, 0.1073680000, 0.2399670000, 0.6071050000, 1.5630900000", \
                    "0.0323587000, 0.0401108000, 0.0602399000, 0.1125840000, 0.2454630000, 0.6127340000, 1.5687700000", \
                    "0.0443772000, 0.0518928000, 0.0720389000, 0.1248510000, 0.2581980000, 0.6257300000, 1.5818700000", \
                    "0.0655550000, 0.0769420000, 0.1004720000, 0.1531400000, 0.2869010000, 0.6548110000, 1.6111600000", \
                    "0.0997278000, 0.1177510000, 0.1549880000, 0.2227340000, 0.3564780000, 0.7246320000, 1.6811800000", \
                    "0.1544020000, 0.1823560000, 0.2406210000, 0.3473680000, 0.5199570000, 0.8874320000, 1.8437200000", \
                    "0.2468830000, 0.2889530000, 0.3776730000, 0.5431040000, 0.8137890000, 1.2661700000, 2.2193300000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0153787000, 0.0226377000, 0.0426004000, 0.0970190000, 0.2375820000, 0.6275110000, 1.6431400000", \
                    "0.0155007000, 0.0226638000, 0.0426086000, 0.0970269000, 0.2375830000, 0.6275130000, 1.6431400000", \
                    "0.0224146000, 0.0270992000, 0.0437455000, 0.0970554000, 0.2375970000, 0.6275180000, 1.6431400000", \
                    "0.0370398000, 0.0438770000, 0.0578610000, 0.1008790000, 0.2376350000, 0.6275160000, 1.6431500000", \
                    "0.0638214000, 0.0748395000, 0.0965459000, 0.1362320000, 0.2468530000, 0.6275570000, 1.6431900000", \
                    "0.1087520000, 0.1276390000, 0.1644590000, 0.2263620000, 0.3269980000, 0.6427900000, 1.6432900000", \
                    "0.1856370000, 0.2154710000, 0.2769440000, 0.3825290000, 0.5385800000, 0.8104800000, 1.6647600000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0180462000, 0.0271492000, 0.0521988000, 0.1205290000, 0.2970560000, 0.7867780000, 2.0623400000", \
                    "0.0180987000, 0.0271671000, 0.0522142000, 0.1205330000, 0.2970570000, 0.7867800000, 2.0623400000", \
                    "0.0203901000, 0.0280771000, 0.0522290000, 0.1205690000, 0.2970690000, 0.7867840000, 2.0623400000", \
                    "0.0331357000, 0.0406098000, 0.0586382000, 0.1207280000, 0.2970860000, 0.7868100000, 2.0623500000", \
                    "0.0564624000, 0.0680234000, 0.0915923000, 0.1401710000, 0.2978930000, 0.7868790000, 2.0623900000", \
                    "0.0971509000, 0.1152950000, 0.1521060000, 0.2184320000, 0.3435590000, 0.7873870000, 2.0624500000", \
                    "0.1702880000, 0.1981480000, 0.2554070000, 0.3586830000, 0.5256440000, 0.8773120000, 2.0624200000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0057871662, 0.0058711341, 0.0059513098, 0.0059983970, 0.0060177549, 0.0060255891, 0.0060271739", \
                    "0.0056514542, 0.0057456621, 0.0058663978, 0.0059553570, 0.0059985549, 0.0060159891, 0.0060127739", \
                    "0.0055479661, 0.0056150540, 0.0057433897, 0.0058748769, 0.0059580748, 0.0059967890, 0.0060111738", \
                    "0.0055325739, 0.0055642058, 0.0056412295, 0.0057751967, 0.0058918346, 0.0059567888, 0.0059887736", \
                    "0.0057026695, 0.0056828773, 0.0056754210, 0.0057195162, 0.0058183941, 0.0059055883, 0.0059375732", \
                    "0.0063093564, 0.0062227163, 0.0060892280, 0.0059473552, 0.0058798331, 0.0059055873, 0.0059039721", \
                    "0.0080014180, 0.0078022019, 0.0074583936, 0.0069974328, 0.0065351907, 0.0061967849, 0.0060399698");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0014726535, -0.0013526763, -0.0012160783, -0.0011288896, -0.0010907511, -0.0010764824, -0.0010736917", \
                    "-0.0017252614, -0.0015844570, -0.0013750190, -0.0012088798, -0.0011248214, -0.0010889126, -0.0010782195", \
                    "-0.0019568992, -0.0018400260, -0.0016138488, -0.0013602425, -0.0011973152, -0.0011192417, -0.0010904894", \
                    "-0.0020763784, -0.0020121292, -0.0018521280, -0.0015798560, -0.0013284600, -0.0011763096, -0.0011134565", \
                    "-0.0020046868, -0.0019996697, -0.0019506125, -0.0017912157, -0.0015260405, -0.0012869813, -0.0011627074", \
                    "-0.0014972138, -0.0015771870, -0.0016817458, -0.0017378850, -0.0016498794, -0.0014260698, -0.0012428855", \
                    "0.0001124225, -0.0001112875, -0.0004882781, -0.0009327422, -0.0012656485, -0.0013675318, -0.0012752643");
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
            capacitance : 0.0096411563;
            rise_capacitance : 0.0096393750;
            fall_capacitance : 0.0096429375;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 2.0610400000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0189474000, 0.0243573000, 0.0383546000, 0.0754906000, 0.1708060000, 0.4349270000, 1.1227500000", \
                    "0.0240586000, 0.0294280000, 0.0435374000, 0.0808323000, 0.1762390000, 0.4404020000, 1.1282400000", \
                    "0.0344367000, 0.0415037000, 0.0558744000, 0.0932741000, 0.1888090000, 0.4530470000, 1.1409200000", \
                    "0.0469895000, 0.0586424000, 0.0812115000, 0.1214470000, 0.2170280000, 0.4813340000, 1.1692500000", \
                    "0.0596729000, 0.0791856000, 0.1172550000, 0.1817570000, 0.2849310000, 0.5491400000, 1.2369800000", \
                    "0.0641532000, 0.0948935000, 0.1570130000, 0.2649040000, 0.4276970000, 0.7067040000, 1.3940900000", \
                    "0.0427599000, 0.0883524000, 0.1835530000, 0.3573170000, 0.6279620000, 1.0501400000, 1.7565100000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0269918000, 0.0347113000, 0.0545207000, 0.1064130000, 0.2390170000, 0.6061570000, 1.5621400000", \
                    "0.0312326000, 0.0390373000, 0.0592390000, 0.1116210000, 0.2445100000, 0.6117840000, 1.5678200000", \
                    "0.0431992000, 0.0508379000, 0.0710212000, 0.1238780000, 0.2572430000, 0.6247780000, 1.5809200000", \
                    "0.0636881000, 0.0754484000, 0.0994393000, 0.1521530000, 0.2859400000, 0.6538580000, 1.6102100000", \
                    "0.0967620000, 0.1153630000, 0.1533300000, 0.2216830000, 0.3555090000, 0.7236760000, 1.6802300000", \
                    "0.1497980000, 0.1786250000, 0.2379700000, 0.3456910000, 0.5189350000, 0.8864710000, 1.8427600000", \
                    "0.2399470000, 0.2832890000, 0.3735860000, 0.5404530000, 0.8121670000, 1.2652100000, 2.2183700000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0142527000, 0.0215201000, 0.0414830000, 0.0959066000, 0.2364690000, 0.6263990000, 1.6420300000", \
                    "0.0145006000, 0.0215434000, 0.0414849000, 0.0959087000, 0.2364690000, 0.6264010000, 1.6420300000", \
                    "0.0219075000, 0.0262871000, 0.0427166000, 0.0959387000, 0.2364830000, 0.6264020000, 1.6420300000", \
                    "0.0359819000, 0.0430438000, 0.0571939000, 0.0999092000, 0.2365130000, 0.6264140000, 1.6420400000", \
                    "0.0620316000, 0.0734974000, 0.0956658000, 0.1356000000, 0.2458740000, 0.6264630000, 1.6420700000", \
                    "0.1057120000, 0.1252270000, 0.1629020000, 0.2254070000, 0.3262940000, 0.6417810000, 1.6421700000", \
                    "0.1809180000, 0.2116470000, 0.2743060000, 0.3809690000, 0.5376600000, 0.8097550000, 1.6637000000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0166589000, 0.0257568000, 0.0508035000, 0.1191320000, 0.2956600000, 0.7853810000, 2.0609400000", \
                    "0.0167096000, 0.0257752000, 0.0508174000, 0.1191380000, 0.2956600000, 0.7853830000, 2.0609400000", \
                    "0.0193505000, 0.0268662000, 0.0508589000, 0.1191530000, 0.2956700000, 0.7853860000, 2.0609400000", \
                    "0.0317551000, 0.0395065000, 0.0574932000, 0.1193570000, 0.2957080000, 0.7854060000, 2.0609500000", \
                    "0.0542690000, 0.0663076000, 0.0903894000, 0.1390420000, 0.2965060000, 0.7854790000, 2.0609800000", \
                    "0.0937327000, 0.1126400000, 0.1502490000, 0.2172630000, 0.3424300000, 0.7859950000, 2.0610300000", \
                    "0.1650590000, 0.1939860000, 0.2524610000, 0.3568180000, 0.5244730000, 0.8761390000, 2.0610400000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0213988769, 0.0217940767, 0.0221535962, 0.0223534348, 0.0224335912, 0.0224655811, 0.0224799548", \
                    "0.0208625568, 0.0212795167, 0.0218041561, 0.0221799947, 0.0223567911, 0.0224303810, 0.0224159548", \
                    "0.0204787167, 0.0207655965, 0.0213047960, 0.0218535946, 0.0221935910, 0.0223519809, 0.0224159546", \
                    "0.0204590364, 0.0205855962, 0.0209004757, 0.0214492743, 0.0219263906, 0.0221935805, 0.0223199543", \
                    "0.0211812756, 0.0210911954, 0.0210519949, 0.0212267135, 0.0216287898, 0.0219839798, 0.0221119535", \
                    "0.0236641538, 0.0232924736, 0.0227311931, 0.0221473517, 0.0218735880, 0.0219775780, 0.0219839517", \
                    "0.0305223896, 0.0296790294, 0.0282492689, 0.0263683075, 0.0245007839, 0.0231455738, 0.0225279475");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0055988092, -0.0050728206, -0.0044872637, -0.0041238207, -0.0039681022, -0.0039102753, -0.0038989175", \
                    "-0.0066190775, -0.0060167048, -0.0051378840, -0.0044490810, -0.0041062425, -0.0039610875, -0.0039179698", \
                    "-0.0075238528, -0.0070412242, -0.0061046913, -0.0050617603, -0.0043985538, -0.0040830789, -0.0039672411", \
                    "-0.0079653375, -0.0077067889, -0.0070564000, -0.0059474210, -0.0049272385, -0.0043128995, -0.0040597978", \
                    "-0.0076407954, -0.0076275107, -0.0074359059, -0.0067940309, -0.0057225844, -0.0047581654, -0.0042577997", \
                    "-0.0055520967, -0.0058957241, -0.0063370632, -0.0065729802, -0.0062204137, -0.0053182188, -0.0045803810", \
                    "0.0009840843, 0.0000427245, -0.0015180278, -0.0033336472, -0.0046791767, -0.0050871257, -0.0047130320");
                }
            }
        }
    }
}
