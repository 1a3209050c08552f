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
            capacitance : 0.0025506417;
            rise_capacitance : 0.0025509667;
            fall_capacitance : 0.0025503167;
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
                    values("0.0147312000, 0.0187490000, 0.0292127000, 0.0567731000, 0.1272510000, 0.3223840000, 0.8304790000", \
                    "0.0198981000, 0.0237692000, 0.0342053000, 0.0618904000, 0.1324840000, 0.3276790000, 0.8358020000", \
                    "0.0279483000, 0.0341036000, 0.0463356000, 0.0739450000, 0.1446330000, 0.3399220000, 0.8480900000", \
                    "0.0380136000, 0.0477794000, 0.0672565000, 0.1015150000, 0.1720620000, 0.3673490000, 0.8755570000", \
                    "0.0505396000, 0.0654957000, 0.0964361000, 0.1516050000, 0.2383840000, 0.4332870000, 0.9413100000", \
                    "0.0653049000, 0.0868509000, 0.1328090000, 0.2193250000, 0.3584020000, 0.5871160000, 1.0941800000", \
                    "0.0808349000, 0.1111310000, 0.1766280000, 0.3041490000, 0.5215470000, 0.8835410000, 1.4478400000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0172671000, 0.0219141000, 0.0338865000, 0.0651596000, 0.1449140000, 0.3656320000, 0.9403070000", \
                    "0.0214133000, 0.0260197000, 0.0381418000, 0.0697098000, 0.1496700000, 0.3704880000, 0.9452030000", \
                    "0.0293368000, 0.0356720000, 0.0487971000, 0.0804854000, 0.1607140000, 0.3817110000, 0.9565040000", \
                    "0.0392962000, 0.0488995000, 0.0688131000, 0.1054920000, 0.1857040000, 0.4068640000, 0.9817740000", \
                    "0.0521793000, 0.0665268000, 0.0967784000, 0.1532110000, 0.2466470000, 0.4674190000, 1.0422600000", \
                    "0.0677690000, 0.0886576000, 0.1330460000, 0.2178540000, 0.3606870000, 0.6093970000, 1.1830200000", \
                    "0.0846704000, 0.1145660000, 0.1785930000, 0.3021830000, 0.5159920000, 0.8903280000, 1.5098900000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0107571000, 0.0161928000, 0.0311338000, 0.0718554000, 0.1770270000, 0.4687790000, 1.2286900000", \
                    "0.0122995000, 0.0167604000, 0.0311334000, 0.0718595000, 0.1770300000, 0.4687800000, 1.2286900000", \
                    "0.0199524000, 0.0239694000, 0.0346441000, 0.0719046000, 0.1770450000, 0.4687850000, 1.2286900000", \
                    "0.0316058000, 0.0380508000, 0.0512342000, 0.0805964000, 0.1771980000, 0.4688180000, 1.2287000000", \
                    "0.0518055000, 0.0623101000, 0.0831665000, 0.1198320000, 0.1967100000, 0.4688480000, 1.2287700000", \
                    "0.0871022000, 0.1025590000, 0.1355200000, 0.1944860000, 0.2868190000, 0.5059080000, 1.2289000000", \
                    "0.1554070000, 0.1763870000, 0.2234590000, 0.3154150000, 0.4634180000, 0.7050120000, 1.2945900000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0101149000, 0.0155162000, 0.0303925000, 0.0709792000, 0.1758380000, 0.4667440000, 1.2244500000", \
                    "0.0107365000, 0.0156244000, 0.0304052000, 0.0709890000, 0.1758430000, 0.4667440000, 1.2244500000", \
                    "0.0167531000, 0.0209335000, 0.0324801000, 0.0710482000, 0.1758590000, 0.4667540000, 1.2244600000", \
                    "0.0270891000, 0.0335357000, 0.0467959000, 0.0773551000, 0.1758760000, 0.4667790000, 1.2244700000", \
                    "0.0453514000, 0.0551456000, 0.0755008000, 0.1127640000, 0.1913400000, 0.4669160000, 1.2245500000", \
                    "0.0790734000, 0.0932516000, 0.1231900000, 0.1797310000, 0.2738870000, 0.4962820000, 1.2246100000", \
                    "0.1452970000, 0.1651220000, 0.2079080000, 0.2904860000, 0.4324340000, 0.6796210000, 1.2757800000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0070129079, 0.0071577179, 0.0073285199, 0.0074451599, 0.0074989798, 0.0075203996, 0.0075293991", \
                    "0.0068482259, 0.0069649199, 0.0071569799, 0.0073429199, 0.0074503798, 0.0075005996, 0.0075059991", \
                    "0.0068175179, 0.0068656499, 0.0069861599, 0.0071866799, 0.0073578598, 0.0074555996, 0.0074951991", \
                    "0.0069897059, 0.0069762959, 0.0069874199, 0.0070795799, 0.0072415798, 0.0073745996, 0.0074501991", \
                    "0.0076881419, 0.0075821399, 0.0074285999, 0.0072851399, 0.0072491398, 0.0073151996, 0.0073709991", \
                    "0.0096716159, 0.0094189319, 0.0089958599, 0.0084448798, 0.0079250398, 0.0075905996, 0.0074195990", \
                    "0.0147587758, 0.0142837198, 0.0133993798, 0.0121265998, 0.0106698597, 0.0092285995, 0.0082367990");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0021950751, -0.0020249403, -0.0018168591, -0.0016749453, -0.0016109115, -0.0015839627, -0.0015747298", \
                    "-0.0025014776, -0.0023282108, -0.0020524676, -0.0018010976, -0.0016658918, -0.0016055638, -0.0015823737", \
                    "-0.0027147206, -0.0026042018, -0.0023520746, -0.0020201906, -0.0017785887, -0.0016532716, -0.0016023831", \
                    "-0.0027216841, -0.0026892673, -0.0025636081, -0.0022848601, -0.0019629962, -0.0017401947, -0.0016378460", \
                    "-0.0022503261, -0.0023425593, -0.0024251061, -0.0023871261, -0.0021637582, -0.0018777263, -0.0017033488", \
                    "-0.0004542605, -0.0007838345, -0.0012885461, -0.0017593217, -0.0019844112, -0.0019221014, -0.0017590458", \
                    "0.0045162358, 0.0038838046, 0.0026817478, 0.0010574260, -0.0003061455, -0.0011697466, -0.0014887185");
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
            capacitance : 0.0098333611;
            rise_capacitance : 0.0098345000;
            fall_capacitance : 0.0098322222;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 1.2940600000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0142434000, 0.0183003000, 0.0287982000, 0.0563786000, 0.1268620000, 0.3219980000, 0.8300940000", \
                    "0.0194394000, 0.0233385000, 0.0337815000, 0.0614931000, 0.1320950000, 0.3272930000, 0.8354170000", \
                    "0.0270858000, 0.0334532000, 0.0459227000, 0.0735362000, 0.1442380000, 0.3395340000, 0.8477050000", \
                    "0.0366326000, 0.0467155000, 0.0665556000, 0.1011090000, 0.1716630000, 0.3669570000, 0.8751700000", \
                    "0.0484660000, 0.0638351000, 0.0952719000, 0.1509100000, 0.2379830000, 0.4328890000, 0.9409220000", \
                    "0.0623469000, 0.0844315000, 0.1310320000, 0.2181830000, 0.3577330000, 0.5867190000, 1.0937900000", \
                    "0.0767549000, 0.1076930000, 0.1740530000, 0.3023950000, 0.5204540000, 0.8829250000, 1.4474500000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0167926000, 0.0214747000, 0.0334850000, 0.0647761000, 0.1445360000, 0.3652560000, 0.9399310000", \
                    "0.0209452000, 0.0255712000, 0.0377247000, 0.0693195000, 0.1492890000, 0.3701090000, 0.9448260000", \
                    "0.0286003000, 0.0350958000, 0.0483764000, 0.0800859000, 0.1603280000, 0.3813310000, 0.9561260000", \
                    "0.0381571000, 0.0479807000, 0.0681789000, 0.1050850000, 0.1853100000, 0.4064790000, 0.9813940000", \
                    "0.0504351000, 0.0651003000, 0.0957662000, 0.1525660000, 0.2462460000, 0.4670280000, 1.0418800000", \
                    "0.0651931000, 0.0865524000, 0.1315190000, 0.2168540000, 0.3600670000, 0.6090000000, 1.1826300000", \
                    "0.0809704000, 0.1114900000, 0.1763460000, 0.3006840000, 0.5150180000, 0.8897610000, 1.5094900000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0101121000, 0.0155504000, 0.0304938000, 0.0712178000, 0.1763900000, 0.4681420000, 1.2280500000", \
                    "0.0118088000, 0.0162244000, 0.0305132000, 0.0712258000, 0.1763910000, 0.4681440000, 1.2280500000", \
                    "0.0193580000, 0.0236674000, 0.0341212000, 0.0712861000, 0.1764090000, 0.4681450000, 1.2280500000", \
                    "0.0307585000, 0.0374171000, 0.0507283000, 0.0800853000, 0.1765630000, 0.4681800000, 1.2280600000", \
                    "0.0505436000, 0.0613024000, 0.0824665000, 0.1193840000, 0.1962130000, 0.4682260000, 1.2281300000", \
                    "0.0853096000, 0.1010660000, 0.1344510000, 0.1938150000, 0.2863900000, 0.5053660000, 1.2282500000", \
                    "0.1531100000, 0.1742920000, 0.2218190000, 0.3143140000, 0.4627480000, 0.7046120000, 1.2940600000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0094883300, 0.0148870000, 0.0297624000, 0.0703497000, 0.1752080000, 0.4661140000, 1.2238200000", \
                    "0.0101639000, 0.0149813000, 0.0297925000, 0.0703595000, 0.1752120000, 0.4661150000, 1.2238200000", \
                    "0.0160804000, 0.0204955000, 0.0319424000, 0.0704013000, 0.1752170000, 0.4661220000, 1.2238200000", \
                    "0.0261366000, 0.0328298000, 0.0462906000, 0.0767953000, 0.1752680000, 0.4661400000, 1.2238300000", \
                    "0.0439336000, 0.0540763000, 0.0747158000, 0.1122690000, 0.1908150000, 0.4662860000, 1.2239100000", \
                    "0.0770986000, 0.0916177000, 0.1220300000, 0.1789310000, 0.2733970000, 0.4957180000, 1.2239900000", \
                    "0.1424240000, 0.1627960000, 0.2061570000, 0.2893370000, 0.4316790000, 0.6791510000, 1.2752200000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0264574798, 0.0270986397, 0.0278422197, 0.0283361396, 0.0285587993, 0.0286505985, 0.0286919964", \
                    "0.0258373798, 0.0263275197, 0.0271394997, 0.0279183596, 0.0283625993, 0.0285641985, 0.0285839964", \
                    "0.0257581797, 0.0259563597, 0.0264500997, 0.0272806196, 0.0279863993, 0.0283841985, 0.0285479964", \
                    "0.0264878997, 0.0264277797, 0.0264670197, 0.0268433995, 0.0275111993, 0.0280583985, 0.0283679964", \
                    "0.0293396397, 0.0288914396, 0.0282540596, 0.0276688795, 0.0275309992, 0.0278135984, 0.0280439963", \
                    "0.0373624195, 0.0363038395, 0.0345621595, 0.0323252993, 0.0302327991, 0.0288989983, 0.0282239962", \
                    "0.0578318392, 0.0558669592, 0.0522444591, 0.0470845790, 0.0412253987, 0.0354473979, 0.0314819959");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0085950262, -0.0078659050, -0.0069833243, -0.0063928344, -0.0061305146, -0.0060209733, -0.0059835591", \
                    "-0.0098248662, -0.0090987870, -0.0079468723, -0.0069073004, -0.0063545506, -0.0061095053, -0.0060156791", \
                    "-0.0106414602, -0.0101931030, -0.0091593943, -0.0077970824, -0.0068115766, -0.0063027773, -0.0060966851", \
                    "-0.0106326302, -0.0105115851, -0.0100033503, -0.0088687924, -0.0075591606, -0.0066548833, -0.0062404771", \
                    "-0.0086806883, -0.0090815171, -0.0094322603, -0.0092817624, -0.0083739447, -0.0072128434, -0.0065060272", \
                    "-0.0013789148, -0.0027540692, -0.0048401385, -0.0067594246, -0.0076633428, -0.0074015215, -0.0067356013", \
                    "0.0186502313, 0.0160467425, 0.0111378952, 0.0045495712, -0.0009436739, -0.0044011458, -0.0056647356");
                }
            }
        }
    }
}
