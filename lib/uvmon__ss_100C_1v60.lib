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
            capacitance : 0.0025216062;
            rise_capacitance : 0.0025211562;
            fall_capacitance : 0.0025220563;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 2.0620800000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0195930000, 0.0249453000, 0.0388973000, 0.0760187000, 0.1713280000, 0.4354470000, 1.1232700000", \
                    "0.0247052000, 0.0300240000, 0.0440918000, 0.0813609000, 0.1767620000, 0.4409220000, 1.1287600000", \
                    "0.0353577000, 0.0421995000, 0.0564342000, 0.0938075000, 0.1893360000, 0.4535690000, 1.1414400000", \
                    "0.0485419000, 0.0598226000, 0.0819791000, 0.1219830000, 0.2175610000, 0.4818570000, 1.1697700000", \
                    "0.0623157000, 0.0812138000, 0.1185960000, 0.1825230000, 0.2854670000, 0.5496640000, 1.2375000000", \
                    "0.0682658000, 0.0981759000, 0.1592740000, 0.2662370000, 0.4284360000, 0.7072390000, 1.3946200000", \
                    "0.0488143000, 0.0933252000, 0.1871310000, 0.3595690000, 0.6292400000, 1.0508100000, 1.7570400000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0277356000, 0.0353959000, 0.0551502000, 0.1070180000, 0.2396150000, 0.6067540000, 1.5627400000", \
                    "0.0319908000, 0.0397515000, 0.0598908000, 0.1122350000, 0.2451130000, 0.6123830000, 1.5684200000", \
                    "0.0440144000, 0.0515439000, 0.0716944000, 0.1245070000, 0.2578510000, 0.6253800000, 1.5815200000", \
                    "0.0649876000, 0.0764756000, 0.1001380000, 0.1528000000, 0.2865580000, 0.6544630000, 1.6108100000", \
                    "0.0988612000, 0.1170400000, 0.1544750000, 0.2223850000, 0.3561410000, 0.7242880000, 1.6808300000", \
                    "0.1531050000, 0.1812820000, 0.2398380000, 0.3468480000, 0.5196160000, 0.8870960000, 1.8433700000", \
                    "0.2449650000, 0.2873810000, 0.3765030000, 0.5423210000, 0.8132840000, 1.2658400000, 2.2189900000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0150884000, 0.0223508000, 0.0423114000, 0.0967317000, 0.2372930000, 0.6272230000, 1.6428500000", \
                    "0.0152397000, 0.0223655000, 0.0423248000, 0.0967383000, 0.2372960000, 0.6272240000, 1.6428500000", \
                    "0.0222847000, 0.0269023000, 0.0434931000, 0.0967688000, 0.2373090000, 0.6272290000, 1.6428500000", \
                    "0.0367065000, 0.0436729000, 0.0576816000, 0.1006390000, 0.2373450000, 0.6272280000, 1.6428600000", \
                    "0.0633509000, 0.0744119000, 0.0962877000, 0.1360770000, 0.2466070000, 0.6272750000, 1.6429000000", \
                    "0.1078830000, 0.1270010000, 0.1640150000, 0.2261020000, 0.3268210000, 0.6425330000, 1.6430000000", \
                    "0.1842820000, 0.2144160000, 0.2761830000, 0.3820790000, 0.5383360000, 0.8103000000, 1.6644900000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0176894000, 0.0267913000, 0.0518377000, 0.1201670000, 0.2966940000, 0.7864150000, 2.0619800000", \
                    "0.0177229000, 0.0268120000, 0.0518519000, 0.1201700000, 0.2966950000, 0.7864170000, 2.0619800000", \
                    "0.0201282000, 0.0277840000, 0.0518837000, 0.1202050000, 0.2967020000, 0.7864190000, 2.0619800000", \
                    "0.0328307000, 0.0403467000, 0.0583418000, 0.1203820000, 0.2967310000, 0.7864460000, 2.0619900000", \
                    "0.0559390000, 0.0676061000, 0.0913217000, 0.1399020000, 0.2975370000, 0.7865160000, 2.0620200000", \
                    "0.0963233000, 0.1146760000, 0.1516660000, 0.2181650000, 0.3432850000, 0.7870280000, 2.0620800000", \
                    "0.1690730000, 0.1971720000, 0.2547060000, 0.3582460000, 0.5253750000, 0.8770300000, 2.0620600000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0057471342, 0.0058325901, 0.0059134378, 0.0059604770, 0.0059796749, 0.0059871891, 0.0059887739", \
                    "0.0056125102, 0.0057076301, 0.0058288618, 0.0059177570, 0.0059606349, 0.0059791891, 0.0059743739", \
                    "0.0055114061, 0.0055784300, 0.0057067017, 0.0058377569, 0.0059204748, 0.0059599890, 0.0059727738", \
                    "0.0054984779, 0.0055296138, 0.0056060615, 0.0057390367, 0.0058548746, 0.0059199888, 0.0059503736", \
                    "0.0056710055, 0.0056503653, 0.0056419170, 0.0056847962, 0.0057823941, 0.0058687883, 0.0059007732", \
                    "0.0062810044, 0.0061928123, 0.0060576600, 0.0059142352, 0.0058452731, 0.0058687873, 0.0058671721", \
                    "0.0079784900, 0.0077766499, 0.0074295936, 0.0069662328, 0.0065022307, 0.0061631849, 0.0060047698");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0015322375, -0.0014101243, -0.0012722751, -0.0011849072, -0.0011469127, -0.0011326184, -0.0011298597", \
                    "-0.0017839334, -0.0016405322, -0.0014309790, -0.0012646878, -0.0011807798, -0.0011450150, -0.0011343715", \
                    "-0.0020124352, -0.0018958500, -0.0016690488, -0.0014154585, -0.0012529392, -0.0011751825, -0.0011465918", \
                    "-0.0021292104, -0.0020655692, -0.0019057760, -0.0016340912, -0.0013834152, -0.0012319384, -0.0011694165", \
                    "-0.0020546228, -0.0020502617, -0.0020021645, -0.0018438557, -0.0015798741, -0.0013419877, -0.0012183842", \
                    "-0.0015428458, -0.0016245150, -0.0017309938, -0.0017886850, -0.0017021514, -0.0014799514, -0.0012979671", \
                    "0.0000734981, -0.0001533857, -0.0005341293, -0.0009814542, -0.0013162325, -0.0014198710, -0.0013292915");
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
            capacitance : 0.0097030000;
            rise_capacitance : 0.0097012500;
            fall_capacitance : 0.0097047500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 2.0609200000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0188679000, 0.0242853000, 0.0382865000, 0.0754238000, 0.1707390000, 0.4348610000, 1.1226800000", \
                    "0.0239780000, 0.0293565000, 0.0434679000, 0.0807654000, 0.1761720000, 0.4403350000, 1.1281800000", \
                    "0.0343236000, 0.0414172000, 0.0558064000, 0.0932068000, 0.1887420000, 0.4529800000, 1.1408500000", \
                    "0.0467956000, 0.0584992000, 0.0811171000, 0.1213800000, 0.2169610000, 0.4812670000, 1.1691900000", \
                    "0.0593560000, 0.0789424000, 0.1170930000, 0.1816630000, 0.2848640000, 0.5490730000, 1.2369100000", \
                    "0.0636544000, 0.0944939000, 0.1567410000, 0.2647420000, 0.4276060000, 0.7066360000, 1.3940300000", \
                    "0.0420310000, 0.0877543000, 0.1831290000, 0.3570500000, 0.6278090000, 1.0500500000, 1.7564400000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0268808000, 0.0346079000, 0.0544251000, 0.1063200000, 0.2389250000, 0.6060650000, 1.5620500000", \
                    "0.0311214000, 0.0389321000, 0.0591409000, 0.1115270000, 0.2444170000, 0.6116920000, 1.5677300000", \
                    "0.0430788000, 0.0507343000, 0.0709215000, 0.1237830000, 0.2571500000, 0.6246860000, 1.5808300000", \
                    "0.0635022000, 0.0753006000, 0.0993362000, 0.1520570000, 0.2858460000, 0.6537660000, 1.6101100000", \
                    "0.0964665000, 0.1151260000, 0.1531670000, 0.2215810000, 0.3554150000, 0.7235830000, 1.6801300000", \
                    "0.1493300000, 0.1782540000, 0.2377070000, 0.3455260000, 0.5188360000, 0.8863780000, 1.8426700000", \
                    "0.2392420000, 0.2827210000, 0.3731820000, 0.5401920000, 0.8120080000, 1.2651200000, 2.2182800000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0141502000, 0.0214131000, 0.0413788000, 0.0958008000, 0.2363630000, 0.6262940000, 1.6419200000", \
                    "0.0144093000, 0.0214404000, 0.0413787000, 0.0958047000, 0.2363640000, 0.6262960000, 1.6419200000", \
                    "0.0218595000, 0.0262041000, 0.0426141000, 0.0958315000, 0.2363770000, 0.6262970000, 1.6419200000", \
                    "0.0358547000, 0.0429432000, 0.0571325000, 0.0998138000, 0.2364070000, 0.6263100000, 1.6419300000", \
                    "0.0618370000, 0.0733450000, 0.0955692000, 0.1355330000, 0.2457790000, 0.6263590000, 1.6419600000", \
                    "0.1053790000, 0.1249920000, 0.1627400000, 0.2253120000, 0.3262210000, 0.6416840000, 1.6420600000", \
                    "0.1804200000, 0.2112490000, 0.2740360000, 0.3808080000, 0.5375620000, 0.8096810000, 1.6636000000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0165282000, 0.0256267000, 0.0506721000, 0.1189990000, 0.2955270000, 0.7852480000, 2.0608100000", \
                    "0.0165766000, 0.0256339000, 0.0506869000, 0.1190040000, 0.2955280000, 0.7852510000, 2.0608100000", \
                    "0.0192476000, 0.0267438000, 0.0507242000, 0.1190170000, 0.2955380000, 0.7852540000, 2.0608100000", \
                    "0.0316450000, 0.0394142000, 0.0573918000, 0.1192260000, 0.2955760000, 0.7852730000, 2.0608200000", \
                    "0.0540617000, 0.0661592000, 0.0902736000, 0.1389350000, 0.2963810000, 0.7853470000, 2.0608500000", \
                    "0.0934221000, 0.1123870000, 0.1500790000, 0.2171560000, 0.3423310000, 0.7858630000, 2.0608900000", \
                    "0.1645800000, 0.1936090000, 0.2521960000, 0.3566540000, 0.5243670000, 0.8760300000, 2.0609200000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0216348769, 0.0220351967, 0.0223982362, 0.0225988748, 0.0226799912, 0.0227103811, 0.0227199548", \
                    "0.0210988768, 0.0215193567, 0.0220476761, 0.0224252747, 0.0226015911, 0.0226767810, 0.0226559548", \
                    "0.0207183967, 0.0210057565, 0.0215473560, 0.0220982346, 0.0224383910, 0.0225983809, 0.0226559546", \
                    "0.0207012764, 0.0208278362, 0.0211433557, 0.0216934343, 0.0221711906, 0.0224383805, 0.0225599543", \
                    "0.0214270356, 0.0213359954, 0.0212959949, 0.0214708735, 0.0218735898, 0.0222287798, 0.0223679535", \
                    "0.0239147138, 0.0235406336, 0.0229772731, 0.0223921517, 0.0221183880, 0.0222223780, 0.0222239517", \
                    "0.0307809496, 0.0299332694, 0.0284987089, 0.0266147075, 0.0247471839, 0.0233903738, 0.0227679475");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0059705212, -0.0054392846, -0.0048494237, -0.0044843647, -0.0043283902, -0.0042704193, -0.0042590295", \
                    "-0.0069915095, -0.0063846888, -0.0055015640, -0.0048100890, -0.0044665625, -0.0043212795, -0.0042781138", \
                    "-0.0078935648, -0.0074094482, -0.0064695713, -0.0054235683, -0.0047591778, -0.0044433509, -0.0043274971", \
                    "-0.0083317695, -0.0080727569, -0.0074211840, -0.0063100450, -0.0052882625, -0.0046732835, -0.0044199898", \
                    "-0.0080028274, -0.0079904547, -0.0077992499, -0.0071569909, -0.0060842004, -0.0051188374, -0.0046181037", \
                    "-0.0059080327, -0.0062542841, -0.0066980392, -0.0069350762, -0.0065823657, -0.0056793548, -0.0049409730", \
                    "0.0006377675, -0.0003082487, -0.0018748342, -0.0036938392, -0.0050407607, -0.0054486457, -0.0050739920");
                }
            }
        }
    }
}
