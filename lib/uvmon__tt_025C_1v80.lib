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
            capacitance : 0.0097913611;
            rise_capacitance : 0.0097924444;
            fall_capacitance : 0.0097902778;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.7200000000;
            max_transition : 1.2941400000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0142878000, 0.0183369000, 0.0288257000, 0.0564006000, 0.1268820000, 0.3220170000, 0.8301120000", \
                    "0.0194814000, 0.0233755000, 0.0338129000, 0.0615173000, 0.1321150000, 0.3273120000, 0.8354360000", \
                    "0.0271772000, 0.0335160000, 0.0459556000, 0.0735643000, 0.1442610000, 0.3395540000, 0.8477240000", \
                    "0.0367908000, 0.0468313000, 0.0666239000, 0.1011400000, 0.1716890000, 0.3669790000, 0.8751900000", \
                    "0.0487172000, 0.0640300000, 0.0954002000, 0.1509770000, 0.2380120000, 0.4329140000, 0.9409440000", \
                    "0.0627192000, 0.0847294000, 0.1312420000, 0.2183080000, 0.3577970000, 0.5867470000, 1.0938100000", \
                    "0.0772831000, 0.1081340000, 0.1743700000, 0.3026000000, 0.5205730000, 0.8829810000, 1.4474800000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0168393000, 0.0215126000, 0.0335124000, 0.0647978000, 0.1445550000, 0.3652750000, 0.9399490000", \
                    "0.0209928000, 0.0256127000, 0.0377570000, 0.0693437000, 0.1493090000, 0.3701280000, 0.9448450000", \
                    "0.0286864000, 0.0351570000, 0.0484125000, 0.0801140000, 0.1603510000, 0.3813510000, 0.9561450000", \
                    "0.0383034000, 0.0480965000, 0.0682489000, 0.1051170000, 0.1853360000, 0.4065010000, 0.9814130000", \
                    "0.0506779000, 0.0652882000, 0.0958925000, 0.1526340000, 0.2462770000, 0.4670530000, 1.0419000000", \
                    "0.0655603000, 0.0868414000, 0.1317210000, 0.2169760000, 0.3601310000, 0.6090290000, 1.1826600000", \
                    "0.0815044000, 0.1119220000, 0.1766550000, 0.3008830000, 0.5151360000, 0.8898170000, 1.5095200000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0102045000, 0.0156369000, 0.0305817000, 0.0713071000, 0.1764790000, 0.4682310000, 1.2281400000", \
                    "0.0118700000, 0.0163070000, 0.0306014000, 0.0713151000, 0.1764810000, 0.4682330000, 1.2281400000", \
                    "0.0194574000, 0.0237242000, 0.0342026000, 0.0713752000, 0.1764980000, 0.4682350000, 1.2281400000", \
                    "0.0309072000, 0.0375061000, 0.0508084000, 0.0801659000, 0.1766530000, 0.4682700000, 1.2281500000", \
                    "0.0507381000, 0.0614692000, 0.0825795000, 0.1194550000, 0.1962900000, 0.4683140000, 1.2282200000", \
                    "0.0855921000, 0.1013060000, 0.1346200000, 0.1939210000, 0.2864600000, 0.5054480000, 1.2283400000", \
                    "0.1534700000, 0.1746250000, 0.2220720000, 0.3144830000, 0.4628530000, 0.7046780000, 1.2941400000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0095726100, 0.0149728000, 0.0298501000, 0.0704386000, 0.1752970000, 0.4662020000, 1.2239100000", \
                    "0.0102549000, 0.0150778000, 0.0298809000, 0.0704489000, 0.1753020000, 0.4662040000, 1.2239100000", \
                    "0.0161518000, 0.0205592000, 0.0320240000, 0.0704926000, 0.1753070000, 0.4662120000, 1.2239100000", \
                    "0.0262546000, 0.0329321000, 0.0463639000, 0.0768775000, 0.1753550000, 0.4662290000, 1.2239200000", \
                    "0.0441286000, 0.0542239000, 0.0748260000, 0.1123410000, 0.1908940000, 0.4663750000, 1.2240000000", \
                    "0.0773694000, 0.0918298000, 0.1221880000, 0.1790400000, 0.2734680000, 0.4958000000, 1.2240800000", \
                    "0.1427870000, 0.1631040000, 0.2063880000, 0.2894910000, 0.4317830000, 0.6792190000, 1.2753100000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("0.0262128598, 0.0268414197, 0.0275711397, 0.0280582196, 0.0282779993, 0.0283697985, 0.0284039964", \
                    "0.0255920398, 0.0260753397, 0.0268756197, 0.0276443996, 0.0280835993, 0.0282833985, 0.0283139964", \
                    "0.0255072597, 0.0257036397, 0.0261923397, 0.0270131396, 0.0277109993, 0.0281051985, 0.0282599964", \
                    "0.0262335597, 0.0261734397, 0.0262112397, 0.0265820395, 0.0272411993, 0.0277829985, 0.0280799964", \
                    "0.0290788197, 0.0286333196, 0.0279977396, 0.0274114795, 0.0272681992, 0.0275417984, 0.0277739963", \
                    "0.0370906195, 0.0360377995, 0.0343020595, 0.0320680793, 0.0299735991, 0.0286343983, 0.0279539962", \
                    "0.0575441992, 0.0555877792, 0.0519760791, 0.0468241190, 0.0409661987, 0.0351863979, 0.0312119959");
                }
                fall_power ("energy_7x7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1200000000, 0.2800000000, 0.6500000000, 1.5000000000");
                    index_2("0.0020000000, 0.0052000000, 0.0140000000, 0.0380000000, 0.1000000000, 0.2720000000, 0.7200000000");
                    values("-0.0081735562, -0.0074560630, -0.0065862803, -0.0060023784, -0.0057420926, -0.0056333433, -0.0055961451", \
                    "-0.0094000662, -0.0086824110, -0.0075429523, -0.0065135144, -0.0059649226, -0.0057211373, -0.0056280851", \
                    "-0.0102187842, -0.0097742430, -0.0087490303, -0.0073979144, -0.0064191586, -0.0059135633, -0.0057084071", \
                    "-0.0102148862, -0.0100943451, -0.0095892603, -0.0084628744, -0.0071620086, -0.0062635633, -0.0058516231", \
                    "-0.0082722323, -0.0086692631, -0.0090182243, -0.0088706244, -0.0079703847, -0.0068174914, -0.0061153192", \
                    "-0.0009870260, -0.0023542712, -0.0044312505, -0.0063470806, -0.0072539328, -0.0069998695, -0.0063411673", \
                    "0.0190213913, 0.0164283785, 0.0115336792, 0.0049575412, -0.0005319455, -0.0039930858, -0.0052643796");
                }
            }
        }
    }
}
