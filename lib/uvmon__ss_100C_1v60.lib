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
            capacitance : 0.0025134531;
            rise_capacitance : 0.0025130125;
            fall_capacitance : 0.0025138937;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 2.0620700000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0195703000, 0.0249205000, 0.0388704000, 0.0759905000, 0.1712990000, 0.4354180000, 1.1232400000", \
                    "0.0246838000, 0.0300005000, 0.0440663000, 0.0813335000, 0.1767340000, 0.4408930000, 1.1287300000", \
                    "0.0353305000, 0.0421744000, 0.0564099000, 0.0937813000, 0.1893080000, 0.4535410000, 1.1414100000", \
                    "0.0485068000, 0.0597912000, 0.0819521000, 0.1219580000, 0.2175340000, 0.4818290000, 1.1697400000", \
                    "0.0622680000, 0.0811724000, 0.1185620000, 0.1824960000, 0.2854420000, 0.5496370000, 1.2374700000", \
                    "0.0682053000, 0.0981223000, 0.1592300000, 0.2662030000, 0.4284080000, 0.7072130000, 1.3946000000", \
                    "0.0487359000, 0.0932574000, 0.1870750000, 0.3595250000, 0.6292040000, 1.0507900000, 1.7570100000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0277030000, 0.0353610000, 0.0551123000, 0.1069780000, 0.2395740000, 0.6067120000, 1.5627000000", \
                    "0.0319608000, 0.0397193000, 0.0598551000, 0.1121960000, 0.2450720000, 0.6123420000, 1.5683800000", \
                    "0.0439838000, 0.0515150000, 0.0716619000, 0.1244700000, 0.2578110000, 0.6253390000, 1.5814800000", \
                    "0.0649516000, 0.0764422000, 0.1001080000, 0.1527670000, 0.2865200000, 0.6544230000, 1.6107700000", \
                    "0.0988162000, 0.1169990000, 0.1544400000, 0.2223540000, 0.3561070000, 0.7242500000, 1.6807900000", \
                    "0.1530480000, 0.1812310000, 0.2397940000, 0.3468120000, 0.5195840000, 0.8870610000, 1.8433300000", \
                    "0.2448910000, 0.2873170000, 0.3764490000, 0.5422770000, 0.8132480000, 1.2658100000, 2.2189600000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0150798000, 0.0223429000, 0.0423032000, 0.0967237000, 0.2372850000, 0.6272150000, 1.6428400000", \
                    "0.0152356000, 0.0223564000, 0.0423169000, 0.0967302000, 0.2372870000, 0.6272160000, 1.6428400000", \
                    "0.0222881000, 0.0269019000, 0.0434896000, 0.0967608000, 0.2373010000, 0.6272210000, 1.6428400000", \
                    "0.0367052000, 0.0436730000, 0.0576830000, 0.1006360000, 0.2373370000, 0.6272210000, 1.6428500000", \
                    "0.0633411000, 0.0744079000, 0.0962892000, 0.1360790000, 0.2466050000, 0.6272670000, 1.6428900000", \
                    "0.1078610000, 0.1269860000, 0.1640060000, 0.2261010000, 0.3268220000, 0.6425280000, 1.6429900000", \
                    "0.1842440000, 0.2143880000, 0.2761650000, 0.3820710000, 0.5383370000, 0.8103020000, 1.6644800000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0176787000, 0.0267810000, 0.0518275000, 0.1201570000, 0.2966840000, 0.7864050000, 2.0619700000", \
                    "0.0177109000, 0.0268030000, 0.0518415000, 0.1201600000, 0.2966850000, 0.7864070000, 2.0619700000", \
                    "0.0201260000, 0.0277797000, 0.0518745000, 0.1201950000, 0.2966910000, 0.7864090000, 2.0619700000", \
                    "0.0328263000, 0.0403425000, 0.0583369000, 0.1203740000, 0.2967210000, 0.7864350000, 2.0619800000", \
                    "0.0559268000, 0.0675973000, 0.0913190000, 0.1399000000, 0.2975290000, 0.7865060000, 2.0620100000", \
                    "0.0963026000, 0.1146640000, 0.1516590000, 0.2181630000, 0.3432820000, 0.7870180000, 2.0620700000", \
                    "0.1690420000, 0.1971480000, 0.2546900000, 0.3582380000, 0.5253730000, 0.8770270000, 2.0620500000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0057394702, 0.0058245101, 0.0059049738, 0.0059518370, 0.0059710349, 0.0059775891, 0.0059807739", \
                    "0.0056052782, 0.0057000301, 0.0058207178, 0.0059091170, 0.0059519949, 0.0059695891, 0.0059647739", \
                    "0.0055045101, 0.0055712780, 0.0056990377, 0.0058295969, 0.0059119948, 0.0059503890, 0.0059647738", \
                    "0.0054918059, 0.0055227818, 0.0055988775, 0.0057311967, 0.0058465546, 0.0059119888, 0.0059423736", \
                    "0.0056644935, 0.0056437573, 0.0056351010, 0.0056775962, 0.0057745541, 0.0058607883, 0.0058911732", \
                    "0.0062746524, 0.0061863803, 0.0060510680, 0.0059075152, 0.0058380731, 0.0058607873, 0.0058591721", \
                    "0.0079723460, 0.0077703939, 0.0074231936, 0.0069595128, 0.0064953507, 0.0061551849, 0.0059967698");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0015299479, -0.0014081419, -0.0012707247, -0.0011836304, -0.0011457287, -0.0011314648, -0.0011287237", \
                    "-0.0017811334, -0.0016375882, -0.0014290238, -0.0012632350, -0.0011795270, -0.0011438438, -0.0011332291", \
                    "-0.0020090432, -0.0018928580, -0.0016665688, -0.0014136297, -0.0012515152, -0.0011739393, -0.0011454206", \
                    "-0.0021256424, -0.0020622252, -0.0019027680, -0.0016317392, -0.0013816632, -0.0012305560, -0.0011681893", \
                    "-0.0020508628, -0.0020465977, -0.0019987405, -0.0018409117, -0.0015776101, -0.0013403269, -0.0012170354", \
                    "-0.0015388570, -0.0016206270, -0.0017272658, -0.0017852770, -0.0016992714, -0.0014778042, -0.0012963623", \
                    "0.0000777547, -0.0001492486, -0.0005301741, -0.0009777262, -0.0013128549, -0.0014171078, -0.0013272403");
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
            capacitance : 0.0096845312;
            rise_capacitance : 0.0096828125;
            fall_capacitance : 0.0096862500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 2.0608400000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0188066000, 0.0242256000, 0.0382260000, 0.0753627000, 0.1706780000, 0.4347980000, 1.1226200000", \
                    "0.0239207000, 0.0292992000, 0.0434079000, 0.0807048000, 0.1761110000, 0.4402730000, 1.1281200000", \
                    "0.0342416000, 0.0413498000, 0.0557498000, 0.0931474000, 0.1886810000, 0.4529190000, 1.1407900000", \
                    "0.0466662000, 0.0583990000, 0.0810442000, 0.1213220000, 0.2169000000, 0.4812060000, 1.1691200000", \
                    "0.0591574000, 0.0787834000, 0.1169800000, 0.1815900000, 0.2848060000, 0.5490140000, 1.2368500000", \
                    "0.0633558000, 0.0942495000, 0.1565670000, 0.2646290000, 0.4275350000, 0.7065780000, 1.3939700000", \
                    "0.0416076000, 0.0874029000, 0.1828710000, 0.3568790000, 0.6277020000, 1.0499900000, 1.7563800000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0267946000, 0.0345227000, 0.0543400000, 0.1062340000, 0.2388390000, 0.6059780000, 1.5619600000", \
                    "0.0310382000, 0.0388491000, 0.0590570000, 0.1114420000, 0.2443310000, 0.6116050000, 1.5676400000", \
                    "0.0429906000, 0.0506553000, 0.0708401000, 0.1237000000, 0.2570640000, 0.6245990000, 1.5807500000", \
                    "0.0633774000, 0.0751963000, 0.0992553000, 0.1519760000, 0.2857630000, 0.6536800000, 1.6100300000", \
                    "0.0962811000, 0.1149720000, 0.1530510000, 0.2214990000, 0.3553350000, 0.7234990000, 1.6800500000", \
                    "0.1490490000, 0.1780280000, 0.2375400000, 0.3454110000, 0.5187560000, 0.8862970000, 1.8425800000", \
                    "0.2388330000, 0.2823860000, 0.3729370000, 0.5400240000, 0.8118960000, 1.2650400000, 2.2181900000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0140935000, 0.0213537000, 0.0413222000, 0.0957429000, 0.2363060000, 0.6262370000, 1.6418600000", \
                    "0.0143635000, 0.0213839000, 0.0413241000, 0.0957480000, 0.2363070000, 0.6262380000, 1.6418600000", \
                    "0.0218411000, 0.0261653000, 0.0425610000, 0.0957726000, 0.2363190000, 0.6262390000, 1.6418700000", \
                    "0.0357867000, 0.0428914000, 0.0571076000, 0.0997665000, 0.2363480000, 0.6262530000, 1.6418700000", \
                    "0.0617309000, 0.0732651000, 0.0955233000, 0.1355040000, 0.2457310000, 0.6263030000, 1.6419000000", \
                    "0.1051940000, 0.1248680000, 0.1626570000, 0.2252680000, 0.3261880000, 0.6416340000, 1.6420000000", \
                    "0.1801460000, 0.2110320000, 0.2738900000, 0.3807260000, 0.5375160000, 0.8096480000, 1.6635400000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0164551000, 0.0255550000, 0.0506001000, 0.1189270000, 0.2954550000, 0.7851760000, 2.0607400000", \
                    "0.0165019000, 0.0255611000, 0.0506155000, 0.1189310000, 0.2954550000, 0.7851790000, 2.0607400000", \
                    "0.0191944000, 0.0266783000, 0.0506498000, 0.1189420000, 0.2954670000, 0.7851830000, 2.0607400000", \
                    "0.0315888000, 0.0393684000, 0.0573416000, 0.1191550000, 0.2955050000, 0.7852000000, 2.0607500000", \
                    "0.0539557000, 0.0660825000, 0.0902145000, 0.1388840000, 0.2963150000, 0.7852740000, 2.0607700000", \
                    "0.0932544000, 0.1122530000, 0.1499940000, 0.2171030000, 0.3422840000, 0.7857920000, 2.0608200000", \
                    "0.1643210000, 0.1934060000, 0.2520560000, 0.3565720000, 0.5243170000, 0.8759760000, 2.0608400000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0215566369, 0.0219574367, 0.0223199962, 0.0225203148, 0.0226015912, 0.0226319811, 0.0226399548", \
                    "0.0210225568, 0.0214430367, 0.0219705561, 0.0223471947, 0.0225231911, 0.0225967810, 0.0225759548", \
                    "0.0206444767, 0.0209315165, 0.0214718360, 0.0220211146, 0.0223615910, 0.0225199809, 0.0225759546", \
                    "0.0206297564, 0.0207558362, 0.0210699157, 0.0216180743, 0.0220943906, 0.0223599805, 0.0224799543", \
                    "0.0213577556, 0.0212657554, 0.0212246349, 0.0213977535, 0.0217983898, 0.0221519798, 0.0222879535", \
                    "0.0238484738, 0.0234729536, 0.0229078331, 0.0223209517, 0.0220447880, 0.0221471780, 0.0221439517", \
                    "0.0307193496, 0.0298684694, 0.0284316689, 0.0265454275, 0.0246751839, 0.0233167738, 0.0226879475");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0059775772, -0.0054453966, -0.0048554717, -0.0044908127, -0.0043350462, -0.0042772833, -0.0042659575", \
                    "-0.0069968535, -0.0063872968, -0.0055065400, -0.0048160570, -0.0044730905, -0.0043280795, -0.0042849938", \
                    "-0.0078951808, -0.0074121362, -0.0064728513, -0.0054282883, -0.0047650658, -0.0044498789, -0.0043342971", \
                    "-0.0083309535, -0.0080726609, -0.0074221440, -0.0063129090, -0.0052929505, -0.0046792835, -0.0044265658", \
                    "-0.0079992434, -0.0079877187, -0.0077977619, -0.0071573749, -0.0060869524, -0.0051237814, -0.0046241997", \
                    "-0.0059006407, -0.0062485561, -0.0066941992, -0.0069330922, -0.0065826217, -0.0056824108, -0.0049460770", \
                    "0.0006508747, -0.0002979271, -0.0018678902, -0.0036896152, -0.0050386967, -0.0054492217, -0.0050773520");
                }
            }
        }
    }
}
