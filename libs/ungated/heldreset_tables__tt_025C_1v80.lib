/*
 * NOT FOR TIMING DESIGNS. Written by heldreset-tables, run tt_025C_1v80-20261217T0924Z: every table measured, including the arcs that missed the kit gate and are left out of heldreset_tables__tt_025C_1v80.lib. For checks of OpenSTA and playback against our own simulation only.
 */
library ("heldreset_tables__tt_025C_1v80__ungated") {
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
    lu_table_template ("constraint_3_0_1") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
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
            capacitance : 0.0017736354;
            rise_capacitance : 0.0018630578;
            fall_capacitance : 0.0016842130;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1513102214, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2217447917, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0019599001;
            rise_capacitance : 0.0020615776;
            fall_capacitance : 0.0018582226;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.0762003581, 0.1899536133, 0.2671295166", \
                        "0.0020874023, 0.1056315104, 0.1687825521", \
                        "-0.0042729696, 0.0945638021, 0.1524200439");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1124389648, 0.3343322754, 0.6680994670", \
                        "0.0097412109, 0.2248026530, 0.5517578125", \
                        "-0.0574783325, 0.1547851562, 0.4759521484");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0373555501, -0.1384643555, -0.1882863363", \
                        "0.0207000732, -0.0745239258, -0.1207682292", \
                        "0.0249486287, -0.0680338542, -0.1143951416");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0270548503, -0.2247436523, -0.4657536825", \
                        "0.0761901855, -0.1256612142, -0.3981119792", \
                        "0.1381134033, -0.0608723958, -0.3368835449");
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
                    values ("0.3005617993, 0.3098269260, 0.3305364542, 0.3774266949, 0.4933910067, 0.7965832073, 1.5990864531", \
                        "0.3053212312, 0.3145864776, 0.3352959679, 0.3821859910, 0.4981506068, 0.8013429171, 1.6038459852", \
                        "0.3163605310, 0.3256260001, 0.3463357419, 0.3932262263, 0.5091948367, 0.8123871836, 1.6148900479", \
                        "0.3416676872, 0.3509337247, 0.3716446053, 0.4185365021, 0.5345055321, 0.8376982194, 1.6402021407", \
                        "0.3879638158, 0.3972299966, 0.4179419803, 0.4648347166, 0.5808037365, 0.8839979721, 1.6865030489", \
                        "0.4512036450, 0.4604736532, 0.4811898223, 0.5280840797, 0.6440456722, 0.9472454550, 1.7497550821", \
                        "0.5240176121, 0.5332966099, 0.5540225901, 0.6009194081, 0.7168785631, 1.0200891246, 1.8226112065");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.3461904226, 0.3542923805, 0.3707216226, 0.4018421564, 0.4627636101, 0.5993710803, 0.9433285316", \
                        "0.3511124567, 0.3592151949, 0.3756451730, 0.4067657072, 0.4676871460, 0.6043042176, 0.9486240385", \
                        "0.3623377839, 0.3704419816, 0.3868735158, 0.4179935595, 0.4789150294, 0.6155538369, 0.9606328088", \
                        "0.3876279335, 0.3957334864, 0.4121642862, 0.4432873468, 0.5042076541, 0.6408794440, 0.9873737879", \
                        "0.4327145085, 0.4408218846, 0.4572548852, 0.4883800195, 0.5493007434, 0.6859920510, 1.0344879979", \
                        "0.4933249855, 0.5014366801, 0.5178743376, 0.5490023981, 0.6099265104, 0.7466227101, 1.0966706568", \
                        "0.5617140143, 0.5698310811, 0.5862747707, 0.6174080791, 0.6783352024, 0.8150320816, 1.1654382148");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.0324551990, 0.0408115446, 0.0620007035, 0.1190870848, 0.2778567761, 0.7075040740, 1.8505607685", \
                        "0.0324579308, 0.0408105807, 0.0620037599, 0.1190873679, 0.2778563277, 0.7075045611, 1.8505609451", \
                        "0.0324597402, 0.0408114156, 0.0620054536, 0.1190881133, 0.2778570017, 0.7075043150, 1.8505604073", \
                        "0.0324621799, 0.0408131224, 0.0620163867, 0.1190917440, 0.2778598145, 0.7075025695, 1.8505544465", \
                        "0.0324452231, 0.0408192772, 0.0620073810, 0.1190906245, 0.2778625339, 0.7075034590, 1.8505591759", \
                        "0.0324887703, 0.0408413908, 0.0620403629, 0.1191021989, 0.2778657999, 0.7075067149, 1.8505616114", \
                        "0.0325568614, 0.0408994474, 0.0620810548, 0.1191367094, 0.2778754757, 0.7075070326, 1.8505609998");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.0298756779, 0.0347714605, 0.0454335667, 0.0696209017, 0.1292104213, 0.2928872146, 0.7486953241", \
                        "0.0298793457, 0.0347732389, 0.0454368533, 0.0696207936, 0.1292102436, 0.2928847533, 0.7486922698", \
                        "0.0298861915, 0.0347766429, 0.0454439098, 0.0696186253, 0.1292090458, 0.2928832761, 0.7486871580", \
                        "0.0298731352, 0.0347836624, 0.0454404600, 0.0696275375, 0.1292124151, 0.2928831412, 0.7486772946", \
                        "0.0298754277, 0.0347910359, 0.0454472107, 0.0696310868, 0.1292137757, 0.2928813888, 0.7486641798", \
                        "0.0298961780, 0.0348067196, 0.0454572891, 0.0696347580, 0.1292186125, 0.2928830408, 0.7486546097", \
                        "0.0299211417, 0.0348280715, 0.0454722068, 0.0696441810, 0.1292212735, 0.2928830002, 0.7486524765");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.1594814369, 0.1680649522, 0.1856603067, 0.2197120419, 0.2828638414, 0.4151128852, 0.7469054230", \
                        "0.1643329547, 0.1729196670, 0.1905214376, 0.2245812414, 0.2877554196, 0.4200878740, 0.7522069701", \
                        "0.1767343268, 0.1853253082, 0.2029127037, 0.2369628128, 0.3001693497, 0.4326811510, 0.7655533584", \
                        "0.2079381672, 0.2165137465, 0.2340636734, 0.2680630868, 0.3312955797, 0.4641505193, 0.7986944334", \
                        "0.2834569753, 0.2919623013, 0.3093946680, 0.3433129621, 0.4065114908, 0.5398733001, 0.8777257685", \
                        "0.4375266064, 0.4477879553, 0.4681519767, 0.5057240085, 0.5704349536, 0.7040501404, 1.0468017521", \
                        "0.6906291234, 0.7045136548, 0.7319222004, 0.7813696752, 0.8530510101, 0.9873694950, 1.3351961722");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013271800, 0.0035228100, 0.0093508200, 0.0248204000, 0.0658824000, 0.1748760000");
                    values ("0.0316655193, 0.0370073930, 0.0489363901, 0.0754676971, 0.1298381670, 0.2886787277, 0.7464210156", \
                        "0.0316834392, 0.0370265460, 0.0489524553, 0.0754833184, 0.1298557324, 0.2886753803, 0.7464203643", \
                        "0.0316956399, 0.0370583890, 0.0489812496, 0.0755241872, 0.1298938093, 0.2886650181, 0.7464200911", \
                        "0.0317251051, 0.0370850641, 0.0490250460, 0.0755785843, 0.1299246931, 0.2886381303, 0.7464159719", \
                        "0.0317632328, 0.0371559784, 0.0491372525, 0.0756553997, 0.1298707662, 0.2885706976, 0.7464117710", \
                        "0.0416406205, 0.0471711130, 0.0588932944, 0.0832663055, 0.1325127507, 0.2886599300, 0.7464070264", \
                        "0.0616661286, 0.0688930055, 0.0837298260, 0.1080185678, 0.1445216770, 0.2909877667, 0.7471591608");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            capacitance : 0.0037372934;
            rise_capacitance : 0.0037348872;
            fall_capacitance : 0.0037396996;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.2017944336, -0.0654052734, 0.2639592489", \
                        "-0.3430297852, -0.2232360840, 0.0545247396", \
                        "-0.4456293742, -0.3347981771, -0.0842742920");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2767537435, 0.4214813232, 0.6988372803", \
                        "0.4025207520, 0.5449422201, 0.8154296875", \
                        "0.4992482503, 0.6360677083, 0.8990325928");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                when : "!CLK";
                sdf_cond : "!CLK";
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1790201823, 0.8333333333, 2.5000000000");
                }
            }
        }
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
            capacitance : 0.0020785804;
            rise_capacitance : 0.0021969564;
            fall_capacitance : 0.0019602043;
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
                    values ("0.0536579443, 0.0616673137, 0.0807904288, 0.1269600952, 0.2414115386, 0.5294268782, 1.2566763482", \
                        "0.0582446587, 0.0662014407, 0.0852749279, 0.1315017306, 0.2460384636, 0.5340797832, 1.2613287120", \
                        "0.0689197786, 0.0767551921, 0.0957019485, 0.1420208926, 0.2568248013, 0.5450417487, 1.2723571967", \
                        "0.0873211579, 0.0952363197, 0.1142710686, 0.1605356576, 0.2755494714, 0.5640299744, 1.2914853824", \
                        "0.1107084455, 0.1188585713, 0.1378843878, 0.1842948819, 0.2996629887, 0.5883264132, 1.3159630332", \
                        "0.1332844769, 0.1425761889, 0.1624270540, 0.2086126366, 0.3237872051, 0.6130904975, 1.3408352446", \
                        "0.1336236129, 0.1460520561, 0.1699500770, 0.2175914623, 0.3321674263, 0.6210954227, 1.3496014592");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0683245361, 0.0735973847, 0.0845663406, 0.1074448299, 0.1595962669, 0.2868770697, 0.5803984366", \
                        "0.0732452532, 0.0785034305, 0.0894656502, 0.1123506815, 0.1645091978, 0.2919260649, 0.5863356502", \
                        "0.0862787856, 0.0915076929, 0.1024535755, 0.1253654391, 0.1775592984, 0.3052691525, 0.6016612891", \
                        "0.1177296915, 0.1229663636, 0.1339664221, 0.1570019815, 0.2093118360, 0.3375680724, 0.6382028069", \
                        "0.1756748900, 0.1818246829, 0.1941292031, 0.2186657306, 0.2719691924, 0.4007996820, 0.7091922826", \
                        "0.2682395242, 0.2762752998, 0.2916325648, 0.3193664190, 0.3747436518, 0.5051134552, 0.8238842183", \
                        "0.4192439047, 0.4299005194, 0.4501799536, 0.4850965935, 0.5459089491, 0.6769993916, 1.0026005194");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0238765962, 0.0337047127, 0.0589173974, 0.1231476796, 0.2856239341, 0.6961219619, 1.7331968033", \
                        "0.0238994077, 0.0337165959, 0.0589165635, 0.1231487295, 0.2856257427, 0.6961225539, 1.7331972227", \
                        "0.0239830298, 0.0337597170, 0.0589222583, 0.1231470385, 0.2856267782, 0.6961229222, 1.7331973200", \
                        "0.0251674145, 0.0347809227, 0.0594693358, 0.1232233210, 0.2856256084, 0.6961224776, 1.7331969249", \
                        "0.0279009981, 0.0367597369, 0.0606464470, 0.1241811655, 0.2861232342, 0.6961231085, 1.7331974371", \
                        "0.0351971841, 0.0428642971, 0.0641664092, 0.1251409018, 0.2868501719, 0.6969164012, 1.7331974585", \
                        "0.0498054007, 0.0575850587, 0.0758976867, 0.1301036870, 0.2878268703, 0.6977264055, 1.7341851026");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0012632100, 0.0031913700, 0.0080627200, 0.0203697000, 0.0514623000, 0.1300150000");
                    values ("0.0165229676, 0.0207490231, 0.0309084316, 0.0559697434, 0.1211391794, 0.2906194736, 0.7211648807", \
                        "0.0165312108, 0.0207598325, 0.0309158369, 0.0559716184, 0.1211393146, 0.2906189258, 0.7211646951", \
                        "0.0165745529, 0.0208115044, 0.0309602818, 0.0559888852, 0.1211414178, 0.2906174934, 0.7211650422", \
                        "0.0170637110, 0.0212266834, 0.0312574648, 0.0561255542, 0.1211707582, 0.2906165529, 0.7211649812", \
                        "0.0221796782, 0.0261481789, 0.0356263254, 0.0595246508, 0.1226538638, 0.2907181351, 0.7211652974", \
                        "0.0317879307, 0.0362140531, 0.0454289783, 0.0671652754, 0.1272259262, 0.2931589829, 0.7218078090", \
                        "0.0462664217, 0.0518874287, 0.0628562895, 0.0841435403, 0.1377280170, 0.2963476170, 0.7242927921");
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
            capacitance : 0.0023570610;
            rise_capacitance : 0.0023992762;
            fall_capacitance : 0.0023148458;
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
                    values ("0.0248784604, 0.0316198345, 0.0488562035, 0.0933812694, 0.2108014169, 0.5234641194, 1.3579731054", \
                        "0.0302084241, 0.0368285997, 0.0540716758, 0.0988845082, 0.2166170212, 0.5294613607, 1.3640504548", \
                        "0.0439614159, 0.0503736887, 0.0673017164, 0.1120734624, 0.2301175050, 0.5432657641, 1.3780184841", \
                        "0.0681999100, 0.0784474981, 0.0993286806, 0.1437715308, 0.2617321653, 0.5751911943, 1.4102205416", \
                        "0.1078634466, 0.1243875620, 0.1577134928, 0.2175809698, 0.3359704164, 0.6492682252, 1.4845636030", \
                        "0.1741542428, 0.2001346365, 0.2534829220, 0.3493559301, 0.5078351675, 0.8215301471, 1.6564517086", \
                        "0.2935961169, 0.3320768079, 0.4136296763, 0.5657417297, 0.8191665318, 1.2214692968, 2.0545677294");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0137008191, 0.0165809525, 0.0239692145, 0.0432508875, 0.0943970999, 0.2307902933, 0.5949295997", \
                        "0.0182574771, 0.0212715198, 0.0287408165, 0.0481256479, 0.0993376258, 0.2357608719, 0.5999124110", \
                        "0.0248243426, 0.0296817642, 0.0396141985, 0.0594490915, 0.1107270528, 0.2471933099, 0.6113643257", \
                        "0.0320918925, 0.0398202767, 0.0555774685, 0.0842052157, 0.1371643050, 0.2735995084, 0.6377699064", \
                        "0.0365204783, 0.0488517723, 0.0739384329, 0.1192708631, 0.1953358835, 0.3348213433, 0.6987627009", \
                        "0.0274463276, 0.0470565001, 0.0870287705, 0.1592056102, 0.2793213883, 0.4730233617, 0.8400414641", \
                        "-0.0223826901, 0.0082610881, 0.0712510867, 0.1859062379, 0.3769389926, 0.6818943641, 1.1661728288");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0202336438, 0.0289906293, 0.0523715956, 0.1148341685, 0.2816237273, 0.7270082837, 1.9163322958", \
                        "0.0202177907, 0.0289876291, 0.0523666015, 0.1148306256, 0.2816246329, 0.7270091745, 1.9163326142", \
                        "0.0236283471, 0.0307211346, 0.0523684576, 0.1148294521, 0.2816235396, 0.7270086099, 1.9163323472", \
                        "0.0375133235, 0.0445050685, 0.0607547231, 0.1157330187, 0.2816242173, 0.7270083966, 1.9163325825", \
                        "0.0618096805, 0.0722236321, 0.0934855554, 0.1375106267, 0.2835919847, 0.7270090418, 1.9163324775", \
                        "0.1019112293, 0.1191700420, 0.1531672271, 0.2133000681, 0.3316639748, 0.7291741880, 1.9163325845", \
                        "0.1676604017, 0.1947702432, 0.2507877596, 0.3490190869, 0.5076030290, 0.8268065425, 1.9169863698");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0082034603, 0.0116669185, 0.0210305760, 0.0461868289, 0.1133454102, 0.2927174343, 0.7717121775", \
                        "0.0095855084, 0.0124389404, 0.0210685553, 0.0461865253, 0.1133447117, 0.2927170700, 0.7717120983", \
                        "0.0154970525, 0.0186506595, 0.0254800987, 0.0470022176, 0.1133410244, 0.2927169300, 0.7717116109", \
                        "0.0261414777, 0.0308243921, 0.0405627723, 0.0593771812, 0.1155474101, 0.2927187947, 0.7717120156", \
                        "0.0451934665, 0.0525296957, 0.0673608437, 0.0947171522, 0.1443136704, 0.2964050699, 0.7717117790", \
                        "0.0793797746, 0.0910447610, 0.1144011167, 0.1563499451, 0.2281677324, 0.3577256149, 0.7758509281", \
                        "0.1422884267, 0.1607083951, 0.1978042305, 0.2639487491, 0.3741324990, 0.5565566033, 0.8994725522");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        cell_footprint : "sky130_fd_sc_hd__nand2";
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
            capacitance : 0.0023798023;
            rise_capacitance : 0.0024351951;
            fall_capacitance : 0.0023244095;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0022985865;
            rise_capacitance : 0.0023924184;
            fall_capacitance : 0.0022047546;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            max_capacitance : 0.1666360000;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "B";
                sdf_cond : "B";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0287720190, 0.0354359916, 0.0521408248, 0.0945252301, 0.2046309719, 0.4936234579, 1.2526636057", \
                        "0.0337913069, 0.0404262523, 0.0573089189, 0.1000968161, 0.2105401994, 0.4997178614, 1.2588860360", \
                        "0.0471388829, 0.0535125429, 0.0701710143, 0.1131447640, 0.2240483670, 0.5135650529, 1.2730058374", \
                        "0.0730861039, 0.0824330108, 0.1018999589, 0.1444173806, 0.2554948252, 0.5454773121, 1.3054431847", \
                        "0.1152955330, 0.1303098910, 0.1611996983, 0.2177677822, 0.3293033523, 0.6193994881, 1.3801457174", \
                        "0.1850926533, 0.2088957732, 0.2584535671, 0.3489725521, 0.4999188716, 0.7912661332, 1.5523765307", \
                        "0.3078871746, 0.3436769456, 0.4201118982, 0.5640905954, 0.8057154683, 1.1891944112, 1.9504483852");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0223540550, 0.0269860775, 0.0388174095, 0.0693552275, 0.1492344055, 0.3592659243, 0.9121652305", \
                        "0.0262863339, 0.0310082379, 0.0430090950, 0.0737400980, 0.1537437186, 0.3638337408, 0.9167580136", \
                        "0.0351214430, 0.0407921525, 0.0531042901, 0.0840174367, 0.1642120771, 0.3744114605, 0.9273843635", \
                        "0.0462018538, 0.0549202270, 0.0733139499, 0.1082955995, 0.1885453580, 0.3988660541, 0.9519108113", \
                        "0.0561970770, 0.0697549661, 0.0982642601, 0.1518632336, 0.2455091385, 0.4555503500, 1.0085588219", \
                        "0.0553430185, 0.0763405821, 0.1206559411, 0.2038672537, 0.3472104215, 0.5876958939, 1.1397008128", \
                        "0.0187865816, 0.0506849134, 0.1185165227, 0.2472356126, 0.4696010670, 0.8349434851, 1.4447783391");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0239674543, 0.0325285334, 0.0550628929, 0.1144398787, 0.2707874747, 0.6824584727, 1.7664286199", \
                        "0.0239640836, 0.0325281966, 0.0550683159, 0.1144453583, 0.2707891900, 0.6824578722, 1.7664285411", \
                        "0.0262920192, 0.0335955129, 0.0550652497, 0.1144453198, 0.2707879876, 0.6824584975, 1.7664287445", \
                        "0.0404598750, 0.0466143967, 0.0625415569, 0.1152133263, 0.2707889807, 0.6824584780, 1.7664286773", \
                        "0.0665138018, 0.0758193610, 0.0954099477, 0.1368864031, 0.2731136472, 0.6824577475, 1.7664287545", \
                        "0.1103347304, 0.1256540694, 0.1566418375, 0.2129309920, 0.3231731372, 0.6860185860, 1.7664284382", \
                        "0.1821691169, 0.2066517925, 0.2578368195, 0.3494590621, 0.4994127262, 0.7917297507, 1.7693795859");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0172851158, 0.0231268424, 0.0385132457, 0.0790101010, 0.1856371217, 0.4663859155, 1.2056201776", \
                        "0.0172570727, 0.0230927246, 0.0384995139, 0.0790117838, 0.1856369770, 0.4663861080, 1.2056203420", \
                        "0.0225418541, 0.0268458850, 0.0398667281, 0.0790023628, 0.1856344910, 0.4663862406, 1.2056204237", \
                        "0.0344342142, 0.0404061306, 0.0537907346, 0.0852446629, 0.1856347683, 0.4663859427, 1.2056201384", \
                        "0.0565683931, 0.0651715503, 0.0834216218, 0.1197616024, 0.2017903924, 0.4663862518, 1.2056204169", \
                        "0.0952334955, 0.1085537720, 0.1361985094, 0.1880476205, 0.2830422879, 0.5000810893, 1.2056203913", \
                        "0.1636152086, 0.1841180171, 0.2269841318, 0.3065858317, 0.4438338615, 0.6858674990, 1.2678408187");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "A";
                sdf_cond : "A";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0377213643, 0.0440636946, 0.0603804103, 0.1025439287, 0.2126058768, 0.5016335122, 1.2606950604", \
                        "0.0430562837, 0.0494735769, 0.0659363620, 0.1082897175, 0.2185012409, 0.5076124887, 1.2667570889", \
                        "0.0564173350, 0.0628093752, 0.0793001464, 0.1218159542, 0.2322529968, 0.5215250059, 1.2808563160", \
                        "0.0868355817, 0.0943800388, 0.1112984838, 0.1536670761, 0.2642145893, 0.5537034202, 1.3133994240", \
                        "0.1383761493, 0.1503169666, 0.1765954969, 0.2282613700, 0.3386554641, 0.6281373927, 1.3883758415", \
                        "0.2229611699, 0.2420133323, 0.2841279256, 0.3663825999, 0.5107074232, 0.8006629933, 1.5611010810", \
                        "0.3666875332, 0.3959564664, 0.4617911064, 0.5930095008, 0.8235849349, 1.1996958402, 1.9598262868");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0262950623, 0.0308477694, 0.0425789655, 0.0730405355, 0.1528797081, 0.3628935269, 0.9157865324", \
                        "0.0303502366, 0.0349939255, 0.0468662559, 0.0774752201, 0.1574063984, 0.3674637995, 0.9203748812", \
                        "0.0384097362, 0.0435743574, 0.0557344434, 0.0865654597, 0.1666768478, 0.3768300340, 0.9297828402", \
                        "0.0505806515, 0.0576339613, 0.0732706444, 0.1069573322, 0.1874981625, 0.3979084991, 0.9509801709", \
                        "0.0638053783, 0.0749695042, 0.0987684292, 0.1447742958, 0.2348101701, 0.4461080869, 0.9995903380", \
                        "0.0676495720, 0.0859863741, 0.1245566306, 0.1966313923, 0.3219435632, 0.5558395327, 1.1110392296", \
                        "0.0360441780, 0.0658848420, 0.1285072711, 0.2447242859, 0.4410907099, 0.7641274151, 1.3650502973");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0316674603, 0.0402741558, 0.0628975189, 0.1224108236, 0.2789673187, 0.6908890004, 1.7751095793", \
                        "0.0316792622, 0.0402567662, 0.0629025714, 0.1224170046, 0.2789695135, 0.6908892178, 1.7751093086", \
                        "0.0322568360, 0.0403820281, 0.0629000470, 0.1224162110, 0.2789674226, 0.6908900452, 1.7751096392", \
                        "0.0432689339, 0.0495022789, 0.0677823808, 0.1227328726, 0.2789667111, 0.6908898123, 1.7751094488", \
                        "0.0700499876, 0.0788818244, 0.0980762541, 0.1413941929, 0.2807169484, 0.6908899056, 1.7751095639", \
                        "0.1163334532, 0.1305068000, 0.1600871101, 0.2155773709, 0.3277874542, 0.6939889569, 1.7751096678", \
                        "0.1908288036, 0.2143858020, 0.2636896312, 0.3531343532, 0.5021388642, 0.7968952030, 1.7778039126");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0172886819, 0.0231240473, 0.0385111392, 0.0790118849, 0.1856370001, 0.4663862553, 1.2056203797", \
                        "0.0172796203, 0.0231175733, 0.0384955884, 0.0790105499, 0.1856359354, 0.4663863147, 1.2056204263", \
                        "0.0197707166, 0.0248892650, 0.0391961104, 0.0790125737, 0.1856366661, 0.4663862194, 1.2056203608", \
                        "0.0287005590, 0.0339840728, 0.0472391769, 0.0825490554, 0.1856592046, 0.4663859037, 1.2056203874", \
                        "0.0476372936, 0.0543080572, 0.0695959171, 0.1045375463, 0.1953368483, 0.4664280173, 1.2056199893", \
                        "0.0837878224, 0.0932093227, 0.1141362581, 0.1571797826, 0.2486280604, 0.4872739030, 1.2056203296", \
                        "0.1520676483, 0.1655479114, 0.1959905838, 0.2570479175, 0.3720542835, 0.6093118620, 1.2451149580");
                }
            }
        }
    }
}
