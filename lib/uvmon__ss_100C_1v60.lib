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
            capacitance : 0.0025809469;
            rise_capacitance : 0.0025804000;
            fall_capacitance : 0.0025814937;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 2.0621900000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0198171000, 0.0251845000, 0.0391573000, 0.0762901000, 0.1716050000, 0.4357270000, 1.1235500000", \
                    "0.0249126000, 0.0302512000, 0.0443387000, 0.0816269000, 0.1770360000, 0.4412000000, 1.1290400000", \
                    "0.0356245000, 0.0424430000, 0.0566692000, 0.0940601000, 0.1896060000, 0.4538460000, 1.1417200000", \
                    "0.0488901000, 0.0601322000, 0.0822427000, 0.1222220000, 0.2178210000, 0.4821280000, 1.1700500000", \
                    "0.0627823000, 0.0816273000, 0.1189280000, 0.1827900000, 0.2857090000, 0.5499250000, 1.2377700000", \
                    "0.0688826000, 0.0987183000, 0.1597110000, 0.2665750000, 0.4287020000, 0.7074860000, 1.3948900000", \
                    "0.0496076000, 0.0940201000, 0.1877030000, 0.3600110000, 0.6295720000, 1.0510700000, 1.7572900000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0280526000, 0.0357357000, 0.0555173000, 0.1074050000, 0.2400100000, 0.6071520000, 1.5631400000", \
                    "0.0322843000, 0.0400651000, 0.0602362000, 0.1126110000, 0.2455030000, 0.6127800000, 1.5688200000", \
                    "0.0442995000, 0.0518303000, 0.0720105000, 0.1248620000, 0.2582310000, 0.6257720000, 1.5819200000", \
                    "0.0653444000, 0.0768048000, 0.1004260000, 0.1531260000, 0.2869190000, 0.6548470000, 1.6112000000", \
                    "0.0993142000, 0.1174470000, 0.1548240000, 0.2226900000, 0.3564730000, 0.7246550000, 1.6812200000", \
                    "0.1536850000, 0.1817980000, 0.2402700000, 0.3472040000, 0.5199220000, 0.8874350000, 1.8437400000", \
                    "0.2457260000, 0.2880390000, 0.3770470000, 0.5427540000, 0.8136380000, 1.2661500000, 2.2193400000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0151763000, 0.0224314000, 0.0423976000, 0.0968161000, 0.2373780000, 0.6273080000, 1.6429300000", \
                    "0.0152829000, 0.0224584000, 0.0424073000, 0.0968235000, 0.2373800000, 0.6273090000, 1.6429400000", \
                    "0.0222528000, 0.0269107000, 0.0435330000, 0.0968531000, 0.2373940000, 0.6273140000, 1.6429400000", \
                    "0.0367603000, 0.0436759000, 0.0576739000, 0.1006670000, 0.2374320000, 0.6273110000, 1.6429500000", \
                    "0.0634531000, 0.0745050000, 0.0963024000, 0.1360560000, 0.2466420000, 0.6273560000, 1.6429800000", \
                    "0.1081300000, 0.1271610000, 0.1641070000, 0.2261230000, 0.3268110000, 0.6425830000, 1.6430900000", \
                    "0.1846840000, 0.2147100000, 0.2763860000, 0.3821660000, 0.5383490000, 0.8102840000, 1.6645400000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0177961000, 0.0268963000, 0.0519444000, 0.1202740000, 0.2968010000, 0.7865220000, 2.0620800000", \
                    "0.0178421000, 0.0269038000, 0.0519597000, 0.1202760000, 0.2968010000, 0.7865250000, 2.0620800000", \
                    "0.0201526000, 0.0278310000, 0.0519797000, 0.1203140000, 0.2968130000, 0.7865280000, 2.0620900000", \
                    "0.0328879000, 0.0403903000, 0.0583959000, 0.1204680000, 0.2968320000, 0.7865540000, 2.0620900000", \
                    "0.0560678000, 0.0677005000, 0.0913544000, 0.1399360000, 0.2976330000, 0.7866230000, 2.0621300000", \
                    "0.0965446000, 0.1148180000, 0.1517520000, 0.2181920000, 0.3433180000, 0.7871320000, 2.0621900000", \
                    "0.1694050000, 0.1974290000, 0.2548810000, 0.3583320000, 0.5254000000, 0.8770650000, 2.0621600000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0058431342, 0.0059323821, 0.0060168618, 0.0060659170, 0.0060859149, 0.0060927891, 0.0060959739", \
                    "0.0057044782, 0.0058031821, 0.0059291978, 0.0060215970, 0.0060662349, 0.0060847891, 0.0060799739", \
                    "0.0056001901, 0.0056695820, 0.0058025897, 0.0059388769, 0.0060247948, 0.0060655890, 0.0060799738", \
                    "0.0055850219, 0.0056176778, 0.0056973735, 0.0058358367, 0.0059566346, 0.0060255888, 0.0060559736", \
                    "0.0057560295, 0.0057362853, 0.0057298370, 0.0057766362, 0.0058798341, 0.0059711883, 0.0060063732", \
                    "0.0063643964, 0.0062770683, 0.0061433080, 0.0060023952, 0.0059377531, 0.0059663873, 0.0059695721", \
                    "0.0080597700, 0.0078590179, 0.0075134336, 0.0070518328, 0.0065905507, 0.0062559849, 0.0061039698");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0015746183, -0.0014491291, -0.0013076511, -0.0012179712, -0.0011790183, -0.0011643416, -0.0011614405", \
                    "-0.0018311814, -0.0016846602, -0.0014702174, -0.0012992334, -0.0012134518, -0.0011769334, -0.0011660227", \
                    "-0.0020650752, -0.0019446660, -0.0017132728, -0.0014535369, -0.0012872464, -0.0012077617, -0.0011785070", \
                    "-0.0021836904, -0.0021179212, -0.0019549280, -0.0016769872, -0.0014207848, -0.0012658280, -0.0012018485", \
                    "-0.0021109588, -0.0021056537, -0.0020552685, -0.0018923997, -0.0016220741, -0.0013784901, -0.0012519618", \
                    "-0.0016014074, -0.0016821150, -0.0017868818, -0.0018416770, -0.0017501034, -0.0015210282, -0.0013339687", \
                    "0.0000121528, -0.0002134217, -0.0005923757, -0.0010374798, -0.0013689237, -0.0014667462, -0.0013694803");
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
            capacitance : 0.0096861875;
            rise_capacitance : 0.0096844375;
            fall_capacitance : 0.0096879375;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 2.0613700000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0191307000, 0.0245206000, 0.0385061000, 0.0756378000, 0.1709510000, 0.4350720000, 1.1228900000", \
                    "0.0242452000, 0.0295924000, 0.0436936000, 0.0809802000, 0.1763850000, 0.4405470000, 1.1283900000", \
                    "0.0347034000, 0.0417038000, 0.0560293000, 0.0934241000, 0.1889560000, 0.4531930000, 1.1410700000", \
                    "0.0474502000, 0.0589843000, 0.0814313000, 0.1215980000, 0.2171780000, 0.4814800000, 1.1694000000", \
                    "0.0604507000, 0.0797786000, 0.1176460000, 0.1819760000, 0.2850820000, 0.5492870000, 1.2371300000", \
                    "0.0653911000, 0.0958703000, 0.1576760000, 0.2652910000, 0.4279080000, 0.7068540000, 1.3942400000", \
                    "0.0445797000, 0.0898386000, 0.1846030000, 0.3579720000, 0.6283290000, 1.0503300000, 1.7566600000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0272506000, 0.0349466000, 0.0547337000, 0.1066160000, 0.2392180000, 0.6063570000, 1.5623400000", \
                    "0.0314932000, 0.0392804000, 0.0594599000, 0.1118270000, 0.2447120000, 0.6119840000, 1.5680200000", \
                    "0.0434805000, 0.0510798000, 0.0712498000, 0.1240890000, 0.2574460000, 0.6249790000, 1.5811200000", \
                    "0.0641375000, 0.0758015000, 0.0996782000, 0.1523710000, 0.2861470000, 0.6540600000, 1.6104100000", \
                    "0.0974878000, 0.1159410000, 0.1537220000, 0.2219200000, 0.3557210000, 0.7238800000, 1.6804300000", \
                    "0.1509600000, 0.1795400000, 0.2386110000, 0.3460850000, 0.5191640000, 0.8866810000, 1.8429600000", \
                    "0.2416960000, 0.2847060000, 0.3745880000, 0.5410930000, 0.8125470000, 1.2654200000, 2.2185800000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0145226000, 0.0217863000, 0.0417530000, 0.0961738000, 0.2367360000, 0.6266670000, 1.6422900000", \
                    "0.0147294000, 0.0218001000, 0.0417602000, 0.0961751000, 0.2367380000, 0.6266680000, 1.6422900000", \
                    "0.0220321000, 0.0264989000, 0.0429770000, 0.0962092000, 0.2367520000, 0.6266710000, 1.6423000000", \
                    "0.0362847000, 0.0432929000, 0.0573560000, 0.1001540000, 0.2367840000, 0.6266790000, 1.6423000000", \
                    "0.0624982000, 0.0738708000, 0.0959127000, 0.1357770000, 0.2461200000, 0.6267270000, 1.6423400000", \
                    "0.1065240000, 0.1258870000, 0.1633070000, 0.2256520000, 0.3264860000, 0.6420300000, 1.6424400000", \
                    "0.1821470000, 0.2126840000, 0.2749840000, 0.3813780000, 0.5379150000, 0.8099500000, 1.6639600000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0169924000, 0.0260941000, 0.0511396000, 0.1194680000, 0.2959950000, 0.7857160000, 2.0612800000", \
                    "0.0170337000, 0.0261234000, 0.0511456000, 0.1194740000, 0.2959970000, 0.7857190000, 2.0612800000", \
                    "0.0196049000, 0.0271711000, 0.0511966000, 0.1194970000, 0.2960020000, 0.7857210000, 2.0612800000", \
                    "0.0320890000, 0.0397381000, 0.0577525000, 0.1196910000, 0.2960400000, 0.7857430000, 2.0612900000", \
                    "0.0547778000, 0.0666805000, 0.0906820000, 0.1393160000, 0.2968380000, 0.7858160000, 2.0613200000", \
                    "0.0945056000, 0.1132690000, 0.1506840000, 0.2175400000, 0.3426880000, 0.7863300000, 2.0613700000", \
                    "0.1662820000, 0.1949510000, 0.2531300000, 0.3572520000, 0.5247490000, 0.8764230000, 2.0613700000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0220063969, 0.0223867167, 0.0227361562, 0.0229327948, 0.0230127912, 0.0230431811, 0.0230559548", \
                    "0.0214705568, 0.0218774367, 0.0223905561, 0.0227607947, 0.0229359911, 0.0230079810, 0.0229919548", \
                    "0.0210828767, 0.0213636765, 0.0218951960, 0.0224367946, 0.0227727910, 0.0229311809, 0.0229919546", \
                    "0.0210547164, 0.0211804762, 0.0214923157, 0.0220356743, 0.0225087906, 0.0227727805, 0.0228959543", \
                    "0.0217686356, 0.0216804754, 0.0216425549, 0.0218155135, 0.0222127898, 0.0225647798, 0.0226879535", \
                    "0.0242399938, 0.0238735936, 0.0233179131, 0.0227358317, 0.0224607880, 0.0225615780, 0.0225599517", \
                    "0.0310783896, 0.0302447894, 0.0288273489, 0.0269534275, 0.0250895839, 0.0237327738, 0.0231039475");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0058739132, -0.0053622926, -0.0047897917, -0.0044315647, -0.0042770462, -0.0042196033, -0.0042083575", \
                    "-0.0068897335, -0.0062982728, -0.0054348120, -0.0047549210, -0.0044146905, -0.0042703035, -0.0042273778", \
                    "-0.0077992448, -0.0073218482, -0.0063962753, -0.0053640163, -0.0047056898, -0.0043918309, -0.0042765531", \
                    "-0.0082494495, -0.0079923729, -0.0073462560, -0.0062455490, -0.0052318465, -0.0046206435, -0.0043686458", \
                    "-0.0079346674, -0.0079198947, -0.0077280659, -0.0070894709, -0.0060237044, -0.0050640694, -0.0045658637", \
                    "-0.0058609607, -0.0061984921, -0.0066342792, -0.0068684522, -0.0065183177, -0.0056210668, -0.0048869250", \
                    "0.0006508459, -0.0002786631, -0.0018263382, -0.0036327992, -0.0049760887, -0.0053865657, -0.0050168400");
                }
            }
        }
    }
}
