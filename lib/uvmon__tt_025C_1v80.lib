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
            capacitance : 0.0026184667;
            rise_capacitance : 0.0026189333;
            fall_capacitance : 0.0026180000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 1.2946200000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0148942000, 0.0189284000, 0.0294104000, 0.0569867000, 0.1274720000, 0.3226090000, 0.8307050000", \
                    "0.0200525000, 0.0239274000, 0.0343895000, 0.0620939000, 0.1327010000, 0.3279020000, 0.8360270000", \
                    "0.0281648000, 0.0343054000, 0.0465031000, 0.0741364000, 0.1448420000, 0.3401410000, 0.8483130000", \
                    "0.0382870000, 0.0480302000, 0.0674675000, 0.1016920000, 0.1722560000, 0.3675610000, 0.8757780000", \
                    "0.0508900000, 0.0658061000, 0.0966930000, 0.1518170000, 0.2385630000, 0.4334870000, 0.9415230000", \
                    "0.0657384000, 0.0872310000, 0.1331300000, 0.2195850000, 0.3586060000, 0.5872960000, 1.0943800000", \
                    "0.0813805000, 0.1116060000, 0.1770220000, 0.3044670000, 0.5218010000, 0.8837460000, 1.4480300000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0174746000, 0.0221349000, 0.0341279000, 0.0654152000, 0.1451770000, 0.3658980000, 0.9405740000", \
                    "0.0216044000, 0.0262255000, 0.0383675000, 0.0699561000, 0.1499290000, 0.3707510000, 0.9454690000", \
                    "0.0295695000, 0.0358889000, 0.0490022000, 0.0807161000, 0.1609640000, 0.3819710000, 0.9567690000", \
                    "0.0395708000, 0.0491496000, 0.0690399000, 0.1057030000, 0.1859410000, 0.4071180000, 0.9820350000", \
                    "0.0525112000, 0.0668329000, 0.0970398000, 0.1534470000, 0.2468630000, 0.4676600000, 1.0425200000", \
                    "0.0681860000, 0.0890304000, 0.1333600000, 0.2181180000, 0.3609220000, 0.6096180000, 1.1832700000", \
                    "0.0852082000, 0.1150420000, 0.1789800000, 0.3024920000, 0.5162560000, 0.8905570000, 1.5101100000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0108306000, 0.0162605000, 0.0312025000, 0.0719251000, 0.1770970000, 0.4688490000, 1.2287600000", \
                    "0.0123243000, 0.0168087000, 0.0312126000, 0.0719255000, 0.1770990000, 0.4688490000, 1.2287600000", \
                    "0.0199979000, 0.0239641000, 0.0346684000, 0.0719647000, 0.1771130000, 0.4688550000, 1.2287600000", \
                    "0.0316686000, 0.0381240000, 0.0512779000, 0.0806162000, 0.1772620000, 0.4688870000, 1.2287700000", \
                    "0.0519895000, 0.0624078000, 0.0832308000, 0.1198650000, 0.1967470000, 0.4689130000, 1.2288400000", \
                    "0.0873254000, 0.1027430000, 0.1356370000, 0.1945500000, 0.2868410000, 0.5059440000, 1.2289700000", \
                    "0.1556790000, 0.1766370000, 0.2236540000, 0.3155410000, 0.4634760000, 0.7050330000, 1.2946200000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0101779000, 0.0155841000, 0.0304594000, 0.0710488000, 0.1759080000, 0.4668130000, 1.2245200000", \
                    "0.0107664000, 0.0156681000, 0.0304706000, 0.0710555000, 0.1759110000, 0.4668140000, 1.2245200000", \
                    "0.0168140000, 0.0209528000, 0.0325098000, 0.0711204000, 0.1759310000, 0.4668240000, 1.2245300000", \
                    "0.0271689000, 0.0335817000, 0.0468224000, 0.0773897000, 0.1759410000, 0.4668520000, 1.2245400000", \
                    "0.0454732000, 0.0552610000, 0.0755603000, 0.1127820000, 0.1913610000, 0.4669850000, 1.2246200000", \
                    "0.0792451000, 0.0934124000, 0.1232880000, 0.1797970000, 0.2739030000, 0.4963180000, 1.2246700000", \
                    "0.1455690000, 0.1653370000, 0.2080720000, 0.2905900000, 0.4324930000, 0.6796390000, 1.2758100000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0071368559, 0.0072875339, 0.0074658599, 0.0075875399, 0.0076435198, 0.0076661996, 0.0076751991", \
                    "0.0069670259, 0.0070879499, 0.0072876599, 0.0074813399, 0.0075932998, 0.0076445996, 0.0076517991", \
                    "0.0069330239, 0.0069833519, 0.0071096399, 0.0073186199, 0.0074969998, 0.0075977996, 0.0076409991", \
                    "0.0071030879, 0.0070910999, 0.0071053199, 0.0072039599, 0.0073747798, 0.0075149996, 0.0075941991", \
                    "0.0077992919, 0.0076945319, 0.0075432599, 0.0074033999, 0.0073744198, 0.0074501996, 0.0075131991", \
                    "0.0097798319, 0.0095287139, 0.0091078199, 0.0085595398, 0.0080441998, 0.0077165996, 0.0075545990", \
                    "0.0148633018, 0.0143900998, 0.0135086398, 0.0122387398, 0.0107845197, 0.0093473995, 0.0083627990");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0022536651, -0.0020790483, -0.0018649731, -0.0017189823, -0.0016532349, -0.0016256165, -0.0016161532", \
                    "-0.0025659356, -0.0023887988, -0.0021060716, -0.0018480956, -0.0017095004, -0.0016477162, -0.0016239825", \
                    "-0.0027834806, -0.0026706758, -0.0024124286, -0.0020723006, -0.0018250287, -0.0016965976, -0.0016444599", \
                    "-0.0027944581, -0.0027594133, -0.0026301361, -0.0023442061, -0.0020143142, -0.0017857581, -0.0016808408", \
                    "-0.0023265201, -0.0024169533, -0.0024965121, -0.0024534741, -0.0022220782, -0.0019276583, -0.0017483776", \
                    "-0.0005353487, -0.0008626619, -0.0013640939, -0.0018308231, -0.0020501472, -0.0019789994, -0.0018081498", \
                    "0.0044302678, 0.0038001946, 0.0026016838, 0.0009817954, -0.0003773715, -0.0012343684, -0.0015444087");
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
            capacitance : 0.0098351389;
            rise_capacitance : 0.0098364444;
            fall_capacitance : 0.0098338333;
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
                    values("0.0144796000, 0.0185244000, 0.0290097000, 0.0565830000, 0.1270650000, 0.3222000000, 0.8302960000", \
                    "0.0196683000, 0.0235541000, 0.0339966000, 0.0616982000, 0.1322980000, 0.3274950000, 0.8356190000", \
                    "0.0275131000, 0.0337756000, 0.0461317000, 0.0737455000, 0.1444430000, 0.3397360000, 0.8479070000", \
                    "0.0373037000, 0.0472337000, 0.0669015000, 0.1013160000, 0.1718680000, 0.3671610000, 0.8753720000", \
                    "0.0494674000, 0.0646371000, 0.0958379000, 0.1512530000, 0.2381880000, 0.4330950000, 0.9411240000", \
                    "0.0637779000, 0.0855970000, 0.1318880000, 0.2187370000, 0.3580640000, 0.5869220000, 1.0939900000", \
                    "0.0787421000, 0.1093700000, 0.1752870000, 0.3032360000, 0.5209840000, 0.8832300000, 1.4476500000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0170672000, 0.0217323000, 0.0337230000, 0.0650063000, 0.1447640000, 0.3654830000, 0.9401580000", \
                    "0.0212143000, 0.0258282000, 0.0379687000, 0.0695515000, 0.1495180000, 0.3703370000, 0.9450530000", \
                    "0.0290136000, 0.0354223000, 0.0486189000, 0.0803201000, 0.1605580000, 0.3815590000, 0.9563530000", \
                    "0.0387843000, 0.0484965000, 0.0685380000, 0.1053200000, 0.1855420000, 0.4067080000, 0.9816220000", \
                    "0.0513936000, 0.0658778000, 0.0963298000, 0.1529280000, 0.2464780000, 0.4672580000, 1.0421100000", \
                    "0.0665917000, 0.0876868000, 0.1323470000, 0.2174030000, 0.3604150000, 0.6092310000, 1.1828600000", \
                    "0.0829533000, 0.1131330000, 0.1775520000, 0.3014960000, 0.5155530000, 0.8900810000, 1.5097200000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0104369000, 0.0158753000, 0.0308177000, 0.0715389000, 0.1767110000, 0.4684640000, 1.2283700000", \
                    "0.0120583000, 0.0164944000, 0.0308272000, 0.0715470000, 0.1767150000, 0.4684650000, 1.2283700000", \
                    "0.0197015000, 0.0238405000, 0.0343931000, 0.0715984000, 0.1767310000, 0.4684690000, 1.2283700000", \
                    "0.0312660000, 0.0377174000, 0.0510089000, 0.0803501000, 0.1768840000, 0.4685020000, 1.2283900000", \
                    "0.0512503000, 0.0618841000, 0.0828614000, 0.1196290000, 0.1964680000, 0.4685410000, 1.2284600000", \
                    "0.0863097000, 0.1019150000, 0.1350520000, 0.1941890000, 0.2866250000, 0.5056440000, 1.2285800000", \
                    "0.1544580000, 0.1754840000, 0.2227300000, 0.3149210000, 0.4631170000, 0.7048300000, 1.2943300000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0098112000, 0.0152118000, 0.0300843000, 0.0706693000, 0.1755290000, 0.4664340000, 1.2241400000", \
                    "0.0104650000, 0.0153165000, 0.0301076000, 0.0706815000, 0.1755340000, 0.4664350000, 1.2241400000", \
                    "0.0164071000, 0.0207008000, 0.0322116000, 0.0707329000, 0.1755450000, 0.4664440000, 1.2241500000", \
                    "0.0265843000, 0.0331804000, 0.0465381000, 0.0770748000, 0.1755770000, 0.4664660000, 1.2241500000", \
                    "0.0446354000, 0.0545889000, 0.0750969000, 0.1125060000, 0.1910740000, 0.4666070000, 1.2242300000", \
                    "0.0780454000, 0.0923737000, 0.1225850000, 0.1793160000, 0.2736300000, 0.4959980000, 1.2243100000", \
                    "0.1437570000, 0.1638900000, 0.2069890000, 0.2898820000, 0.4320410000, 0.6793760000, 1.2755000000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0270347398, 0.0276526797, 0.0283742997, 0.0288597596, 0.0290807993, 0.0291725985, 0.0292139964", \
                    "0.0263975398, 0.0268802997, 0.0276767997, 0.0284444996, 0.0288845993, 0.0290861985, 0.0291059964", \
                    "0.0262988997, 0.0264963597, 0.0269879397, 0.0278098196, 0.0285101993, 0.0289061985, 0.0290699964", \
                    "0.0270120597, 0.0269549997, 0.0269980197, 0.0273736795, 0.0280367993, 0.0285821985, 0.0288899964", \
                    "0.0298376997, 0.0294008396, 0.0287746196, 0.0281955595, 0.0280583992, 0.0283373984, 0.0285659963", \
                    "0.0378185395, 0.0367824595, 0.0350647195, 0.0328433393, 0.0307583991, 0.0294245983, 0.0287459962", \
                    "0.0582298192, 0.0562967992, 0.0527142591, 0.0475862390, 0.0417419987, 0.0359711979, 0.0320039959");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0084612862, -0.0077563030, -0.0068977163, -0.0063171264, -0.0060570206, -0.0059479653, -0.0059106411", \
                    "-0.0096938442, -0.0089831010, -0.0078538123, -0.0068287124, -0.0062802826, -0.0060362273, -0.0059427071", \
                    "-0.0105356742, -0.0100867950, -0.0090630043, -0.0077145704, -0.0067357966, -0.0062291033, -0.0060235331", \
                    "-0.0105461402, -0.0104192451, -0.0099118203, -0.0087835984, -0.0074810766, -0.0065803093, -0.0061670371", \
                    "-0.0086315483, -0.0090148811, -0.0093529163, -0.0091986564, -0.0082937547, -0.0071367574, -0.0064319392", \
                    "-0.0013931294, -0.0027378692, -0.0047873085, -0.0066853006, -0.0075838728, -0.0073236175, -0.0066603253", \
                    "0.0185591513, 0.0159944525, 0.0111385972, 0.0045993952, -0.0008709521, -0.0043230258, -0.0055878036");
                }
            }
        }
    }
}
