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
            capacitance : 0.0025588222;
            rise_capacitance : 0.0025591611;
            fall_capacitance : 0.0025584833;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 1.2945900000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0147464000, 0.0187658000, 0.0292313000, 0.0567931000, 0.1272710000, 0.3224050000, 0.8305000000", \
                    "0.0199125000, 0.0237840000, 0.0342225000, 0.0619095000, 0.1325050000, 0.3277000000, 0.8358230000", \
                    "0.0279682000, 0.0341222000, 0.0463512000, 0.0739629000, 0.1446520000, 0.3399420000, 0.8481110000", \
                    "0.0380384000, 0.0478022000, 0.0672760000, 0.1015320000, 0.1720800000, 0.3673690000, 0.8755780000", \
                    "0.0505710000, 0.0655236000, 0.0964595000, 0.1516250000, 0.2384010000, 0.4333060000, 0.9413300000", \
                    "0.0653433000, 0.0868848000, 0.1328380000, 0.2193490000, 0.3584220000, 0.5871330000, 1.0942000000", \
                    "0.0808828000, 0.1111730000, 0.1766630000, 0.3041780000, 0.5215700000, 0.8835600000, 1.4478600000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0172865000, 0.0219347000, 0.0339092000, 0.0651837000, 0.1449390000, 0.3656570000, 0.9403320000", \
                    "0.0214311000, 0.0260389000, 0.0381629000, 0.0697329000, 0.1496950000, 0.3705130000, 0.9452280000", \
                    "0.0293582000, 0.0356920000, 0.0488163000, 0.0805070000, 0.1607370000, 0.3817360000, 0.9565290000", \
                    "0.0393211000, 0.0489224000, 0.0688341000, 0.1055110000, 0.1857260000, 0.4068870000, 0.9817980000", \
                    "0.0522090000, 0.0665544000, 0.0968022000, 0.1532330000, 0.2466670000, 0.4674410000, 1.0422900000", \
                    "0.0678059000, 0.0886908000, 0.1330740000, 0.2178780000, 0.3607090000, 0.6094180000, 1.1830500000", \
                    "0.0847177000, 0.1146080000, 0.1786280000, 0.3022110000, 0.5160160000, 0.8903500000, 1.5099000000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0107636000, 0.0161982000, 0.0311395000, 0.0718614000, 0.1770330000, 0.4687850000, 1.2286900000", \
                    "0.0122995000, 0.0167646000, 0.0311404000, 0.0718652000, 0.1770360000, 0.4687860000, 1.2286900000", \
                    "0.0199566000, 0.0239677000, 0.0346460000, 0.0719097000, 0.1770500000, 0.4687910000, 1.2287000000", \
                    "0.0316114000, 0.0380573000, 0.0512379000, 0.0805978000, 0.1772040000, 0.4688240000, 1.2287100000", \
                    "0.0518219000, 0.0623186000, 0.0831720000, 0.1198350000, 0.1967130000, 0.4688540000, 1.2287800000", \
                    "0.0871217000, 0.1025750000, 0.1355300000, 0.1944920000, 0.2868210000, 0.5059110000, 1.2289000000", \
                    "0.1554300000, 0.1764090000, 0.2234760000, 0.3154260000, 0.4634230000, 0.7050140000, 1.2945900000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0101200000, 0.0155215000, 0.0303982000, 0.0709852000, 0.1758440000, 0.4667500000, 1.2244600000", \
                    "0.0107378000, 0.0156283000, 0.0304102000, 0.0709948000, 0.1758490000, 0.4667500000, 1.2244600000", \
                    "0.0167587000, 0.0209352000, 0.0324815000, 0.0710545000, 0.1758650000, 0.4667600000, 1.2244600000", \
                    "0.0270961000, 0.0335396000, 0.0467980000, 0.0773579000, 0.1758820000, 0.4667860000, 1.2244700000", \
                    "0.0453618000, 0.0551543000, 0.0755057000, 0.1127650000, 0.1913410000, 0.4669220000, 1.2245500000", \
                    "0.0790880000, 0.0932654000, 0.1231980000, 0.1797360000, 0.2738880000, 0.4962850000, 1.2246100000", \
                    "0.1453200000, 0.1651400000, 0.2079220000, 0.2904950000, 0.4324390000, 0.6796220000, 1.2757800000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0070219079, 0.0071672939, 0.0073389599, 0.0074559599, 0.0075099598, 0.0075329996, 0.0075401991", \
                    "0.0068567579, 0.0069738299, 0.0071666999, 0.0073533599, 0.0074611798, 0.0075113996, 0.0075167991", \
                    "0.0068257079, 0.0068740559, 0.0069951599, 0.0071963999, 0.0073682998, 0.0074663996, 0.0075059991", \
                    "0.0069977159, 0.0069844319, 0.0069958799, 0.0070885799, 0.0072514798, 0.0073853996, 0.0074609991", \
                    "0.0076959539, 0.0075900599, 0.0074368799, 0.0072935999, 0.0072583198, 0.0073259996, 0.0073817991", \
                    "0.0096791579, 0.0094266179, 0.0090037799, 0.0084529798, 0.0079334998, 0.0075995996, 0.0074303990", \
                    "0.0147659938, 0.0142910998, 0.0134071198, 0.0121345198, 0.0106781397, 0.0092375995, 0.0082457990");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0021982071, -0.0020276223, -0.0018189471, -0.0016766373, -0.0016124379, -0.0015854243, -0.0015761698", \
                    "-0.0025051676, -0.0023314328, -0.0020550776, -0.0018030776, -0.0016675406, -0.0016070740, -0.0015838317", \
                    "-0.0027188066, -0.0026080538, -0.0023553326, -0.0020226566, -0.0017805093, -0.0016548934, -0.0016038843", \
                    "-0.0027261481, -0.0026934613, -0.0025674781, -0.0022880281, -0.0019653902, -0.0017420325, -0.0016394372", \
                    "-0.0022550781, -0.0023471493, -0.0024294261, -0.0023909601, -0.0021668182, -0.0018799763, -0.0017051344", \
                    "-0.0004594625, -0.0007888331, -0.0012932477, -0.0017636453, -0.0019881912, -0.0019250354, -0.0017612220", \
                    "0.0045106018, 0.0038783686, 0.0026766358, 0.0010527190, -0.0003104421, -0.0011734132, -0.0014915283");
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
            capacitance : 0.0098520000;
            rise_capacitance : 0.0098532222;
            fall_capacitance : 0.0098507778;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 1.2940900000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0142859000, 0.0183433000, 0.0288422000, 0.0564232000, 0.1269080000, 0.3220430000, 0.8301390000", \
                    "0.0194810000, 0.0233789000, 0.0338245000, 0.0615368000, 0.1321390000, 0.3273380000, 0.8354630000", \
                    "0.0271567000, 0.0335098000, 0.0459633000, 0.0735792000, 0.1442820000, 0.3395790000, 0.8477500000", \
                    "0.0367367000, 0.0467989000, 0.0666157000, 0.1011500000, 0.1717060000, 0.3670010000, 0.8752150000", \
                    "0.0486138000, 0.0639564000, 0.0953619000, 0.1509700000, 0.2380240000, 0.4329320000, 0.9409670000", \
                    "0.0625515000, 0.0846011000, 0.1311600000, 0.2182720000, 0.3577920000, 0.5867600000, 1.0938300000", \
                    "0.0770336000, 0.1079300000, 0.1742310000, 0.3025210000, 0.5205390000, 0.8829800000, 1.4474900000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0168443000, 0.0215260000, 0.0335361000, 0.0648279000, 0.1445880000, 0.3653080000, 0.9399830000", \
                    "0.0209948000, 0.0256205000, 0.0377750000, 0.0693705000, 0.1493410000, 0.3701610000, 0.9448780000", \
                    "0.0286701000, 0.0351542000, 0.0484244000, 0.0801356000, 0.1603790000, 0.3813830000, 0.9561780000", \
                    "0.0382550000, 0.0480658000, 0.0682438000, 0.1051330000, 0.1853600000, 0.4065310000, 0.9814460000", \
                    "0.0505789000, 0.0652182000, 0.0958565000, 0.1526300000, 0.2462940000, 0.4670780000, 1.0419300000", \
                    "0.0653953000, 0.0867171000, 0.1316430000, 0.2169420000, 0.3601290000, 0.6090480000, 1.1826900000", \
                    "0.0812521000, 0.1117230000, 0.1765200000, 0.3008060000, 0.5151050000, 0.8898200000, 1.5095400000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0101572000, 0.0155912000, 0.0305356000, 0.0712609000, 0.1764330000, 0.4681850000, 1.2280900000", \
                    "0.0118264000, 0.0162582000, 0.0305554000, 0.0712689000, 0.1764350000, 0.4681870000, 1.2280900000", \
                    "0.0194090000, 0.0236875000, 0.0341554000, 0.0713262000, 0.1764520000, 0.4681880000, 1.2280900000", \
                    "0.0308331000, 0.0374561000, 0.0507660000, 0.0801174000, 0.1766050000, 0.4682230000, 1.2281100000", \
                    "0.0506374000, 0.0613838000, 0.0825197000, 0.1194130000, 0.1962440000, 0.4682680000, 1.2281800000", \
                    "0.0854467000, 0.1011830000, 0.1345320000, 0.1938640000, 0.2864190000, 0.5054010000, 1.2283000000", \
                    "0.1532830000, 0.1744540000, 0.2219420000, 0.3143950000, 0.4627960000, 0.7046380000, 1.2940900000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0095276900, 0.0149272000, 0.0298040000, 0.0703926000, 0.1752510000, 0.4661560000, 1.2238600000", \
                    "0.0102050000, 0.0150271000, 0.0298351000, 0.0704029000, 0.1752560000, 0.4661580000, 1.2238700000", \
                    "0.0161103000, 0.0205215000, 0.0319758000, 0.0704463000, 0.1752610000, 0.4661650000, 1.2238700000", \
                    "0.0261901000, 0.0328770000, 0.0463223000, 0.0768307000, 0.1753090000, 0.4661840000, 1.2238800000", \
                    "0.0440219000, 0.0541440000, 0.0747659000, 0.1122980000, 0.1908470000, 0.4663290000, 1.2239500000", \
                    "0.0772266000, 0.0917162000, 0.1221030000, 0.1789800000, 0.2734250000, 0.4957530000, 1.2240300000", \
                    "0.1425960000, 0.1629420000, 0.2062660000, 0.2894080000, 0.4317250000, 0.6791780000, 1.2752600000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0265546798, 0.0271954797, 0.0279399597, 0.0284349596, 0.0286577993, 0.0287513985, 0.0287819964", \
                    "0.0259306198, 0.0264216597, 0.0272350797, 0.0280159196, 0.0284615993, 0.0286649985, 0.0286919964", \
                    "0.0258481797, 0.0260470797, 0.0265427997, 0.0273760196, 0.0280835993, 0.0284831985, 0.0286559964", \
                    "0.0265750197, 0.0265157997, 0.0265568397, 0.0269357395, 0.0276065993, 0.0281573985, 0.0284579964", \
                    "0.0294229797, 0.0289765796, 0.0283411796, 0.0277583395, 0.0276227992, 0.0279089984, 0.0281339963", \
                    "0.0374398195, 0.0363842995, 0.0346463995, 0.0324124193, 0.0303227991, 0.0289907983, 0.0283319962", \
                    "0.0579011392, 0.0559405792, 0.0523238391, 0.0471688190, 0.0413117987, 0.0355355979, 0.0315719959");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0085866382, -0.0078583270, -0.0069759083, -0.0063848424, -0.0061220546, -0.0060122973, -0.0059748111", \
                    "-0.0098191422, -0.0090928650, -0.0079408783, -0.0069001904, -0.0063465406, -0.0061010093, -0.0060070031", \
                    "-0.0106406142, -0.0101909790, -0.0091558123, -0.0077916284, -0.0068045386, -0.0062946953, -0.0060881531", \
                    "-0.0106352042, -0.0105124311, -0.0100028103, -0.0088659664, -0.0075538686, -0.0066476293, -0.0062323051", \
                    "-0.0086888963, -0.0090869891, -0.0094350683, -0.0092820684, -0.0083712807, -0.0072072094, -0.0064986112", \
                    "-0.0013963046, -0.0027670652, -0.0048476265, -0.0067628266, -0.0076637928, -0.0073985335, -0.0067297153", \
                    "0.0186223313, 0.0160241345, 0.0111227572, 0.0045417592, -0.0009471137, -0.0044012718, -0.0056613516");
                }
            }
        }
    }
}
