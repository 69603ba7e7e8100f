/* Written by `python -m foldscan liberty --corner tt` at git commit 42b2080 */
/* from foldscan's own ngspice runs; units, thresholds and conditions are those of the kit's */
/* Liberty sky130_fd_sc_hd__tt_025C_1v80. */
/* A latch's metastability_tau_K and metastability_tau_s_K are its hold loop model's at load K; */
/* metastability_t0_K sums the sides whose output shows a window, averaged over the D directions, */
/* and T0 exp(-t / tau) holds within 1 % of that window from metastability_settle_K on. A side */
/* whose buffered output never leaves its level over the sweep is not counted. */
/* metastability_window_K is the side fits' window at tr0. */
/* Not written for foldscan_dlatch: metastability_tau_K, metastability_tau_s_K, */
/* metastability_t0_K and metastability_settle_K, whose window past the deepest run missed */
/* row window_deep (signoff/pending). */
library ("foldscan_dlatch_tt_025C_1v80") {
    define(metastability_load_1, cell, float);
    define(metastability_load_2, cell, float);
    define(metastability_load_3, cell, float);
    define(metastability_load_4, cell, float);
    define(metastability_load_5, cell, float);
    define(metastability_load_6, cell, float);
    define(metastability_window_1, cell, float);
    define(metastability_window_2, cell, float);
    define(metastability_window_3, cell, float);
    define(metastability_window_4, cell, float);
    define(metastability_window_5, cell, float);
    define(metastability_window_6, cell, float);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
    }
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    lu_table_template ("related_constrained_related_out_3x3x9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        variable_3 : "related_out_total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
        index_3("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("related_related_out_3x9") {
        variable_1 : "related_pin_transition";
        variable_2 : "related_out_total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("time_capacitance_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("time_capacitance_8x10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    power_lut_template ("time_7") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("time_capacitance_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("foldscan_dlatch") {
        area : 0.0000000000;
        metastability_load_1 : 0.0005;
        metastability_window_1 : 0.02338104452;
        metastability_load_2 : 0.00130797;
        metastability_window_2 : 0.02338624553;
        metastability_load_3 : 0.00342157;
        metastability_window_3 : 0.02037233345;
        metastability_load_4 : 0.008950621;
        metastability_window_4 : 0.01987703356;
        metastability_load_5 : 0.012;
        metastability_window_5 : 0.02485324662;
        metastability_load_6 : 0.02341428;
        metastability_window_6 : 0.04044007889;
        cell_leakage_power : 1.2482005544;
        leakage_power () {
            value : 1.3908036722;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 1.0107516324;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 1.0335271295;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 1.5985301957;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 1.2371125530;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 1.2184781434;
            when : "!D&!GATE&!Q";
        }
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017621220;
            rise_capacitance : 0.0017884451;
            fall_capacitance : 0.0017357988;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("time_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0167867416, 0.0166525046, 0.0164508178, 0.0165577675, 0.0174206004, 0.0199439074, 0.0268915910");
                }
                fall_power ("time_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0202340184, 0.0201097737, 0.0199657106, 0.0199719011, 0.0212310548, 0.0248832190, 0.0331365750");
                }
            }
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "setup_falling";
                rise_constraint ("related_constrained_related_out_3x3x9") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    index_3("0.0005000000, 0.0007790000, 0.0089500000, 0.0339000000, 0.0423000000, 0.0660000000, 0.1030000000, 0.1280000000, 0.1602270000");
                    values("0.0954986572, 0.0961812337, 0.1117563884, 0.1927347819, 0.2283218384, 0.3348658244, 0.5099466960, 0.6319417319, 0.7918507895", \
                           "0.2103927619, 0.2111320502, 0.2271789558, 0.3075439462, 0.3429862986, 0.4494003309, 0.6244377155, 0.7463333152, 0.9061935452", \
                           "0.2906997697, 0.2914578772, 0.3078605669, 0.3879442872, 0.4231618269, 0.5293657968, 0.7042129556, 0.8261304266, 0.9860221918", \
                           "0.2188293464, 0.2153938300, 0.1506408696, 0.1318977360, 0.1534240727, 0.2363983161, 0.3885177624, 0.4964973465, 0.6457031269", \
                           "0.2389017752, 0.2385101329, 0.2293904633, 0.2465108247, 0.2682749443, 0.3512471533, 0.5033721947, 0.6112416613, 0.7605133091", \
                           "0.3070475280, 0.3068847675, 0.3019205748, 0.3277181010, 0.3496093772, 0.4321289090, 0.5837402380, 0.6912434939, 0.8405761771", \
                           "0.5152374296, 0.5048306811, 0.3250902830, 0.1723660797, 0.1584444691, 0.1775349945, 0.3057240821, 0.4099983238, 0.5514198334", \
                           "0.3360188823, 0.3343098979, 0.3031412779, 0.2638346371, 0.2530924495, 0.2911783872, 0.4206542995, 0.5250651074, 0.6664225302", \
                           "0.3742675808, 0.3736267117, 0.3592071559, 0.3322906518, 0.3313293481, 0.3718109157, 0.5022277868, 0.6064758344, 0.7475738579");
                }
                fall_constraint ("related_constrained_related_out_3x3x9") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    index_3("0.0005000000, 0.0007790000, 0.0089500000, 0.0339000000, 0.0423000000, 0.0660000000, 0.1030000000, 0.1280000000, 0.1602270000");
                    values("0.0990046183, 0.0992528280, 0.1051167806, 0.1575510661, 0.1846369426, 0.2688730876, 0.4112523397, 0.5113739015, 0.6432042441", \
                           "0.2375289924, 0.2378334053, 0.2440086372, 0.2962371835, 0.3233299265, 0.4074783337, 0.5498565690, 0.6500518818, 0.7818191552", \
                           "0.3523132344, 0.3526578287, 0.3596186340, 0.4111010256, 0.4383239771, 0.5224049915, 0.6646535275, 0.7647926373, 0.8967033436", \
                           "0.3144584665, 0.3129364023, 0.2873222360, 0.2380073554, 0.2069137579, 0.2108711249, 0.3044998178, 0.3918228161, 0.5149795548", \
                           "0.3768157976, 0.3762563087, 0.3656819678, 0.3324483251, 0.3264058446, 0.3415120458, 0.4383036315, 0.5265909855, 0.6506296823", \
                           "0.4628092477, 0.4625651071, 0.4566243518, 0.4360351590, 0.4344889350, 0.4536132841, 0.5511067743, 0.6394043009, 0.7638346402", \
                           "0.7627939903, 0.7579007509, 0.6754737892, 0.5150306730, 0.4769874599, 0.3953875246, 0.2951794959, 0.3452145914, 0.4449401880", \
                           "0.6552734416, 0.6532389364, 0.6162109414, 0.5303548210, 0.5083821646, 0.4269205756, 0.4162597682, 0.4747721384, 0.5782877640", \
                           "0.6726989794, 0.6716308642, 0.6492004441, 0.5907745404, 0.5751800578, 0.5113067663, 0.5254058875, 0.5866088909, 0.6914978077");
                }
            }
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "hold_falling";
                rise_constraint ("related_constrained_related_out_3x3x9") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    index_3("0.0005000000, 0.0007790000, 0.0089500000, 0.0339000000, 0.0423000000, 0.0660000000, 0.1030000000, 0.1280000000, 0.1602270000");
                    values("-0.0807301839, -0.0807922363, -0.0915273031, -0.1071334839, -0.1105153402, -0.1241978963, -0.1550069173, -0.1785868327, -0.2097991944", \
                           "-0.1949546820, -0.1949981695, -0.2066093451, -0.2225692756, -0.2260047919, -0.2396163948, -0.2703620919, -0.2937583932, -0.3250259409", \
                           "-0.2745038366, -0.2745038366, -0.2867713944, -0.3031740841, -0.3067578651, -0.3204727191, -0.3511416137, -0.3743672710, -0.4057253542", \
                           "-0.0960639956, -0.0961509707, -0.0993690494, -0.1040222171, -0.1050659183, -0.1087188724, -0.1198516849, -0.1321151737, -0.1539024358", \
                           "-0.2093607594, -0.2094726572, -0.2128295908, -0.2178649912, -0.2189839691, -0.2229563405, -0.2347056082, -0.2474060070, -0.2693379732", \
                           "-0.2884928403, -0.2886556008, -0.2923177102, -0.2976888039, -0.2989095071, -0.3033040384, -0.3159179707, -0.3289388041, -0.3509928407", \
                           "-0.1104769395, -0.1106147772, -0.1130269375, -0.1172999071, -0.1183336900, -0.1210215257, -0.1274998990, -0.1337715156, -0.1439715076", \
                           "-0.2245279962, -0.2246093764, -0.2270507827, -0.2314453139, -0.2325032567, -0.2351074233, -0.2416178401, -0.2478841161, -0.2579752620", \
                           "-0.3045196555, -0.3046264670, -0.3070831321, -0.3114624046, -0.3125305198, -0.3153076194, -0.3219299339, -0.3281250023, -0.3383789087");
                }
                fall_constraint ("related_constrained_related_out_3x3x9") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    index_3("0.0005000000, 0.0007790000, 0.0089500000, 0.0339000000, 0.0423000000, 0.0660000000, 0.1030000000, 0.1280000000, 0.1602270000");
                    values("-0.0950642904, -0.0951883952, -0.0982599894, -0.1028828939, -0.1044342041, -0.1119425456, -0.1339711507, -0.1521525065, -0.1775319418", \
                           "-0.2332672126, -0.2333976753, -0.2367897041, -0.2417037971, -0.2433563240, -0.2508361824, -0.2727104195, -0.2908447274, -0.3161109934", \
                           "-0.3470064818, -0.3472132384, -0.3514172891, -0.3570686360, -0.3587916076, -0.3664416016, -0.3877375306, -0.4056564354, -0.4310874963", \
                           "-0.1495101933, -0.1496841435, -0.1520324712, -0.1558593755, -0.1568161015, -0.1592948918, -0.1628173833, -0.1656440740, -0.1699493413", \
                           "-0.2875213636, -0.2876892103, -0.2900950127, -0.2940673841, -0.2950744642, -0.2976481133, -0.3012288425, -0.3040262872, -0.3083903009", \
                           "-0.4035644556, -0.4037272161, -0.4062500025, -0.4103190130, -0.4113769557, -0.4140625026, -0.4178059922, -0.4206542995, -0.4251302110", \
                           "-0.1516904204, -0.1518971770, -0.1552052824, -0.1600985218, -0.1613390614, -0.1643025725, -0.1681620289, -0.1706431080, -0.1737444569", \
                           "-0.2907714862, -0.2909342466, -0.2941894550, -0.2990722675, -0.3003743508, -0.3034667988, -0.3073730488, -0.3098144551, -0.3128255228", \
                           "-0.4095153838, -0.4097290068, -0.4129333526, -0.4177398711, -0.4189147979, -0.4220123321, -0.4260711700, -0.4285278351, -0.4315185578");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            capacitance : 0.0023907079;
            rise_capacitance : 0.0024766165;
            fall_capacitance : 0.0023047993;
            max_transition : 1.5000000000;
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("time_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0017610106, -0.0019547090, -0.0020789744, -0.0020352665, -0.0015320585, 0.0002114155, 0.0048965337");
                }
                fall_power ("time_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0064182840, 0.0063236182, 0.0063440522, 0.0065685932, 0.0072740490, 0.0091673229, 0.0139393801");
                }
            }
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("related_related_out_3x9") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0007790000, 0.0089500000, 0.0339000000, 0.0423000000, 0.0660000000, 0.1030000000, 0.1280000000, 0.1602270000");
                    values("0.0478268941, 0.0484629313, 0.0636502584, 0.1443339030, 0.1797503154, 0.2859685263, 0.4607856751, 0.5826255799, 0.7424105328", \
                           "0.4627532980, 0.4626414002, 0.4585851054, 0.4487381002, 0.4460245789, 0.4398422261, 0.4469197611, 0.5197092716, 0.6692326894", \
                           "1.3149566744, 1.3147964571, 1.3094558809, 1.2969055268, 1.2934875581, 1.2854766938, 1.2761306854, 1.2712173553, 1.2660369963");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.1602270000;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "D";
                rise_power ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506210, 0.0234142800, 0.0612503600, 0.1602272000");
                    values("0.0290938644, 0.0291961728, 0.0293778288, 0.0295863358, 0.0297203619, 0.0297730637, 0.0297903840", \
                           "0.0289588104, 0.0290610792, 0.0292425584, 0.0294512922, 0.0295851151, 0.0296379645, 0.0296550798", \
                           "0.0287480859, 0.0288501946, 0.0290320273, 0.0292407019, 0.0293747756, 0.0294274906, 0.0294446979", \
                           "0.0287361435, 0.0288380972, 0.0290192211, 0.0292271841, 0.0293618163, 0.0294150769, 0.0294325131", \
                           "0.0293571344, 0.0294572942, 0.0296349547, 0.0298418403, 0.0299791338, 0.0300354313, 0.0300541407", \
                           "0.0314885570, 0.0315847692, 0.0317587095, 0.0319641409, 0.0321056420, 0.0321663970, 0.0321867963", \
                           "0.0378258035, 0.0379168608, 0.0380845221, 0.0382878605, 0.0384332492, 0.0385002595, 0.0385253241");
                }
                fall_power ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506210, 0.0234142800, 0.0612503600, 0.1602272000");
                    values("0.0299699948, 0.0301523465, 0.0303972567, 0.0305768671, 0.0306549132, 0.0306827482, 0.0306922466", \
                           "0.0298438129, 0.0300263247, 0.0302713673, 0.0304505010, 0.0305287221, 0.0305564309, 0.0305660243", \
                           "0.0296854070, 0.0298674883, 0.0301126780, 0.0302920103, 0.0303702928, 0.0303977897, 0.0304075000", \
                           "0.0296245886, 0.0298067011, 0.0300515017, 0.0302311936, 0.0303094178, 0.0303370639, 0.0303470183", \
                           "0.0305178164, 0.0306976509, 0.0309409055, 0.0311225638, 0.0312041178, 0.0312333463, 0.0312436229", \
                           "0.0335254601, 0.0336998527, 0.0339411760, 0.0341282227, 0.0342161715, 0.0342487890, 0.0342601535", \
                           "0.0410110610, 0.0411771254, 0.0414147144, 0.0416121190, 0.0417129084, 0.0417527389, 0.0417669823");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506210, 0.0234142800, 0.0612503600, 0.1602272000");
                    values("0.0108689914, 0.0109845384, 0.0112084858, 0.0114855206, 0.0115516000, 0.0113876864, 0.0112312254", \
                           "0.0106950905, 0.0108050732, 0.0110113371, 0.0112676053, 0.0113485050, 0.0112006859, 0.0110446425", \
                           "0.0105880075, 0.0106944346, 0.0108886758, 0.0111264523, 0.0112258788, 0.0110918073, 0.0109223831", \
                           "0.0106561755, 0.0107620235, 0.0109508054, 0.0111763310, 0.0112947431, 0.0111683989, 0.0109592135", \
                           "0.0113446220, 0.0114498724, 0.0116372251, 0.0118616879, 0.0119961801, 0.0118533600, 0.0115555268", \
                           "0.0136255202, 0.0137296638, 0.0139149894, 0.0141393744, 0.0142856291, 0.0140969184, 0.0136084929", \
                           "0.0196337010, 0.0197326940, 0.0199124540, 0.0201301050, 0.0202928040, 0.0200781579, 0.0192572048");
                }
                fall_power ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506210, 0.0234142800, 0.0612503600, 0.1602272000");
                    values("0.0076163221, 0.0078017473, 0.0080474180, 0.0082831084, 0.0084803033, 0.0086008757, 0.0086577191", \
                           "0.0073231206, 0.0075043329, 0.0077388164, 0.0079656587, 0.0081864336, 0.0083401162, 0.0084167781", \
                           "0.0070239958, 0.0071997054, 0.0074274707, 0.0076323788, 0.0078662722, 0.0080703759, 0.0081855972", \
                           "0.0069637537, 0.0071266008, 0.0073519460, 0.0075352752, 0.0077334882, 0.0079759535, 0.0081476771", \
                           "0.0076380825, 0.0077723118, 0.0079788296, 0.0081455912, 0.0082500703, 0.0084399778, 0.0086513571", \
                           "0.0100947900, 0.0101881326, 0.0103461622, 0.0104816993, 0.0104665579, 0.0104417915, 0.0105676284", \
                           "0.0164272747, 0.0164732550, 0.0165656677, 0.0166419594, 0.0165209831, 0.0161613704, 0.0159100312");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1342761741, 0.1396690185, 0.1522788383, 0.1835331231, 0.2636129089, 0.4719402930, 1.0165413804", \
                           "0.1389200951, 0.1443129710, 0.1569225960, 0.1881774817, 0.2682563748, 0.4766091040, 1.0212112394", \
                           "0.1499778957, 0.1553706586, 0.1679822188, 0.1992359036, 0.2792944375, 0.4876422095, 1.0323046077", \
                           "0.1752506112, 0.1806423236, 0.1932508584, 0.2245079862, 0.3045694434, 0.5129338674, 1.0576568429", \
                           "0.2151741406, 0.2205729464, 0.2331770907, 0.2644355483, 0.3445136247, 0.5528979434, 1.0975744742", \
                           "0.2667337005, 0.2721476043, 0.2847554371, 0.3160161735, 0.3961027592, 0.6044775084, 1.1492162431", \
                           "0.3293816459, 0.3348083941, 0.3474198704, 0.3786762210, 0.4587911117, 0.6672161031, 1.2118755757");
                }
                cell_fall ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1286102523, 0.1336366806, 0.1445275054, 0.1694257084, 0.2320151553, 0.3949684845, 0.8209804218", \
                           "0.1334035936, 0.1384297721, 0.1493208842, 0.1742183762, 0.2368166947, 0.3997849355, 0.8257843231", \
                           "0.1449334545, 0.1499607842, 0.1608514512, 0.1857492303, 0.2483447870, 0.4113164752, 0.8373896893", \
                           "0.1723883058, 0.1774155472, 0.1883060034, 0.2132060216, 0.2758014520, 0.4387679538, 0.8647899418", \
                           "0.2223156139, 0.2273426825, 0.2382387463, 0.2631529573, 0.3257503488, 0.4887117487, 0.9148042899", \
                           "0.2908456517, 0.2958754346, 0.3067827911, 0.3317225468, 0.3943493824, 0.5573145550, 0.9834174520", \
                           "0.3818792500, 0.3869189076, 0.3978586285, 0.4228503663, 0.4855124845, 0.6485006181, 1.0746054145");
                }
                rise_transition ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0128814172, 0.0188285037, 0.0352988284, 0.0800185036, 0.1980059090, 0.5068903205, 1.3151721694", \
                           "0.0128887800, 0.0188315114, 0.0353117583, 0.0800283581, 0.1980104104, 0.5069482879, 1.3152364135", \
                           "0.0128890603, 0.0188358006, 0.0353128444, 0.0800291829, 0.1980519084, 0.5071365417, 1.3153633818", \
                           "0.0128886794, 0.0188380795, 0.0353015279, 0.0800499652, 0.1980174470, 0.5071478205, 1.3153483062", \
                           "0.0129481572, 0.0188784689, 0.0353397841, 0.0800531066, 0.1980388432, 0.5070394343, 1.3157380785", \
                           "0.0130594263, 0.0189666089, 0.0353876898, 0.0800767170, 0.1980685483, 0.5071208913, 1.3152840460", \
                           "0.0131937115, 0.0190672545, 0.0354342076, 0.0800807433, 0.1980864665, 0.5070047270, 1.3156003082");
                }
                fall_transition ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0100084680, 0.0145126128, 0.0259660964, 0.0564597241, 0.1381907209, 0.3533749204, 0.9163613877", \
                           "0.0100082016, 0.0145122746, 0.0259661668, 0.0564577660, 0.1381996377, 0.3533895087, 0.9163739678", \
                           "0.0099995257, 0.0145118681, 0.0259679308, 0.0564547318, 0.1381991098, 0.3533889131, 0.9164141850", \
                           "0.0100025805, 0.0145143971, 0.0259632902, 0.0564582317, 0.1382000554, 0.3533784299, 0.9163869832", \
                           "0.0100268503, 0.0145368591, 0.0259860883, 0.0564752366, 0.1382054890, 0.3533782279, 0.9164496546", \
                           "0.0100793400, 0.0145869616, 0.0260289645, 0.0564943984, 0.1382171605, 0.3533893637, 0.9164660720", \
                           "0.0101855150, 0.0147000765, 0.0261215872, 0.0565418000, 0.1382310966, 0.3533923382, 0.9164233484");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("time_capacitance_8x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0862386197, 0.0890153441, 0.0916222366, 0.0980659296, 0.1042662144, 0.1200614884, 0.1355817341, 0.2153096064, 0.4228778012, 0.9669084906", \
                           "0.0909467529, 0.0937238658, 0.0963297003, 0.1027655901, 0.1089548765, 0.1247363694, 0.1402434642, 0.2200291858, 0.4276609704, 0.9716796218", \
                           "0.1024424382, 0.1052197628, 0.1078240371, 0.1142538384, 0.1204319493, 0.1362003986, 0.1517067982, 0.2315631567, 0.4392523148, 0.9832861664", \
                           "0.1223679025, 0.1251440940, 0.1277480555, 0.1341736255, 0.1403464687, 0.1561024407, 0.1716036755, 0.2515504880, 0.4592658884, 1.0032017529", \
                           "0.1433829143, 0.1461588521, 0.1487631416, 0.1551867724, 0.1613612231, 0.1771052668, 0.1926073449, 0.2725589793, 0.4802089736, 1.0238448369", \
                           "0.1682169374, 0.1709999227, 0.1736106814, 0.1800443910, 0.1862270356, 0.2019816711, 0.2174972623, 0.2974696909, 0.5048706677, 1.0478804338", \
                           "0.1854975133, 0.1882880134, 0.1909021885, 0.1973422497, 0.2035250847, 0.2192916973, 0.2348076056, 0.3147740498, 0.5220078557, 1.0642694302", \
                           "0.1976920708, 0.2004902628, 0.2031085950, 0.2095543838, 0.2157417014, 0.2315115158, 0.2470206382, 0.3269012428, 0.5339571117, 1.0756519510");
                }
                cell_fall ("time_capacitance_8x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0604496269, 0.0630635648, 0.0654589670, 0.0711250268, 0.0763243149, 0.0890616884, 0.1013373617, 0.1642228996, 0.3273906495, 0.7535389064", \
                           "0.0651236462, 0.0677358704, 0.0701281200, 0.0757817843, 0.0809677362, 0.0936843165, 0.1059567050, 0.1688850011, 0.3321656687, 0.7583509401", \
                           "0.0755623272, 0.0781721797, 0.0805607555, 0.0862100719, 0.0913870765, 0.1040694079, 0.1163177780, 0.1792779924, 0.3426682371, 0.7689788803", \
                           "0.0920464030, 0.0946652151, 0.0970685733, 0.1027527991, 0.1079574642, 0.1206657649, 0.1328903523, 0.1957468911, 0.3592011012, 0.7856471333", \
                           "0.1125523958, 0.1151833844, 0.1176031030, 0.1233422366, 0.1286038206, 0.1414110909, 0.1536741613, 0.2164292150, 0.3797734291, 0.8063032619", \
                           "0.1325699616, 0.1352632993, 0.1377276416, 0.1435493514, 0.1488776924, 0.1618068513, 0.1741334053, 0.2367880283, 0.3998603302, 0.8263182597", \
                           "0.1382953636, 0.1410945037, 0.1436208125, 0.1495368522, 0.1549138121, 0.1679253211, 0.1803174881, 0.2430005960, 0.4058462274, 0.8321259653", \
                           "0.1356458120, 0.1385742453, 0.1411794217, 0.1471955702, 0.1526115261, 0.1656409908, 0.1780381870, 0.2407990641, 0.4035190920, 0.8297043118");
                }
                rise_transition ("time_capacitance_8x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0128284603, 0.0157742627, 0.0187874665, 0.0269220806, 0.0352866752, 0.0575665881, 0.0800385507, 0.1980210611, 0.5069210732, 1.3151770618", \
                           "0.0128233225, 0.0157748025, 0.0187900827, 0.0269289968, 0.0352762559, 0.0575512676, 0.0800189418, 0.1980201154, 0.5069803003, 1.3152186029", \
                           "0.0128240991, 0.0157758178, 0.0187910939, 0.0269295769, 0.0352880669, 0.0575525302, 0.0800330323, 0.1980228528, 0.5069938065, 1.3155037881", \
                           "0.0128025723, 0.0157581907, 0.0187737513, 0.0269206827, 0.0352813849, 0.0575501040, 0.0800102872, 0.1980296354, 0.5071138554, 1.3154362424", \
                           "0.0128115669, 0.0157592544, 0.0187669227, 0.0269097305, 0.0352620433, 0.0575011777, 0.0799510353, 0.1980035292, 0.5071354705, 1.3155201554", \
                           "0.0128683401, 0.0158178814, 0.0188374517, 0.0269729055, 0.0353260777, 0.0575785847, 0.0799931089, 0.1978833862, 0.5069749290, 1.3154186142", \
                           "0.0129360779, 0.0158770684, 0.0188992328, 0.0270273904, 0.0353686391, 0.0575930290, 0.0799949823, 0.1978044961, 0.5068519475, 1.3155046695", \
                           "0.0130244598, 0.0159662062, 0.0189701171, 0.0270835388, 0.0354277222, 0.0576175152, 0.0799899458, 0.1976346576, 0.5067428626, 1.3155016666");
                }
                fall_transition ("time_capacitance_8x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0099613441, 0.0122423157, 0.0144682924, 0.0201998611, 0.0259264392, 0.0410618324, 0.0564261751, 0.1381934813, 0.3533608738, 0.9163522157", \
                           "0.0099547875, 0.0122403385, 0.0144681948, 0.0202045030, 0.0259343814, 0.0410632782, 0.0564240502, 0.1381856600, 0.3533759659, 0.9163747606", \
                           "0.0099722298, 0.0122568552, 0.0144890020, 0.0202273313, 0.0259494214, 0.0410797352, 0.0564330826, 0.1381931966, 0.3533925997, 0.9163795289", \
                           "0.0101123209, 0.0124106260, 0.0146280758, 0.0203570339, 0.0260775622, 0.0411780376, 0.0565103089, 0.1382025576, 0.3533947216, 0.9164261479", \
                           "0.0104472056, 0.0127440563, 0.0149703250, 0.0206866337, 0.0263720689, 0.0414022654, 0.0566979491, 0.1382918613, 0.3534007633, 0.9164084306", \
                           "0.0115688825, 0.0138539932, 0.0160744073, 0.0217207895, 0.0273316627, 0.0421718307, 0.0572815995, 0.1384211871, 0.3534749010, 0.9164802758", \
                           "0.0128270610, 0.0150833579, 0.0172588069, 0.0228271126, 0.0283848515, 0.0431227254, 0.0581147660, 0.1387351702, 0.3534715116, 0.9165253438", \
                           "0.0139634822, 0.0161814236, 0.0183280403, 0.0237682432, 0.0292289823, 0.0438375746, 0.0587897093, 0.1391315067, 0.3534816749, 0.9165469417");
                }
            }
        }
    }
}
