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
            capacitance : 0.0025666861;
            rise_capacitance : 0.0025670889;
            fall_capacitance : 0.0025662833;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1800000000;
            max_transition : 1.2947700000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0149374000, 0.0189533000, 0.0294133000, 0.0569760000, 0.1274560000, 0.3225900000, 0.8306850000", \
                    "0.0200920000, 0.0239572000, 0.0344029000, 0.0620900000, 0.1326880000, 0.3278840000, 0.8360080000", \
                    "0.0282707000, 0.0343718000, 0.0465238000, 0.0741426000, 0.1448340000, 0.3401260000, 0.8482950000", \
                    "0.0385002000, 0.0481845000, 0.0675439000, 0.1017070000, 0.1722580000, 0.3675510000, 0.8757620000", \
                    "0.0512647000, 0.0660946000, 0.0968655000, 0.1518920000, 0.2385750000, 0.4334860000, 0.9415120000", \
                    "0.0663208000, 0.0876952000, 0.1334480000, 0.2197580000, 0.3586750000, 0.5873060000, 1.0943800000", \
                    "0.0822294000, 0.1122990000, 0.1775220000, 0.3047780000, 0.5219630000, 0.8838030000, 1.4480300000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0175107000, 0.0221515000, 0.0341208000, 0.0653940000, 0.1451500000, 0.3658690000, 0.9405440000", \
                    "0.0216461000, 0.0262543000, 0.0383731000, 0.0699418000, 0.1499050000, 0.3707240000, 0.9454400000", \
                    "0.0296722000, 0.0359494000, 0.0490201000, 0.0807130000, 0.1609460000, 0.3819460000, 0.9567410000", \
                    "0.0397764000, 0.0492947000, 0.0691109000, 0.1057120000, 0.1859330000, 0.4070970000, 0.9820090000", \
                    "0.0528658000, 0.0671096000, 0.0972076000, 0.1535180000, 0.2468680000, 0.4676480000, 1.0425000000", \
                    "0.0687471000, 0.0894827000, 0.1336660000, 0.2182860000, 0.3609860000, 0.6096190000, 1.1832500000", \
                    "0.0860448000, 0.1157180000, 0.1794700000, 0.3027920000, 0.5164150000, 0.8906070000, 1.5101100000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0109827000, 0.0164158000, 0.0313560000, 0.0720773000, 0.1772490000, 0.4690010000, 1.2289100000", \
                    "0.0124640000, 0.0169702000, 0.0313677000, 0.0720762000, 0.1772510000, 0.4690010000, 1.2289100000", \
                    "0.0201274000, 0.0240849000, 0.0348107000, 0.0721148000, 0.1772640000, 0.4690080000, 1.2289100000", \
                    "0.0318494000, 0.0382998000, 0.0514079000, 0.0807616000, 0.1774160000, 0.4690400000, 1.2289200000", \
                    "0.0523386000, 0.0626488000, 0.0834107000, 0.1199920000, 0.1968950000, 0.4690630000, 1.2289900000", \
                    "0.0877955000, 0.1031310000, 0.1359100000, 0.1947310000, 0.2869650000, 0.5060910000, 1.2291200000", \
                    "0.1562900000, 0.1771840000, 0.2240710000, 0.3158230000, 0.4636560000, 0.7051520000, 1.2947700000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0103351000, 0.0157383000, 0.0306124000, 0.0712004000, 0.1760600000, 0.4669650000, 1.2246700000", \
                    "0.0109038000, 0.0158224000, 0.0306263000, 0.0712062000, 0.1760630000, 0.4669660000, 1.2246700000", \
                    "0.0169573000, 0.0210697000, 0.0326494000, 0.0712728000, 0.1760840000, 0.4669760000, 1.2246800000", \
                    "0.0273751000, 0.0337436000, 0.0469478000, 0.0775342000, 0.1760950000, 0.4670050000, 1.2246900000", \
                    "0.0457794000, 0.0555299000, 0.0757443000, 0.1129110000, 0.1915040000, 0.4671370000, 1.2247700000", \
                    "0.0796968000, 0.0937880000, 0.1235550000, 0.1799860000, 0.2740340000, 0.4964660000, 1.2248200000", \
                    "0.1461850000, 0.1658580000, 0.2084650000, 0.2908620000, 0.4326750000, 0.6797640000, 1.2759600000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("0.0070721999, 0.0072159479, 0.0073864799, 0.0075036599, 0.0075578398, 0.0075797996, 0.0075887991", \
                    "0.0069038459, 0.0070205759, 0.0072131399, 0.0074003399, 0.0075088798, 0.0075581996, 0.0075653991", \
                    "0.0068686919, 0.0069174899, 0.0070397999, 0.0072421199, 0.0074150998, 0.0075131996, 0.0075545991", \
                    "0.0070375499, 0.0070253099, 0.0070379999, 0.0071323199, 0.0072970198, 0.0074321996, 0.0075077991", \
                    "0.0077314499, 0.0076275539, 0.0074764799, 0.0073351799, 0.0073018798, 0.0073709996, 0.0074285991", \
                    "0.0097077959, 0.0094588379, 0.0090399599, 0.0084923998, 0.0079754398, 0.0076427996, 0.0074753990", \
                    "0.0147848758, 0.0143150398, 0.0134377198, 0.0121705198, 0.0107171997, 0.0092789995, 0.0082889990");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0035000000, 0.0095000000, 0.0250000000, 0.0680000000, 0.1800000000");
                    values("-0.0021229491, -0.0019546323, -0.0017477949, -0.0016058451, -0.0015415107, -0.0015143837, -0.0015050842", \
                    "-0.0024318896, -0.0022593788, -0.0019843016, -0.0017326472, -0.0015968456, -0.0015361018, -0.0015127821", \
                    "-0.0026492906, -0.0025387178, -0.0022858886, -0.0019530326, -0.0017103525, -0.0015842002, -0.0015328995", \
                    "-0.0026614741, -0.0026272033, -0.0025003741, -0.0022199161, -0.0018962162, -0.0016718235, -0.0015687008", \
                    "-0.0021967401, -0.0022858053, -0.0023654721, -0.0023250981, -0.0020992282, -0.0018107303, -0.0016348534", \
                    "-0.0004119173, -0.0007362137, -0.0012343985, -0.0017005427, -0.0019227072, -0.0018573914, -0.0016918572", \
                    "0.0045453058, 0.0039193006, 0.0027263698, 0.0011110156, -0.0002474961, -0.0011078356, -0.0014237061");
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
            capacitance : 0.0097901944;
            rise_capacitance : 0.0097914444;
            fall_capacitance : 0.0097889444;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 1.2941600000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0143438000, 0.0183980000, 0.0288937000, 0.0564730000, 0.1269570000, 0.3220920000, 0.8301880000", \
                    "0.0195371000, 0.0234315000, 0.0338769000, 0.0615866000, 0.1321890000, 0.3273870000, 0.8355120000", \
                    "0.0272613000, 0.0335886000, 0.0460142000, 0.0736301000, 0.1443320000, 0.3396280000, 0.8477990000", \
                    "0.0369012000, 0.0469257000, 0.0667002000, 0.1012000000, 0.1717560000, 0.3670510000, 0.8752640000", \
                    "0.0488593000, 0.0641528000, 0.0955003000, 0.1510530000, 0.2380740000, 0.4329820000, 0.9410160000", \
                    "0.0629024000, 0.0848865000, 0.1313700000, 0.2184070000, 0.3578720000, 0.5868090000, 1.0938800000", \
                    "0.0775212000, 0.1083420000, 0.1745330000, 0.3027270000, 0.5206690000, 0.8830540000, 1.4475400000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0169113000, 0.0215888000, 0.0335940000, 0.0648838000, 0.1446430000, 0.3653630000, 0.9400390000", \
                    "0.0210606000, 0.0256832000, 0.0378344000, 0.0694269000, 0.1493960000, 0.3702170000, 0.9449330000", \
                    "0.0287712000, 0.0352340000, 0.0484835000, 0.0801925000, 0.1604350000, 0.3814380000, 0.9562340000", \
                    "0.0384086000, 0.0481944000, 0.0683332000, 0.1051900000, 0.1854160000, 0.4065860000, 0.9815010000", \
                    "0.0508172000, 0.0654085000, 0.0959942000, 0.1527190000, 0.2463500000, 0.4671340000, 1.0419900000", \
                    "0.0657419000, 0.0869949000, 0.1318460000, 0.2170760000, 0.3602140000, 0.6091040000, 1.1827400000", \
                    "0.0817450000, 0.1121250000, 0.1768150000, 0.3010050000, 0.5152350000, 0.8898980000, 1.5095900000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0102382000, 0.0156694000, 0.0306151000, 0.0713397000, 0.1765120000, 0.4682640000, 1.2281700000", \
                    "0.0118860000, 0.0163251000, 0.0306327000, 0.0713477000, 0.1765140000, 0.4682660000, 1.2281700000", \
                    "0.0194903000, 0.0237305000, 0.0342224000, 0.0714032000, 0.1765310000, 0.4682680000, 1.2281700000", \
                    "0.0309628000, 0.0375300000, 0.0508354000, 0.0801825000, 0.1766840000, 0.4683020000, 1.2281900000", \
                    "0.0508122000, 0.0615295000, 0.0826175000, 0.1194720000, 0.1963060000, 0.4683450000, 1.2282500000", \
                    "0.0856946000, 0.1013930000, 0.1346810000, 0.1939560000, 0.2864770000, 0.5054690000, 1.2283800000", \
                    "0.1536110000, 0.1747470000, 0.2221660000, 0.3145450000, 0.4628870000, 0.7046920000, 1.2941600000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0095999700, 0.0150070000, 0.0298817000, 0.0704710000, 0.1753300000, 0.4662350000, 1.2239400000", \
                    "0.0102809000, 0.0151104000, 0.0299127000, 0.0704819000, 0.1753340000, 0.4662360000, 1.2239400000", \
                    "0.0161695000, 0.0205727000, 0.0320423000, 0.0705278000, 0.1753420000, 0.4662440000, 1.2239500000", \
                    "0.0262907000, 0.0329640000, 0.0463833000, 0.0768994000, 0.1753850000, 0.4662630000, 1.2239500000", \
                    "0.0442006000, 0.0542705000, 0.0748599000, 0.1123560000, 0.1909100000, 0.4664080000, 1.2240300000", \
                    "0.0774613000, 0.0918996000, 0.1222390000, 0.1790750000, 0.2734820000, 0.4958220000, 1.2241100000", \
                    "0.1429120000, 0.1632120000, 0.2064700000, 0.2895420000, 0.4318140000, 0.6792330000, 1.2753300000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0262580398, 0.0268932597, 0.0276317997, 0.0281248196, 0.0283481993, 0.0284399985, 0.0284759964", \
                    "0.0256307398, 0.0261192597, 0.0269283597, 0.0277063196, 0.0281501993, 0.0283535985, 0.0283859964", \
                    "0.0255398397, 0.0257407197, 0.0262364397, 0.0270673196, 0.0277739993, 0.0281717985, 0.0283319964", \
                    "0.0262650597, 0.0262065597, 0.0262484997, 0.0266272195, 0.0272969993, 0.0278459985, 0.0281519964", \
                    "0.0291065397, 0.0286630196, 0.0280304996, 0.0274490995, 0.0273131992, 0.0275975984, 0.0278279963", \
                    "0.0371131195, 0.0360633595, 0.0343312195, 0.0321010193, 0.0300131991, 0.0286811983, 0.0280079962", \
                    "0.0575602192, 0.0556072192, 0.0520005591, 0.0468532790, 0.0410003987, 0.0352259979, 0.0312659959");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0081157402, -0.0073933870, -0.0065169443, -0.0059283444, -0.0056660606, -0.0055564833, -0.0055190151", \
                    "-0.0093492882, -0.0086264850, -0.0074800783, -0.0064429904, -0.0058904026, -0.0056448893, -0.0055511711", \
                    "-0.0101748822, -0.0097267590, -0.0086942743, -0.0073334384, -0.0063479866, -0.0058386653, -0.0056320151", \
                    "-0.0101756282, -0.0100515411, -0.0095421363, -0.0084070384, -0.0070967586, -0.0061914193, -0.0057763831", \
                    "-0.0082384823, -0.0086325071, -0.0089774003, -0.0088235004, -0.0079135587, -0.0067506034, -0.0060425272", \
                    "-0.0009616424, -0.0023248952, -0.0043964385, -0.0063065266, -0.0072061428, -0.0069413875, -0.0062732173", \
                    "0.0190381313, 0.0164495285, 0.0115611652, 0.0049922092, -0.0004910801, -0.0039439818, -0.0052044216");
                }
            }
        }
    }
}
