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
            capacitance : 0.0096427188;
            rise_capacitance : 0.0096410625;
            fall_capacitance : 0.0096443750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 2.0609900000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0188622000, 0.0242675000, 0.0382578000, 0.0753898000, 0.1707030000, 0.4348230000, 1.1226500000", \
                    "0.0239748000, 0.0293446000, 0.0434438000, 0.0807336000, 0.1761370000, 0.4402980000, 1.1281400000", \
                    "0.0343308000, 0.0414088000, 0.0557888000, 0.0931792000, 0.1887090000, 0.4529440000, 1.1408200000", \
                    "0.0468402000, 0.0585181000, 0.0811095000, 0.1213580000, 0.2169310000, 0.4812340000, 1.1691500000", \
                    "0.0594667000, 0.0790122000, 0.1171180000, 0.1816540000, 0.2848400000, 0.5490430000, 1.2368800000", \
                    "0.0638698000, 0.0946504000, 0.1568250000, 0.2647660000, 0.4275950000, 0.7066110000, 1.3940000000", \
                    "0.0423838000, 0.0880286000, 0.1833010000, 0.3571310000, 0.6278290000, 1.0500400000, 1.7564200000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0268706000, 0.0345826000, 0.0543838000, 0.1062700000, 0.2388720000, 0.6060100000, 1.5620000000", \
                    "0.0311201000, 0.0389184000, 0.0591087000, 0.1114810000, 0.2443650000, 0.6116370000, 1.5676700000", \
                    "0.0430816000, 0.0507285000, 0.0709006000, 0.1237450000, 0.2571010000, 0.6246330000, 1.5807800000", \
                    "0.0635427000, 0.0753175000, 0.0993239000, 0.1520300000, 0.2858050000, 0.6537160000, 1.6100600000", \
                    "0.0965686000, 0.1151930000, 0.1531900000, 0.2215660000, 0.3553840000, 0.7235390000, 1.6800800000", \
                    "0.1495310000, 0.1783990000, 0.2377870000, 0.3455470000, 0.5188180000, 0.8863440000, 1.8426200000", \
                    "0.2395830000, 0.2829810000, 0.3733460000, 0.5402700000, 0.8120260000, 1.2650900000, 2.2182400000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0142114000, 0.0214752000, 0.0414405000, 0.0958627000, 0.2364250000, 0.6263560000, 1.6419800000", \
                    "0.0144778000, 0.0215020000, 0.0414402000, 0.0958663000, 0.2364250000, 0.6263570000, 1.6419800000", \
                    "0.0219133000, 0.0262742000, 0.0426839000, 0.0958933000, 0.2364390000, 0.6263580000, 1.6419900000", \
                    "0.0359435000, 0.0430153000, 0.0571950000, 0.0998839000, 0.2364680000, 0.6263720000, 1.6419900000", \
                    "0.0619639000, 0.0734511000, 0.0956481000, 0.1355960000, 0.2458480000, 0.6264210000, 1.6420200000", \
                    "0.1055810000, 0.1251440000, 0.1628510000, 0.2253910000, 0.3262860000, 0.6417500000, 1.6421200000", \
                    "0.1807170000, 0.2114870000, 0.2742040000, 0.3809180000, 0.5376410000, 0.8097480000, 1.6636600000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0166055000, 0.0257040000, 0.0507496000, 0.1190770000, 0.2956050000, 0.7853260000, 2.0608900000", \
                    "0.0166543000, 0.0257126000, 0.0507644000, 0.1190820000, 0.2956050000, 0.7853280000, 2.0608900000", \
                    "0.0193236000, 0.0268227000, 0.0508021000, 0.1190950000, 0.2956160000, 0.7853320000, 2.0608900000", \
                    "0.0317258000, 0.0394847000, 0.0574677000, 0.1193070000, 0.2956540000, 0.7853500000, 2.0609000000", \
                    "0.0541930000, 0.0662626000, 0.0903556000, 0.1390150000, 0.2964610000, 0.7854240000, 2.0609300000", \
                    "0.0936173000, 0.1125470000, 0.1501920000, 0.2172370000, 0.3424100000, 0.7859410000, 2.0609700000", \
                    "0.1648700000, 0.1938400000, 0.2523630000, 0.3567660000, 0.5244490000, 0.8761120000, 2.0609900000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0213567969, 0.0217468767, 0.0221015962, 0.0222987148, 0.0223791912, 0.0224095811, 0.0224159548", \
                    "0.0208257568, 0.0212383967, 0.0217563161, 0.0221275147, 0.0223023911, 0.0223743810, 0.0223519548", \
                    "0.0204460767, 0.0207299165, 0.0212627160, 0.0218047946, 0.0221407910, 0.0222975809, 0.0223519546", \
                    "0.0204294364, 0.0205540762, 0.0208646357, 0.0214060743, 0.0218767906, 0.0221391805, 0.0222559543", \
                    "0.0211542356, 0.0210627154, 0.0210207949, 0.0211902335, 0.0215855898, 0.0219327798, 0.0220639535", \
                    "0.0236401538, 0.0232667136, 0.0227031931, 0.0221159917, 0.0218367880, 0.0219311780, 0.0219359517", \
                    "0.0305023896, 0.0296567894, 0.0282241489, 0.0263403075, 0.0244703839, 0.0231071738, 0.0224799475");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0056463452, -0.0051237326, -0.0045431997, -0.0041830047, -0.0040282142, -0.0039710433, -0.0039598775", \
                    "-0.0066605495, -0.0060555528, -0.0051888600, -0.0045061530, -0.0041657625, -0.0040216155, -0.0039788338", \
                    "-0.0075577408, -0.0070798002, -0.0061492033, -0.0051142083, -0.0044559458, -0.0041427429, -0.0040278011", \
                    "-0.0079961055, -0.0077401649, -0.0070941920, -0.0059933890, -0.0049805185, -0.0043707875, -0.0041196218", \
                    "-0.0076685074, -0.0076566627, -0.0074682419, -0.0068325749, -0.0057694484, -0.0048125814, -0.0043160877", \
                    "-0.0055758887, -0.0059212921, -0.0063653192, -0.0066053322, -0.0062595337, -0.0053665228, -0.0046355010", \
                    "0.0009654075, 0.0000216133, -0.0015425014, -0.0033616472, -0.0047118807, -0.0051276697, -0.0047625360");
                }
            }
        }
    }
}
