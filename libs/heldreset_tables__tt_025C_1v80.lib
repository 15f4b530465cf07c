/*
 * Written by heldreset-tables from ngspice runs on netlists extracted with Magic from the kit's layouts. The report reports/tt_025C_1v80.md names the run that made these values. A library to time designs with: it holds only whole cells, each with every timing arc and limit of the kit's cell; a cell with any arc that missed the kit comparison, or not measured in full, is left out whole; see UNMET.md.
 */
library ("heldreset_tables__tt_025C_1v80") {
    technology (cmos);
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
    lu_table_template ("del_1_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__buf";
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
        pin ("A") {
            direction : input;
            capacitance : 0.0020991709;
            rise_capacitance : 0.0022067875;
            fall_capacitance : 0.0019915543;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            max_capacitance : 0.1300150000;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0525736099, 0.0599597473, 0.0775227327, 0.1198798815, 0.2248582110, 0.4890333013, 1.1560887618", \
                        "0.0572236935, 0.0645617717, 0.0820790743, 0.1244853967, 0.2295388250, 0.4937354429, 1.1607895660", \
                        "0.0681527992, 0.0753775000, 0.0927868390, 0.1352678306, 0.2405604880, 0.5049140821, 1.1720273401", \
                        "0.0876832679, 0.0950092492, 0.1125224354, 0.1549592804, 0.2604376337, 0.5250269392, 1.1922663217", \
                        "0.1137796843, 0.1214309671, 0.1390282245, 0.1816026452, 0.2874378463, 0.5521789496, 1.2195738537", \
                        "0.1428950396, 0.1519010324, 0.1706100956, 0.2131220947, 0.3187148727, 0.5840888114, 1.2515587272", \
                        "0.1601095123, 0.1723431768, 0.1956319476, 0.2403192827, 0.3454713291, 0.6104385639, 1.2786602829");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0656107572, 0.0708849572, 0.0819321792, 0.1052031910, 0.1588419950, 0.2909242285, 0.6282536359", \
                        "0.0704756843, 0.0757357116, 0.0867772970, 0.1100573863, 0.1637045344, 0.2958800611, 0.6331223395", \
                        "0.0831982924, 0.0884218087, 0.0994500536, 0.1227651051, 0.1764556640, 0.3088388391, 0.6459146726", \
                        "0.1133983021, 0.1186640723, 0.1297791724, 0.1532468229, 0.2070679686, 0.3398401648, 0.6766507214", \
                        "0.1659647539, 0.1721423329, 0.1845993831, 0.2096421760, 0.2646048875, 0.3977474952, 0.7341962021", \
                        "0.2464355264, 0.2544497576, 0.2698202711, 0.2978820783, 0.3546821056, 0.4892510458, 0.8257925311", \
                        "0.3713086051, 0.3818232866, 0.4019391455, 0.4367520940, 0.4984316094, 0.6335395977, 0.9700806942");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0224013186, 0.0314238561, 0.0546184594, 0.1138793199, 0.2638867260, 0.6428896775, 1.6003958864", \
                        "0.0224229044, 0.0314221525, 0.0546235453, 0.1138801799, 0.2638886077, 0.6428899653, 1.6003963040", \
                        "0.0225061413, 0.0314627330, 0.0546398984, 0.1138810292, 0.2638897364, 0.6428907191, 1.6003958785", \
                        "0.0237781203, 0.0325604751, 0.0552154040, 0.1139763068, 0.2638899822, 0.6428911086, 1.6003965075", \
                        "0.0268860869, 0.0348753516, 0.0565897254, 0.1149501823, 0.2644003772, 0.6428911497, 1.6003965546", \
                        "0.0347443911, 0.0416672222, 0.0607518817, 0.1161655776, 0.2650848154, 0.6437020388, 1.6003984440", \
                        "0.0494230966, 0.0569300661, 0.0737153919, 0.1222265184, 0.2663595816, 0.6444971878, 1.6014092130");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0162759918, 0.0206354191, 0.0310590572, 0.0569955175, 0.1245567327, 0.2996265940, 0.7437852676", \
                        "0.0162848046, 0.0206473391, 0.0310658937, 0.0569977426, 0.1245569594, 0.2996264594, 0.7437853331", \
                        "0.0163387826, 0.0207179176, 0.0311179462, 0.0570158475, 0.1245616203, 0.2996265744, 0.7437853239", \
                        "0.0171148553, 0.0213042120, 0.0315430977, 0.0572011631, 0.1245989099, 0.2996295967, 0.7437850970", \
                        "0.0221911460, 0.0262729616, 0.0360064722, 0.0607864154, 0.1262670695, 0.2997478950, 0.7437845592", \
                        "0.0315688620, 0.0360571877, 0.0454852802, 0.0680599236, 0.1305427710, 0.3022869217, 0.7444796603", \
                        "0.0454507539, 0.0511577513, 0.0622567950, 0.0840361935, 0.1401467340, 0.3051221315, 0.7470726281");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__inv";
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
        pin ("A") {
            direction : input;
            capacitance : 0.0024060920;
            rise_capacitance : 0.0024275829;
            fall_capacitance : 0.0023846010;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            max_capacitance : 0.1812840000;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0220810463, 0.0278744345, 0.0426893591, 0.0809957190, 0.1820804678, 0.4512988251, 1.1698813734", \
                        "0.0272508600, 0.0329329904, 0.0477651795, 0.0863135654, 0.1876527513, 0.4570145317, 1.1756601585", \
                        "0.0397070820, 0.0459049404, 0.0604525737, 0.0989669939, 0.2005640743, 0.4701682195, 1.1889414001", \
                        "0.0595098849, 0.0695113436, 0.0897593576, 0.1292101229, 0.2307224853, 0.5005714369, 1.2195587958", \
                        "0.0890358711, 0.1051952860, 0.1378174505, 0.1960653575, 0.3014051333, 0.5710663804, 1.2902372030", \
                        "0.1335267618, 0.1584453903, 0.2102077558, 0.3039783100, 0.4581864265, 0.7349206784, 1.4536411275", \
                        "0.2063449389, 0.2424321494, 0.3197775226, 0.4667076848, 0.7144419899, 1.1054497050, 1.8321459858");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0145255882, 0.0176137824, 0.0255188330, 0.0460833961, 0.1005513215, 0.2457698513, 0.6334546568", \
                        "0.0193024856, 0.0224182025, 0.0304215243, 0.0511184959, 0.1056740881, 0.2509338164, 0.6386352419", \
                        "0.0269503409, 0.0318590253, 0.0419184527, 0.0628260831, 0.1174848116, 0.2628101034, 0.6505410003", \
                        "0.0367844575, 0.0445309486, 0.0603956036, 0.0893371642, 0.1449030007, 0.2902386158, 0.6779912647", \
                        "0.0474407005, 0.0596470627, 0.0846646348, 0.1302358589, 0.2070758505, 0.3538139706, 0.7413885116", \
                        "0.0539069053, 0.0729461788, 0.1121452722, 0.1838924342, 0.3045780744, 0.5002362888, 0.8881867612", \
                        "0.0422922787, 0.0714971426, 0.1320930918, 0.2440395252, 0.4338210570, 0.7403662333, 1.2296515527");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0178136956, 0.0254304875, 0.0457746068, 0.1001387532, 0.2452925667, 0.6329024480, 1.6679476324", \
                        "0.0178112153, 0.0254247641, 0.0457693614, 0.1001379646, 0.2452940184, 0.6329026612, 1.6679478115", \
                        "0.0227828948, 0.0284604482, 0.0463212660, 0.1001387288, 0.2452939034, 0.6329027943, 1.6679478446", \
                        "0.0369048524, 0.0435897618, 0.0577459014, 0.1028021101, 0.2452939696, 0.6329029591, 1.6679476597", \
                        "0.0607966239, 0.0711348252, 0.0918556910, 0.1313128400, 0.2511500284, 0.6329026572, 1.6679478337", \
                        "0.0989921297, 0.1162418451, 0.1503872302, 0.2095916994, 0.3146417521, 0.6422039914, 1.6679477265", \
                        "0.1623435933, 0.1883999149, 0.2435310019, 0.3421591949, 0.4984405137, 0.7755811965, 1.6787321709");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0086204889, 0.0123935017, 0.0223475290, 0.0490905061, 0.1205037184, 0.3112384469, 0.8205753179", \
                        "0.0097145077, 0.0129034851, 0.0223499442, 0.0490906364, 0.1205018792, 0.3112392083, 0.8205750371", \
                        "0.0156289543, 0.0188116239, 0.0260393263, 0.0495285774, 0.1205042826, 0.3112392690, 0.8205752538", \
                        "0.0262810739, 0.0310484748, 0.0409291805, 0.0603889707, 0.1218149108, 0.3112396788, 0.8205747962", \
                        "0.0450736708, 0.0525472279, 0.0676786534, 0.0955030662, 0.1471265847, 0.3132243769, 0.8205750917", \
                        "0.0787341956, 0.0904008701, 0.1140392630, 0.1568560034, 0.2300340437, 0.3665832097, 0.8221093904", \
                        "0.1412283319, 0.1592635874, 0.1960476563, 0.2628011151, 0.3753245271, 0.5612720135, 0.9273483156");
                }
            }
        }
    }
}
