/*
 * REFERENCE TABLES, NOT FOR TIMING DESIGNS. Written by heldreset-tables from ngspice runs on netlists extracted with Magic from the kit's layouts. The report reports/tt_025C_1v80_dense.md names the run that made these values. Every measured table, those whose kit comparison missed too (see UNMET.md), on the spec's reference grids; for comparisons of delay and constraint engines with our own simulation.
 */
library ("heldreset_tables__tt_025C_1v80_dense") {
    technology (cmos);
    define (violation_delay_degrade_pct, timing, float);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    default_max_transition : 1.5000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    lu_table_template ("constraint_13_0_1") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_7_7_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0240000000;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0017824553;
            rise_capacitance : 0.0018623952;
            fall_capacitance : 0.0017025154;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_13_0_1") {
                    index_1 ("0.0100000000, 0.0151824000, 0.0230506000, 0.0349964000, 0.0531329000, 0.0806686000, 0.1224740000, 0.1859460000, 0.2823110000, 0.4286160000, 0.6507430000, 0.9879850000, 1.5000000000");
                    values ("0.1572916667, 0.1576477500, 0.1584017240, 0.1595527448, 0.1619935059, 0.1675726667, 0.2041233333, 0.3099100000, 0.4705183333, 0.7143600000, 1.0845716667, 1.6466416667, 2.5000000000");
                }
                fall_constraint ("constraint_13_0_1") {
                    index_1 ("0.0100000000, 0.0151824000, 0.0230506000, 0.0349964000, 0.0531329000, 0.0806686000, 0.1224740000, 0.1859460000, 0.2823110000, 0.4286160000, 0.6507430000, 0.9879850000, 1.5000000000");
                    values ("0.2155729167, 0.2160021651, 0.2171198729, 0.2194629262, 0.2241744154, 0.2334984947, 0.2537199926, 0.3099100000, 0.4705183333, 0.7143600000, 1.0845716667, 1.6466416667, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0019650342;
            rise_capacitance : 0.0020645786;
            fall_capacitance : 0.0018654898;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_7_7_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values ("0.0687294793, 0.0735311944, 0.0843534205, 0.1063807886, 0.1468878257, 0.2034917100, 0.2646837694", \
                        "0.0632342632, 0.0679582104, 0.0787796872, 0.1008473261, 0.1415390884, 0.1983369624, 0.2594357489", \
                        "0.0514778980, 0.0562413053, 0.0670929374, 0.0893600955, 0.1298266936, 0.1862405967, 0.2469862052", \
                        "0.0317852185, 0.0367348149, 0.0477733123, 0.0699829555, 0.1081867371, 0.1618852006, 0.2204215340", \
                        "0.0073453790, 0.0121244962, 0.0230288436, 0.0450025750, 0.0814270844, 0.1310433373, 0.1841224847", \
                        "-0.0195429225, -0.0148557633, -0.0042634032, 0.0167287116, 0.0522591741, 0.0994226297, 0.1480963246", \
                        "-0.0405217267, -0.0359934804, -0.0259167099, -0.0060489433, 0.0282826005, 0.0738707638, 0.1194741884");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values ("0.1115896662, 0.1166016347, 0.1294503744, 0.1608155810, 0.2346990676, 0.3865256067, 0.6453624359", \
                        "0.1062067185, 0.1112517165, 0.1240400130, 0.1554315540, 0.2294152726, 0.3810702379, 0.6399656918", \
                        "0.0956626028, 0.1008316934, 0.1136167209, 0.1450249824, 0.2191843419, 0.3699590430, 0.6280817301", \
                        "0.0746917181, 0.0796048702, 0.0922658045, 0.1237414902, 0.1976118259, 0.3472167234, 0.6034168419", \
                        "0.0368061080, 0.0416851516, 0.0542745039, 0.0853628170, 0.1583663914, 0.3055260797, 0.5606528199", \
                        "-0.0177802114, -0.0126300408, 0.0003634394, 0.0317173052, 0.1031388849, 0.2469797409, 0.5001140096", \
                        "-0.0828474732, -0.0776288016, -0.0643545574, -0.0327523938, 0.0376860904, 0.1779643359, 0.4274885357");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_7_7_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values ("-0.0346834574, -0.0394934574, -0.0503907532, -0.0723093366, -0.1069074217, -0.1508840571, -0.1888517868", \
                        "-0.0302698629, -0.0350798629, -0.0459771588, -0.0678957422, -0.1023038273, -0.1462804627, -0.1841630039", \
                        "-0.0211209887, -0.0260640721, -0.0370896307, -0.0588182141, -0.0927376005, -0.1361453092, -0.1738378504", \
                        "-0.0055048562, -0.0104479396, -0.0214734982, -0.0430120816, -0.0761762064, -0.1183934407, -0.1555107289", \
                        "0.0158716274, 0.0111185440, 0.0002829854, -0.0207461287, -0.0537202535, -0.0950748542, -0.1316577695", \
                        "0.0407454539, 0.0361823704, 0.0259012972, 0.0056413841, -0.0273327407, -0.0684973414, -0.1048902567", \
                        "0.0587094311, 0.0541463477, 0.0444189624, 0.0252239723, -0.0073914048, -0.0490218153, -0.0856097365");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values ("-0.0278404800, -0.0327426817, -0.0455169736, -0.0768102763, -0.1450652780, -0.2667677925, -0.4562376196", \
                        "-0.0235314320, -0.0284563164, -0.0411241926, -0.0723019943, -0.1405395815, -0.2624384310, -0.4526748989", \
                        "-0.0141938663, -0.0189320686, -0.0311981281, -0.0620092370, -0.1302313852, -0.2528269228, -0.4457071340", \
                        "0.0068417846, 0.0018542204, -0.0106184154, -0.0409985451, -0.1087441539, -0.2331288066, -0.4343182835", \
                        "0.0455157703, 0.0401068125, 0.0267900771, -0.0041715806, -0.0715587726, -0.1970978077, -0.4066137055", \
                        "0.0990828668, 0.0936327559, 0.0800474662, 0.0485832599, -0.0190819691, -0.1451065328, -0.3590611701", \
                        "0.1582245689, 0.1530245311, 0.1399138532, 0.1093275402, 0.0425748103, -0.0828800338, -0.2986898972");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            max_capacitance : 0.1748760000;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.2970545862, 0.3056273691, 0.3245352141, 0.3662876305, 0.4675337334, 0.7311957672, 1.4289936097", \
                        "0.3018831857, 0.3104561802, 0.3293639916, 0.3711163871, 0.4723622695, 0.7360245736, 1.4338223751", \
                        "0.3131179648, 0.3216903467, 0.3405985404, 0.3823511790, 0.4836013438, 0.7472635855, 1.4450614172", \
                        "0.3390610011, 0.3476334029, 0.3665427376, 0.4082962036, 0.5095485612, 0.7732109448, 1.4710091886", \
                        "0.3882751745, 0.3968486172, 0.4157592226, 0.4575132534, 0.5587648887, 0.8224292500, 1.5202282856", \
                        "0.4589003677, 0.4674787460, 0.4863950831, 0.5281520521, 0.6293971286, 0.8930683565, 1.5908709829", \
                        "0.5494662852, 0.5580564631, 0.5769866711, 0.6187509018, 0.7199981785, 0.9836783092, 1.6814924961");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.3401378869, 0.3481718393, 0.3646787643, 0.3964053839, 0.4594573949, 0.6031860437, 0.9709175280", \
                        "0.3450938095, 0.3531286487, 0.3696360657, 0.4013628117, 0.4644143830, 0.6081483043, 0.9760766788", \
                        "0.3564617377, 0.3644966762, 0.3810059899, 0.4127317512, 0.4757826923, 0.6195242102, 0.9878626906", \
                        "0.3823205535, 0.3903571335, 0.4068676008, 0.4385934191, 0.5016439669, 0.6453966198, 1.0144849680", \
                        "0.4299621558, 0.4379998707, 0.4545093435, 0.4862378905, 0.5492879232, 0.6930476297, 1.0631520020", \
                        "0.4970343137, 0.5050743757, 0.5215853513, 0.5533190654, 0.6163715639, 0.7601330972, 1.1309607316", \
                        "0.5808484449, 0.5888924879, 0.6054072391, 0.6371440315, 0.7001995413, 0.8439621875, 1.2149317990");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.0307245452, 0.0381479099, 0.0568055176, 0.1064169445, 0.2448696717, 0.6217128963, 1.6254235824", \
                        "0.0307232004, 0.0381496752, 0.0568046367, 0.1064171635, 0.2448694208, 0.6217131250, 1.6254240037", \
                        "0.0307282480, 0.0381438561, 0.0568083093, 0.1064168086, 0.2448707075, 0.6217131515, 1.6254243940", \
                        "0.0307350151, 0.0381405626, 0.0568141623, 0.1064181622, 0.2448731017, 0.6217122539, 1.6254177055", \
                        "0.0307422942, 0.0381462312, 0.0568197749, 0.1064215801, 0.2448742285, 0.6217121168, 1.6254177226", \
                        "0.0307715514, 0.0381658181, 0.0568438689, 0.1064382850, 0.2448775686, 0.6217162412, 1.6254256428", \
                        "0.0308396737, 0.0382504411, 0.0569001859, 0.1064725114, 0.2448936983, 0.6217160033, 1.6254257526");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.0296137957, 0.0346000072, 0.0457075691, 0.0710586580, 0.1341489832, 0.3083990328, 0.7915616892", \
                        "0.0296187558, 0.0346008219, 0.0457107728, 0.0710586411, 0.1341485638, 0.3083993483, 0.7915605395", \
                        "0.0296282601, 0.0346108117, 0.0457171060, 0.0710575543, 0.1341459601, 0.3083987553, 0.7915581801", \
                        "0.0296338245, 0.0346165230, 0.0457201439, 0.0710590016, 0.1341451672, 0.3083982369, 0.7915555771", \
                        "0.0296381430, 0.0346254762, 0.0457219761, 0.0710606735, 0.1341447637, 0.3083982746, 0.7915509069", \
                        "0.0296345984, 0.0346268142, 0.0457120300, 0.0710663750, 0.1341488561, 0.3083990366, 0.7915482093", \
                        "0.0296692330, 0.0346564332, 0.0457415452, 0.0710718979, 0.1341540687, 0.3084007737, 0.7915479393");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.1647008363, 0.1734068207, 0.1914351956, 0.2268831619, 0.2913760506, 0.4316960505, 0.8029712014", \
                        "0.1695576416, 0.1782663389, 0.1962991026, 0.2317547673, 0.2962695834, 0.4366329375, 0.8078653050", \
                        "0.1819661343, 0.1906680180, 0.2086917549, 0.2441379884, 0.3086827933, 0.4491384277, 0.8202821034", \
                        "0.2131629644, 0.2218509273, 0.2398395534, 0.2752334668, 0.3397922752, 0.4804262492, 0.8514161418", \
                        "0.2886668381, 0.2972894804, 0.3151621810, 0.3504508046, 0.4149501926, 0.5558563471, 0.9266795326", \
                        "0.4450956163, 0.4552172114, 0.4756532329, 0.5141427820, 0.5793249934, 0.7202499255, 1.0909149124", \
                        "0.7038748376, 0.7172392607, 0.7443463424, 0.7938831695, 0.8629882474, 1.0042512028, 1.3751573016");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.0322350440, 0.0378534275, 0.0505508410, 0.0775021351, 0.1340553045, 0.3043356183, 0.7894021608", \
                        "0.0322536439, 0.0378714268, 0.0505638611, 0.0775199418, 0.1340738260, 0.3043360554, 0.7894020582", \
                        "0.0322989384, 0.0379022910, 0.0505855613, 0.0775600714, 0.1341035949, 0.3043360469, 0.7894027944", \
                        "0.0323145439, 0.0379034344, 0.0506122939, 0.0776056480, 0.1341369329, 0.3043260659, 0.7894018409", \
                        "0.0323045307, 0.0379317703, 0.0506963248, 0.0776563585, 0.1340828870, 0.3042950369, 0.7894027381", \
                        "0.0412465841, 0.0470069677, 0.0596323868, 0.0840482349, 0.1357455288, 0.3043202215, 0.7894022176", \
                        "0.0604961750, 0.0679167493, 0.0839439548, 0.1053682072, 0.1440644065, 0.3062017251, 0.7901042276");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            capacitance : 0.0037435481;
            rise_capacitance : 0.0037410485;
            fall_capacitance : 0.0037460476;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_7_7_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values ("-0.2038390037, -0.1994517897, -0.1907651180, -0.1736920229, -0.1337239024, -0.0213200672, 0.2536075033", \
                        "-0.2093341961, -0.2048111073, -0.1962173863, -0.1790904190, -0.1393314617, -0.0277457115, 0.2450750614", \
                        "-0.2218918148, -0.2173787926, -0.2088504625, -0.1917095423, -0.1522579376, -0.0427676225, 0.2255051530", \
                        "-0.2505086352, -0.2461900395, -0.2378682863, -0.2207687178, -0.1821943307, -0.0769134179, 0.1815493575", \
                        "-0.3046903858, -0.3004349578, -0.2925895839, -0.2757186611, -0.2382426635, -0.1397830105, 0.1022745869", \
                        "-0.3819306886, -0.3778135972, -0.3706083551, -0.3542881283, -0.3179308362, -0.2271680200, -0.0053148472", \
                        "-0.4805031215, -0.4767000084, -0.4701415276, -0.4546684210, -0.4194369771, -0.3365795005, -0.1365199125");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("vio_7_7_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values ("0.2825123612, 0.2815748612, 0.2844138757, 0.3003931892, 0.3499743170, 0.4680071235, 0.6867833943", \
                        "0.2873701901, 0.2864326901, 0.2892717047, 0.3052510181, 0.3548321459, 0.4728649524, 0.6915037440", \
                        "0.2984314797, 0.2974939797, 0.3002779943, 0.3162573077, 0.3658384356, 0.4838712421, 0.7025100337", \
                        "0.3234595166, 0.3224186509, 0.3252026655, 0.3411819789, 0.3907631068, 0.5084772535, 0.7263499201", \
                        "0.3708873783, 0.3700027627, 0.3729430273, 0.3889223407, 0.4384813252, 0.5551013806, 0.7706479146", \
                        "0.4416171389, 0.4407325233, 0.4434277879, 0.4594071013, 0.5083188992, 0.6229079786, 0.8354003684", \
                        "0.5348095646, 0.5338084378, 0.5366599524, 0.5522953557, 0.5999187700, 0.7101178334, 0.9185169607");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                when : "!CLK";
                sdf_cond : "!CLK";
                fall_constraint ("constraint_13_0_1") {
                    index_1 ("0.0100000000, 0.0151824000, 0.0230506000, 0.0349964000, 0.0531329000, 0.0806686000, 0.1224740000, 0.1859460000, 0.2823110000, 0.4286160000, 0.6507430000, 0.9879850000, 1.5000000000");
                    values ("0.1774479167, 0.1795227500, 0.1834466679, 0.1906445271, 0.2031686892, 0.2243866454, 0.2593927621, 0.3155350000, 0.4705183333, 0.7143600000, 1.0845716667, 1.6466416667, 2.5000000000");
                }
            }
        }
    }
}
