/*
 * SYNTHETIC TEST DATA for the heldreset-tables writer tests: invented values,
 * not characterised, not from any kit.  Made by tests/cases/synthetic_cells.py.
 */
library ("synthetic_test_data__tt_025C_1v80") {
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
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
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
            capacitance : 0.0017881234;
            rise_capacitance : 0.0018238859;
            fall_capacitance : 0.0017523610;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1550000077, 0.4000000077, 0.9000000077");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2055000077, 0.4750000077, 1.0250000077");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0019771000;
            rise_capacitance : 0.0020166420;
            fall_capacitance : 0.0019375580;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.0615000321, 0.1105000321, 0.2105000321", \
                        "0.0860000321, 0.1350000321, 0.2350000321", \
                        "0.1360000321, 0.1850000321, 0.2850000321");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1136000321, 0.2606000321, 0.5606000321", \
                        "0.1430000321, 0.2900000321, 0.5900000321", \
                        "0.2030000321, 0.3500000321, 0.6500000321");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0305999679, -0.0795999679, -0.1795999679", \
                        "-0.0109999679, -0.0599999679, -0.1599999679", \
                        "0.0290000321, -0.0199999679, -0.1199999679");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.0424999679, -0.1894999679, -0.4894999679", \
                        "-0.0179999679, -0.1649999679, -0.4649999679", \
                        "0.0320000321, -0.1149999679, -0.4149999679");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            max_capacitance : 0.1700000000;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.3060000001, 0.3090000001, 0.3150000002, 0.3330000004, 0.3630000006, 0.6030000010, 1.3230000012", \
                        "0.3090000001, 0.3120000001, 0.3180000002, 0.3360000005, 0.3660000008, 0.6060000018, 1.3260000022", \
                        "0.3180000001, 0.3210000001, 0.3270000002, 0.3450000006, 0.3750000010, 0.6150000031, 1.3350000048", \
                        "0.3330000001, 0.3360000001, 0.3420000002, 0.3600000006, 0.3900000011, 0.6300000041, 1.3500000078", \
                        "0.3630000001, 0.3660000001, 0.3720000002, 0.3900000006, 0.4200000012, 0.6600000049, 1.3800000113", \
                        "0.4530000001, 0.4560000001, 0.4620000002, 0.4800000006, 0.5100000012, 0.7500000056, 1.4700000157", \
                        "0.7530000001, 0.7560000001, 0.7620000002, 0.7800000006, 0.8100000012, 1.0500000060, 1.7700000189");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.2747500001, 0.2770000001, 0.2815000002, 0.2950000004, 0.3175000006, 0.4975000010, 1.0375000012", \
                        "0.2772500001, 0.2795000001, 0.2840000002, 0.2975000005, 0.3200000008, 0.5000000018, 1.0400000022", \
                        "0.2847500001, 0.2870000001, 0.2915000002, 0.3050000006, 0.3275000010, 0.5075000031, 1.0475000048", \
                        "0.2972500001, 0.2995000001, 0.3040000002, 0.3175000006, 0.3400000011, 0.5200000041, 1.0600000078", \
                        "0.3222500001, 0.3245000001, 0.3290000002, 0.3425000006, 0.3650000012, 0.5450000049, 1.0850000113", \
                        "0.3972500001, 0.3995000001, 0.4040000002, 0.4175000006, 0.4400000012, 0.6200000056, 1.1600000157", \
                        "0.6472500001, 0.6495000001, 0.6540000002, 0.6675000006, 0.6900000012, 0.8700000060, 1.4100000189");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0250000001, 0.0290000001, 0.0370000002, 0.0610000004, 0.1010000006, 0.4210000010, 1.3810000012", \
                        "0.0260000001, 0.0300000001, 0.0380000002, 0.0620000005, 0.1020000008, 0.4220000018, 1.3820000022", \
                        "0.0290000001, 0.0330000001, 0.0410000002, 0.0650000006, 0.1050000010, 0.4250000031, 1.3850000048", \
                        "0.0340000001, 0.0380000001, 0.0460000002, 0.0700000006, 0.1100000011, 0.4300000041, 1.3900000078", \
                        "0.0440000001, 0.0480000001, 0.0560000002, 0.0800000006, 0.1200000012, 0.4400000049, 1.4000000113", \
                        "0.0740000001, 0.0780000001, 0.0860000002, 0.1100000006, 0.1500000012, 0.4700000056, 1.4300000157", \
                        "0.1740000001, 0.1780000001, 0.1860000002, 0.2100000006, 0.2500000012, 0.5700000060, 1.5300000189");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0185500001, 0.0213000001, 0.0268000002, 0.0433000004, 0.0708000006, 0.2908000010, 0.9508000012", \
                        "0.0193500001, 0.0221000001, 0.0276000002, 0.0441000005, 0.0716000008, 0.2916000018, 0.9516000022", \
                        "0.0217500001, 0.0245000001, 0.0300000002, 0.0465000006, 0.0740000010, 0.2940000031, 0.9540000048", \
                        "0.0257500001, 0.0285000001, 0.0340000002, 0.0505000006, 0.0780000011, 0.2980000041, 0.9580000078", \
                        "0.0337500001, 0.0365000001, 0.0420000002, 0.0585000006, 0.0860000012, 0.3060000049, 0.9660000113", \
                        "0.0577500001, 0.0605000001, 0.0660000002, 0.0825000006, 0.1100000012, 0.3300000056, 0.9900000157", \
                        "0.1377500001, 0.1405000001, 0.1460000002, 0.1625000006, 0.1900000012, 0.4100000060, 1.0700000189");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.1487500001, 0.1510000001, 0.1555000002, 0.1690000004, 0.1915000006, 0.3715000010, 0.9115000012", \
                        "0.1512500001, 0.1535000001, 0.1580000002, 0.1715000005, 0.1940000008, 0.3740000018, 0.9140000022", \
                        "0.1587500001, 0.1610000001, 0.1655000002, 0.1790000006, 0.2015000010, 0.3815000031, 0.9215000048", \
                        "0.1712500001, 0.1735000001, 0.1780000002, 0.1915000006, 0.2140000011, 0.3940000041, 0.9340000078", \
                        "0.1962500001, 0.1985000001, 0.2030000002, 0.2165000006, 0.2390000012, 0.4190000049, 0.9590000113", \
                        "0.2712500001, 0.2735000001, 0.2780000002, 0.2915000006, 0.3140000012, 0.4940000056, 1.0340000157", \
                        "0.5212500001, 0.5235000001, 0.5280000002, 0.5415000006, 0.5640000012, 0.7440000060, 1.2840000189");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0185500001, 0.0213000001, 0.0268000002, 0.0433000004, 0.0708000006, 0.2908000010, 0.9508000012", \
                        "0.0193500001, 0.0221000001, 0.0276000002, 0.0441000005, 0.0716000008, 0.2916000018, 0.9516000022", \
                        "0.0217500001, 0.0245000001, 0.0300000002, 0.0465000006, 0.0740000010, 0.2940000031, 0.9540000048", \
                        "0.0257500001, 0.0285000001, 0.0340000002, 0.0505000006, 0.0780000011, 0.2980000041, 0.9580000078", \
                        "0.0337500001, 0.0365000001, 0.0420000002, 0.0585000006, 0.0860000012, 0.3060000049, 0.9660000113", \
                        "0.0577500001, 0.0605000001, 0.0660000002, 0.0825000006, 0.1100000012, 0.3300000056, 0.9900000157", \
                        "0.1377500001, 0.1405000001, 0.1460000002, 0.1625000006, 0.1900000012, 0.4100000060, 1.0700000189");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            capacitance : 0.0035960000;
            rise_capacitance : 0.0036679200;
            fall_capacitance : 0.0035240800;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("-0.1994999679, -0.0769999679, 0.1730000321", \
                        "-0.2974999679, -0.1749999679, 0.0750000321", \
                        "-0.4974999679, -0.3749999679, -0.1249999679");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.3040000321, 0.4020000321, 0.6020000321", \
                        "0.4020000321, 0.5000000321, 0.7000000321", \
                        "0.6020000321, 0.7000000321, 0.9000000321");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1855000077, 0.4550000077, 1.0050000077");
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
            capacitance : 0.0017000000;
            rise_capacitance : 0.0017340000;
            fall_capacitance : 0.0016660000;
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
            max_capacitance : 0.1300000000;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0860000001, 0.0890000001, 0.0950000002, 0.1130000004, 0.1430000006, 0.3830000010, 1.1030000012", \
                        "0.0890000001, 0.0920000001, 0.0980000002, 0.1160000005, 0.1460000008, 0.3860000018, 1.1060000022", \
                        "0.0980000001, 0.1010000001, 0.1070000002, 0.1250000006, 0.1550000010, 0.3950000031, 1.1150000048", \
                        "0.1130000001, 0.1160000001, 0.1220000002, 0.1400000006, 0.1700000011, 0.4100000041, 1.1300000078", \
                        "0.1430000001, 0.1460000001, 0.1520000002, 0.1700000006, 0.2000000012, 0.4400000049, 1.1600000113", \
                        "0.2330000001, 0.2360000001, 0.2420000002, 0.2600000006, 0.2900000012, 0.5300000056, 1.2500000157", \
                        "0.5330000001, 0.5360000001, 0.5420000002, 0.5600000006, 0.5900000012, 0.8300000060, 1.5500000189");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0767500001, 0.0790000001, 0.0835000002, 0.0970000004, 0.1195000006, 0.2995000010, 0.8395000012", \
                        "0.0792500001, 0.0815000001, 0.0860000002, 0.0995000005, 0.1220000008, 0.3020000018, 0.8420000022", \
                        "0.0867500001, 0.0890000001, 0.0935000002, 0.1070000006, 0.1295000010, 0.3095000031, 0.8495000048", \
                        "0.0992500001, 0.1015000001, 0.1060000002, 0.1195000006, 0.1420000011, 0.3220000041, 0.8620000078", \
                        "0.1242500001, 0.1265000001, 0.1310000002, 0.1445000006, 0.1670000012, 0.3470000049, 0.8870000113", \
                        "0.1992500001, 0.2015000001, 0.2060000002, 0.2195000006, 0.2420000012, 0.4220000056, 0.9620000157", \
                        "0.4492500001, 0.4515000001, 0.4560000002, 0.4695000006, 0.4920000012, 0.6720000060, 1.2120000189");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0250000001, 0.0290000001, 0.0370000002, 0.0610000004, 0.1010000006, 0.4210000010, 1.3810000012", \
                        "0.0260000001, 0.0300000001, 0.0380000002, 0.0620000005, 0.1020000008, 0.4220000018, 1.3820000022", \
                        "0.0290000001, 0.0330000001, 0.0410000002, 0.0650000006, 0.1050000010, 0.4250000031, 1.3850000048", \
                        "0.0340000001, 0.0380000001, 0.0460000002, 0.0700000006, 0.1100000011, 0.4300000041, 1.3900000078", \
                        "0.0440000001, 0.0480000001, 0.0560000002, 0.0800000006, 0.1200000012, 0.4400000049, 1.4000000113", \
                        "0.0740000001, 0.0780000001, 0.0860000002, 0.1100000006, 0.1500000012, 0.4700000056, 1.4300000157", \
                        "0.1740000001, 0.1780000001, 0.1860000002, 0.2100000006, 0.2500000012, 0.5700000060, 1.5300000189");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0185500001, 0.0213000001, 0.0268000002, 0.0433000004, 0.0708000006, 0.2908000010, 0.9508000012", \
                        "0.0193500001, 0.0221000001, 0.0276000002, 0.0441000005, 0.0716000008, 0.2916000018, 0.9516000022", \
                        "0.0217500001, 0.0245000001, 0.0300000002, 0.0465000006, 0.0740000010, 0.2940000031, 0.9540000048", \
                        "0.0257500001, 0.0285000001, 0.0340000002, 0.0505000006, 0.0780000011, 0.2980000041, 0.9580000078", \
                        "0.0337500001, 0.0365000001, 0.0420000002, 0.0585000006, 0.0860000012, 0.3060000049, 0.9660000113", \
                        "0.0577500001, 0.0605000001, 0.0660000002, 0.0825000006, 0.1100000012, 0.3300000056, 0.9900000157", \
                        "0.1377500001, 0.1405000001, 0.1460000002, 0.1625000006, 0.1900000012, 0.4100000060, 1.0700000189");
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
            capacitance : 0.0023000000;
            rise_capacitance : 0.0023460000;
            fall_capacitance : 0.0022540000;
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
            max_capacitance : 0.1800000000;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0360000001, 0.0390000001, 0.0450000002, 0.0630000004, 0.0930000006, 0.3330000010, 1.0530000012", \
                        "0.0390000001, 0.0420000001, 0.0480000002, 0.0660000005, 0.0960000008, 0.3360000018, 1.0560000022", \
                        "0.0480000001, 0.0510000001, 0.0570000002, 0.0750000006, 0.1050000010, 0.3450000031, 1.0650000048", \
                        "0.0630000001, 0.0660000001, 0.0720000002, 0.0900000006, 0.1200000011, 0.3600000041, 1.0800000078", \
                        "0.0930000001, 0.0960000001, 0.1020000002, 0.1200000006, 0.1500000012, 0.3900000049, 1.1100000113", \
                        "0.1830000001, 0.1860000001, 0.1920000002, 0.2100000006, 0.2400000012, 0.4800000056, 1.2000000157", \
                        "0.4830000001, 0.4860000001, 0.4920000002, 0.5100000006, 0.5400000012, 0.7800000060, 1.5000000189");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0317500001, 0.0340000001, 0.0385000002, 0.0520000004, 0.0745000006, 0.2545000010, 0.7945000012", \
                        "0.0342500001, 0.0365000001, 0.0410000002, 0.0545000005, 0.0770000008, 0.2570000018, 0.7970000022", \
                        "0.0417500001, 0.0440000001, 0.0485000002, 0.0620000006, 0.0845000010, 0.2645000031, 0.8045000048", \
                        "0.0542500001, 0.0565000001, 0.0610000002, 0.0745000006, 0.0970000011, 0.2770000041, 0.8170000078", \
                        "0.0792500001, 0.0815000001, 0.0860000002, 0.0995000006, 0.1220000012, 0.3020000049, 0.8420000113", \
                        "0.1542500001, 0.1565000001, 0.1610000002, 0.1745000006, 0.1970000012, 0.3770000056, 0.9170000157", \
                        "0.4042500001, 0.4065000001, 0.4110000002, 0.4245000006, 0.4470000012, 0.6270000060, 1.1670000189");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0250000001, 0.0290000001, 0.0370000002, 0.0610000004, 0.1010000006, 0.4210000010, 1.3810000012", \
                        "0.0260000001, 0.0300000001, 0.0380000002, 0.0620000005, 0.1020000008, 0.4220000018, 1.3820000022", \
                        "0.0290000001, 0.0330000001, 0.0410000002, 0.0650000006, 0.1050000010, 0.4250000031, 1.3850000048", \
                        "0.0340000001, 0.0380000001, 0.0460000002, 0.0700000006, 0.1100000011, 0.4300000041, 1.3900000078", \
                        "0.0440000001, 0.0480000001, 0.0560000002, 0.0800000006, 0.1200000012, 0.4400000049, 1.4000000113", \
                        "0.0740000001, 0.0780000001, 0.0860000002, 0.1100000006, 0.1500000012, 0.4700000056, 1.4300000157", \
                        "0.1740000001, 0.1780000001, 0.1860000002, 0.2100000006, 0.2500000012, 0.5700000060, 1.5300000189");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0185500001, 0.0213000001, 0.0268000002, 0.0433000004, 0.0708000006, 0.2908000010, 0.9508000012", \
                        "0.0193500001, 0.0221000001, 0.0276000002, 0.0441000005, 0.0716000008, 0.2916000018, 0.9516000022", \
                        "0.0217500001, 0.0245000001, 0.0300000002, 0.0465000006, 0.0740000010, 0.2940000031, 0.9540000048", \
                        "0.0257500001, 0.0285000001, 0.0340000002, 0.0505000006, 0.0780000011, 0.2980000041, 0.9580000078", \
                        "0.0337500001, 0.0365000001, 0.0420000002, 0.0585000006, 0.0860000012, 0.3060000049, 0.9660000113", \
                        "0.0577500001, 0.0605000001, 0.0660000002, 0.0825000006, 0.1100000012, 0.3300000056, 0.9900000157", \
                        "0.1377500001, 0.1405000001, 0.1460000002, 0.1625000006, 0.1900000012, 0.4100000060, 1.0700000189");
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
            capacitance : 0.0023000000;
            rise_capacitance : 0.0023460000;
            fall_capacitance : 0.0022540000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5000000000;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0023000000;
            rise_capacitance : 0.0023460000;
            fall_capacitance : 0.0022540000;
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
            max_capacitance : 0.1600000000;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0460000001, 0.0490000001, 0.0550000002, 0.0730000004, 0.1030000006, 0.3430000010, 1.0630000012", \
                        "0.0490000001, 0.0520000001, 0.0580000002, 0.0760000005, 0.1060000008, 0.3460000018, 1.0660000022", \
                        "0.0580000001, 0.0610000001, 0.0670000002, 0.0850000006, 0.1150000010, 0.3550000031, 1.0750000048", \
                        "0.0730000001, 0.0760000001, 0.0820000002, 0.1000000006, 0.1300000011, 0.3700000041, 1.0900000078", \
                        "0.1030000001, 0.1060000001, 0.1120000002, 0.1300000006, 0.1600000012, 0.4000000049, 1.1200000113", \
                        "0.1930000001, 0.1960000001, 0.2020000002, 0.2200000006, 0.2500000012, 0.4900000056, 1.2100000157", \
                        "0.4930000001, 0.4960000001, 0.5020000002, 0.5200000006, 0.5500000012, 0.7900000060, 1.5100000189");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0407500001, 0.0430000001, 0.0475000002, 0.0610000004, 0.0835000006, 0.2635000010, 0.8035000012", \
                        "0.0432500001, 0.0455000001, 0.0500000002, 0.0635000005, 0.0860000008, 0.2660000018, 0.8060000022", \
                        "0.0507500001, 0.0530000001, 0.0575000002, 0.0710000006, 0.0935000010, 0.2735000031, 0.8135000048", \
                        "0.0632500001, 0.0655000001, 0.0700000002, 0.0835000006, 0.1060000011, 0.2860000041, 0.8260000078", \
                        "0.0882500001, 0.0905000001, 0.0950000002, 0.1085000006, 0.1310000012, 0.3110000049, 0.8510000113", \
                        "0.1632500001, 0.1655000001, 0.1700000002, 0.1835000006, 0.2060000012, 0.3860000056, 0.9260000157", \
                        "0.4132500001, 0.4155000001, 0.4200000002, 0.4335000006, 0.4560000012, 0.6360000060, 1.1760000189");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0250000001, 0.0290000001, 0.0370000002, 0.0610000004, 0.1010000006, 0.4210000010, 1.3810000012", \
                        "0.0260000001, 0.0300000001, 0.0380000002, 0.0620000005, 0.1020000008, 0.4220000018, 1.3820000022", \
                        "0.0290000001, 0.0330000001, 0.0410000002, 0.0650000006, 0.1050000010, 0.4250000031, 1.3850000048", \
                        "0.0340000001, 0.0380000001, 0.0460000002, 0.0700000006, 0.1100000011, 0.4300000041, 1.3900000078", \
                        "0.0440000001, 0.0480000001, 0.0560000002, 0.0800000006, 0.1200000012, 0.4400000049, 1.4000000113", \
                        "0.0740000001, 0.0780000001, 0.0860000002, 0.1100000006, 0.1500000012, 0.4700000056, 1.4300000157", \
                        "0.1740000001, 0.1780000001, 0.1860000002, 0.2100000006, 0.2500000012, 0.5700000060, 1.5300000189");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0185500001, 0.0213000001, 0.0268000002, 0.0433000004, 0.0708000006, 0.2908000010, 0.9508000012", \
                        "0.0193500001, 0.0221000001, 0.0276000002, 0.0441000005, 0.0716000008, 0.2916000018, 0.9516000022", \
                        "0.0217500001, 0.0245000001, 0.0300000002, 0.0465000006, 0.0740000010, 0.2940000031, 0.9540000048", \
                        "0.0257500001, 0.0285000001, 0.0340000002, 0.0505000006, 0.0780000011, 0.2980000041, 0.9580000078", \
                        "0.0337500001, 0.0365000001, 0.0420000002, 0.0585000006, 0.0860000012, 0.3060000049, 0.9660000113", \
                        "0.0577500001, 0.0605000001, 0.0660000002, 0.0825000006, 0.1100000012, 0.3300000056, 0.9900000157", \
                        "0.1377500001, 0.1405000001, 0.1460000002, 0.1625000006, 0.1900000012, 0.4100000060, 1.0700000189");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0510000001, 0.0540000001, 0.0600000002, 0.0780000004, 0.1080000006, 0.3480000010, 1.0680000012", \
                        "0.0540000001, 0.0570000001, 0.0630000002, 0.0810000005, 0.1110000008, 0.3510000018, 1.0710000022", \
                        "0.0630000001, 0.0660000001, 0.0720000002, 0.0900000006, 0.1200000010, 0.3600000031, 1.0800000048", \
                        "0.0780000001, 0.0810000001, 0.0870000002, 0.1050000006, 0.1350000011, 0.3750000041, 1.0950000078", \
                        "0.1080000001, 0.1110000001, 0.1170000002, 0.1350000006, 0.1650000012, 0.4050000049, 1.1250000113", \
                        "0.1980000001, 0.2010000001, 0.2070000002, 0.2250000006, 0.2550000012, 0.4950000056, 1.2150000157", \
                        "0.4980000001, 0.5010000001, 0.5070000002, 0.5250000006, 0.5550000012, 0.7950000060, 1.5150000189");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0452500001, 0.0475000001, 0.0520000002, 0.0655000004, 0.0880000006, 0.2680000010, 0.8080000012", \
                        "0.0477500001, 0.0500000001, 0.0545000002, 0.0680000005, 0.0905000008, 0.2705000018, 0.8105000022", \
                        "0.0552500001, 0.0575000001, 0.0620000002, 0.0755000006, 0.0980000010, 0.2780000031, 0.8180000048", \
                        "0.0677500001, 0.0700000001, 0.0745000002, 0.0880000006, 0.1105000011, 0.2905000041, 0.8305000078", \
                        "0.0927500001, 0.0950000001, 0.0995000002, 0.1130000006, 0.1355000012, 0.3155000049, 0.8555000113", \
                        "0.1677500001, 0.1700000001, 0.1745000002, 0.1880000006, 0.2105000012, 0.3905000056, 0.9305000157", \
                        "0.4177500001, 0.4200000001, 0.4245000002, 0.4380000006, 0.4605000012, 0.6405000060, 1.1805000189");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0250000001, 0.0290000001, 0.0370000002, 0.0610000004, 0.1010000006, 0.4210000010, 1.3810000012", \
                        "0.0260000001, 0.0300000001, 0.0380000002, 0.0620000005, 0.1020000008, 0.4220000018, 1.3820000022", \
                        "0.0290000001, 0.0330000001, 0.0410000002, 0.0650000006, 0.1050000010, 0.4250000031, 1.3850000048", \
                        "0.0340000001, 0.0380000001, 0.0460000002, 0.0700000006, 0.1100000011, 0.4300000041, 1.3900000078", \
                        "0.0440000001, 0.0480000001, 0.0560000002, 0.0800000006, 0.1200000012, 0.4400000049, 1.4000000113", \
                        "0.0740000001, 0.0780000001, 0.0860000002, 0.1100000006, 0.1500000012, 0.4700000056, 1.4300000157", \
                        "0.1740000001, 0.1780000001, 0.1860000002, 0.2100000006, 0.2500000012, 0.5700000060, 1.5300000189");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1700000000");
                    values ("0.0185500001, 0.0213000001, 0.0268000002, 0.0433000004, 0.0708000006, 0.2908000010, 0.9508000012", \
                        "0.0193500001, 0.0221000001, 0.0276000002, 0.0441000005, 0.0716000008, 0.2916000018, 0.9516000022", \
                        "0.0217500001, 0.0245000001, 0.0300000002, 0.0465000006, 0.0740000010, 0.2940000031, 0.9540000048", \
                        "0.0257500001, 0.0285000001, 0.0340000002, 0.0505000006, 0.0780000011, 0.2980000041, 0.9580000078", \
                        "0.0337500001, 0.0365000001, 0.0420000002, 0.0585000006, 0.0860000012, 0.3060000049, 0.9660000113", \
                        "0.0577500001, 0.0605000001, 0.0660000002, 0.0825000006, 0.1100000012, 0.3300000056, 0.9900000157", \
                        "0.1377500001, 0.1405000001, 0.1460000002, 0.1625000006, 0.1900000012, 0.4100000060, 1.0700000189");
                }
            }
        }
    }
}
