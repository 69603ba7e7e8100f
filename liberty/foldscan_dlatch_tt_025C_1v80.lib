/* Written by `python -m foldscan liberty --corner tt` at git commit 5e4283e */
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
    define(metastability_window_1, cell, float);
    define(metastability_window_2, cell, float);
    define(metastability_window_3, cell, float);
    define(metastability_window_4, cell, float);
    define(metastability_window_5, cell, float);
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
    lu_table_template ("time_capacitance_8x10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("time_capacitance_9x10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
        metastability_window_1 : 0.02218524497;
        metastability_load_2 : 0.00130797;
        metastability_window_2 : 0.02224862823;
        metastability_load_3 : 0.00342157;
        metastability_window_3 : 0.01897555104;
        metastability_load_4 : 0.008950621;
        metastability_window_4 : 0.01958477123;
        metastability_load_5 : 0.02341428;
        metastability_window_5 : 0.04070766982;
        cell_leakage_power : 0.6369049226;
        leakage_power () {
            value : 0.8847044972;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.5046953355;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.5067667161;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.8889107122;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.5274933490;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.5088589253;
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
            capacitance : 0.0009313764;
            rise_capacitance : 0.0009314122;
            fall_capacitance : 0.0009313406;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("time_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0003125942, -0.0003126016, -0.0003125996, -0.0003125899, -0.0003125986, -0.0003125813, -0.0003126089");
                }
                fall_power ("time_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0003126794, 0.0003126765, 0.0003126612, 0.0003126970, 0.0003126772, 0.0003127242, 0.0003125386");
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
                    values("0.0301884969, 0.0307779948, 0.0451431274, 0.1268971761, 0.1626393636, 0.2692764283, 0.4444503785, 0.5663523357, 0.7263234458", \
                           "0.1307670597, 0.1328979496, 0.1665573125, 0.2502273567, 0.2832344064, 0.3816902172, 0.5532920854, 0.6752311727, 0.8351348902", \
                           "0.1762255361, 0.1790512095, 0.2385971083, 0.3403213520, 0.3760902426, 0.4801577277, 0.6493535396, 0.7669980410, 0.9215830536", \
                           "0.2846260079, 0.2804946908, 0.1816040044, 0.0672317507, 0.0878883364, 0.1706016546, 0.3227645884, 0.4307876600, 0.5800804155", \
                           "0.4199523945, 0.4178263365, 0.3897399920, 0.3219858820, 0.2618967704, 0.3183492039, 0.4390869161, 0.5406901066, 0.6894022655", \
                           "0.5038248729, 0.5033365917, 0.4873046905, 0.4372558621, 0.4205729193, 0.4330240912, 0.5495605503, 0.6452636759, 0.7845052132", \
                           "0.8347452846, 0.8217885381, 0.5287455270, 0.1337025968, 0.1128201809, 0.1135093695, 0.2400444044, 0.3441808084, 0.4854644802", \
                           "1.1864420647, 1.1822916741, 1.1241862049, 0.9851888082, 0.9286295631, 0.7243652389, 0.4180501328, 0.5119628938, 0.6451822957", \
                           "1.2794952484, 1.2781066986, 1.2455291837, 1.1764221275, 1.1552734458, 1.0944976885, 0.9864044260, 0.8889923159, 0.8026886044");
                }
                fall_constraint ("related_constrained_related_out_3x3x9") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    index_3("0.0005000000, 0.0007790000, 0.0089500000, 0.0339000000, 0.0423000000, 0.0660000000, 0.1030000000, 0.1280000000, 0.1602270000");
                    values("0.0265274048, 0.0266825358, 0.0313674927, 0.0840189616, 0.1113530477, 0.1955891927, 0.3378443401, 0.4379659018, 0.5698272706", \
                           "0.1300277714, 0.1316802982, 0.1581642156, 0.2161331183, 0.2403556831, 0.3190681467, 0.4564888014, 0.5565971391, 0.6883644125", \
                           "0.2062052420, 0.2092376721, 0.2549308791, 0.3314308185, 0.3562416097, 0.4341199263, 0.5705103588, 0.6678927141, 0.7966331526", \
                           "0.3158065805, 0.3129798898, 0.2648391732, 0.1875617987, 0.1439002995, 0.1384208683, 0.2326148994, 0.3202857981, 0.4433990492", \
                           "0.4639841737, 0.4639282248, 0.4610748312, 0.4524027527, 0.4499410014, 0.4435068786, 0.4356740336, 0.4593404155, 0.5589853948", \
                           "0.5292968783, 0.5301920606, 0.5474446649, 0.5578613316, 0.5585937535, 0.5605468785, 0.5792643265, 0.6085612017, 0.6802571657", \
                           "0.9190330557, 0.9102803599, 0.7603129111, 0.5093104073, 0.4568631516, 0.3490051289, 0.2219876620, 0.2706443802, 0.3703699768", \
                           "1.2279459712, 1.2266438879, 1.2056477940, 1.1625976635, 1.1490885488, 1.1114908924, 1.0572102931, 1.0210774803, 0.9761556051", \
                           "1.3034210298, 1.3034210298, 1.3051300142, 1.2938079926, 1.2895355317, 1.2783203216, 1.2634735198, 1.2546081633, 1.2440338224");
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
                    values("-0.0165679932, -0.0166300456, -0.0257207235, -0.0406443278, -0.0439020793, -0.0575536092, -0.0886728923, -0.1123148600, -0.1440236410", \
                           "-0.0687103274, -0.0692756655, -0.1198951725, -0.1585556035, -0.1652961736, -0.1820388799, -0.2129150397, -0.2350502021, -0.2641868599", \
                           "-0.0481053673, -0.0494837446, -0.1490025847, -0.2188863131, -0.2320498162, -0.2606511448, -0.2955930091, -0.3192321795, -0.3505213439", \
                           "-0.0332679750, -0.0333984376, -0.0365295411, -0.0410522462, -0.0420089723, -0.0455314638, -0.0556640627, -0.0668403627, -0.0879318240", \
                           "-0.1691335050, -0.1694132495, -0.1774139412, -0.1886596688, -0.1911773690, -0.1978912363, -0.2136688242, -0.2274322520, -0.2477417003", \
                           "-0.2355143244, -0.2362467463, -0.2554524756, -0.2820638038, -0.2880859393, -0.3022460956, -0.3229166687, -0.3382161479, -0.3592122418", \
                           "-0.0456242882, -0.0457621259, -0.0481053673, -0.0523094180, -0.0534121198, -0.0560310367, -0.0625094099, -0.0688499455, -0.0790499374", \
                           "-0.2302246108, -0.2303059910, -0.2334798192, -0.2392578140, -0.2407226578, -0.2442220067, -0.2507324234, -0.2570800797, -0.2674967465", \
                           "-0.3802490262, -0.3805694607, -0.3868713407, -0.3993682890, -0.4025726347, -0.4102630645, -0.4205169708, -0.4283142120, -0.4405975373");
                }
                fall_constraint ("related_constrained_related_out_3x3x9") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    index_3("0.0005000000, 0.0007790000, 0.0089500000, 0.0339000000, 0.0423000000, 0.0660000000, 0.1030000000, 0.1280000000, 0.1602270000");
                    values("-0.0225560506, -0.0226801554, -0.0252863566, -0.0292266846, -0.0305918376, -0.0380071004, -0.0603459676, -0.0786204020, -0.1041239421", \
                           "-0.1032829288, -0.1043701175, -0.1272445683, -0.1518150334, -0.1575119023, -0.1731674199, -0.1974334723, -0.2141326911, -0.2363983161", \
                           "-0.1474174508, -0.1500363676, -0.1993133556, -0.2439727797, -0.2532079075, -0.2752619441, -0.3054484067, -0.3248835264, -0.3495564798", \
                           "-0.0724937441, -0.0726242068, -0.0748855593, -0.0786254885, -0.0795387270, -0.0818000796, -0.0854965213, -0.0882797244, -0.0926719668", \
                           "-0.3562266048, -0.3564504004, -0.3612060563, -0.3674163835, -0.3688151058, -0.3719482439, -0.3757527686, -0.3779347755, -0.3806203224", \
                           "-0.4096679713, -0.4104817734, -0.4281412787, -0.4540201851, -0.4596354195, -0.4721679717, -0.4864908885, -0.4943033885, -0.5029296906", \
                           "-0.0709175114, -0.0710553491, -0.0742256169, -0.0790499374, -0.0802215581, -0.0831161504, -0.0869066879, -0.0892499293, -0.0924891159", \
                           "-0.3959147160, -0.3960774764, -0.3990885442, -0.4042968775, -0.4056803411, -0.4089355494, -0.4130859401, -0.4154459661, -0.4183756537", \
                           "-0.6998291066, -0.7008972218, -0.7273864798, -0.7767334040, -0.7892303523, -0.8196716367, -0.8588714661, -0.8813018862, -0.9060821598");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            capacitance : 0.0023488624;
            rise_capacitance : 0.0023334475;
            fall_capacitance : 0.0023642772;
            max_transition : 1.5000000000;
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("time_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0019286508, -0.0021599408, -0.0023465266, -0.0023720544, -0.0019099366, -0.0001585492, 0.0045621576");
                }
                fall_power ("time_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0063982448, 0.0063090628, 0.0063548606, 0.0066133654, 0.0073577522, 0.0092900152, 0.0140999998");
                }
            }
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("related_related_out_3x9") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0007790000, 0.0089500000, 0.0339000000, 0.0423000000, 0.0660000000, 0.1030000000, 0.1280000000, 0.1602270000");
                    values("0.0442743937, 0.0448794047, 0.0595703125, 0.1405176799, 0.1760116577, 0.2823229472, 0.4570780437, 0.5788558961, 0.7386563620", \
                           "0.4611587545, 0.4609909079, 0.4569905620, 0.4481506368, 0.4458567322, 0.4391428650, 0.4457168599, 0.5158487979, 0.6654841135", \
                           "1.3143158053, 1.3141021822, 1.3087616060, 1.2961044404, 1.2926864716, 1.2846756073, 1.2753830047, 1.2704162688, 1.2652893157");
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
                    values("0.0020555769, 0.0021656220, 0.0023563701, 0.0025648048, 0.0026886569, 0.0027342821, 0.0027485966", \
                           "0.0019507354, 0.0020593726, 0.0022467167, 0.0024526266, 0.0025798472, 0.0026282072, 0.0026433090", \
                           "0.0018740840, 0.0019749602, 0.0021485312, 0.0023455899, 0.0024846590, 0.0025464005, 0.0025672807", \
                           "0.0020472067, 0.0021094033, 0.0022374387, 0.0024187323, 0.0025866080, 0.0026883554, 0.0027322134", \
                           "0.0028816377, 0.0028968909, 0.0029560764, 0.0030862884, 0.0032571806, 0.0033983197, 0.0034760658", \
                           "0.0053872135, 0.0053526496, 0.0053276264, 0.0053603994, 0.0054758170, 0.0056252714, 0.0057344507", \
                           "0.0116721495, 0.0115558664, 0.0114221653, 0.0113045622, 0.0112811320, 0.0113655198, 0.0114736351");
                }
                fall_power ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506210, 0.0234142800, 0.0612503600, 0.1602272000");
                    values("0.0099593856, 0.0101482123, 0.0103926770, 0.0105615120, 0.0106313918, 0.0106551598, 0.0106631704", \
                           "0.0098883699, 0.0100729750, 0.0103131389, 0.0104828052, 0.0105551919, 0.0105802233, 0.0105886971", \
                           "0.0097907930, 0.0099615341, 0.0101947775, 0.0103783945, 0.0104675395, 0.0105012058, 0.0105130835", \
                           "0.0097840885, 0.0099245554, 0.0101521692, 0.0103813241, 0.0105248124, 0.0105898268, 0.0106155118", \
                           "0.0103698017, 0.0104676557, 0.0106597329, 0.0109055436, 0.0111023924, 0.0112120135, 0.0112603957", \
                           "0.0124105308, 0.0124540112, 0.0125832116, 0.0128030315, 0.0130297971, 0.0131892174, 0.0132722552", \
                           "0.0180259054, 0.0179598144, 0.0179781199, 0.0181182818, 0.0183397309, 0.0185423991, 0.0186723791");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506210, 0.0234142800, 0.0612503600, 0.1602272000");
                    values("0.0005234082, 0.0006348786, 0.0008277670, 0.0010226939, 0.0009864170, 0.0007590618, 0.0005758861", \
                           "0.0003366460, 0.0004473889, 0.0006389150, 0.0008413100, 0.0008357831, 0.0006241077, 0.0004383271", \
                           "0.0001924470, 0.0003025845, 0.0004931280, 0.0007019773, 0.0007373350, 0.0005433895, 0.0003412460", \
                           "0.0001601925, 0.0002701098, 0.0004582144, 0.0006647734, 0.0007337772, 0.0005504675, 0.0003041102", \
                           "0.0005664896, 0.0006759973, 0.0008645306, 0.0010753182, 0.0011626349, 0.0009543347, 0.0006079006", \
                           "0.0021766795, 0.0022835740, 0.0024696029, 0.0026813846, 0.0027801253, 0.0025032451, 0.0019332019", \
                           "0.0067091713, 0.0067999681, 0.0069571897, 0.0071234146, 0.0071993734, 0.0068395502, 0.0058519563");
                }
                fall_power ("time_capacitance_7x7") {
                    index_1("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506210, 0.0234142800, 0.0612503600, 0.1602272000");
                    values("0.0076559913, 0.0078432993, 0.0080868015, 0.0083189391, 0.0085114290, 0.0086277404, 0.0086820935", \
                           "0.0073537804, 0.0075365595, 0.0077689132, 0.0079928926, 0.0082103887, 0.0083596838, 0.0084336657", \
                           "0.0070445937, 0.0072220166, 0.0074474194, 0.0076504111, 0.0078829246, 0.0080836760, 0.0081961438", \
                           "0.0069821089, 0.0071458680, 0.0073683150, 0.0075464517, 0.0077439777, 0.0079847880, 0.0081533228", \
                           "0.0076537341, 0.0077878960, 0.0079906474, 0.0081512058, 0.0082525769, 0.0084424886, 0.0086522650", \
                           "0.0101041185, 0.0101961647, 0.0103512848, 0.0104784806, 0.0104586767, 0.0104353789, 0.0105626681", \
                           "0.0164159802, 0.0164639974, 0.0165524333, 0.0166261495, 0.0164975434, 0.0161389360, 0.0158918216");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("time_capacitance_9x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0685176414, 0.0712870890, 0.0738881306, 0.0803166534, 0.0864960765, 0.1022475292, 0.1177371168, 0.1977744428, 0.4060844447, 0.9506730707", \
                           "0.0711080519, 0.0738768880, 0.0764761248, 0.0829021725, 0.0890780865, 0.1048210594, 0.1203115494, 0.2003600446, 0.4087261366, 0.9532893257", \
                           "0.0819152689, 0.0846826458, 0.0872798599, 0.0936878710, 0.0998498786, 0.1155705113, 0.1310556898, 0.2111386902, 0.4195311931, 0.9641776879", \
                           "0.1072849009, 0.1101348957, 0.1127697084, 0.1191968500, 0.1253443606, 0.1410352111, 0.1565298119, 0.2366775950, 0.4451487493, 0.9898852380", \
                           "0.1432170066, 0.1467852704, 0.1498756637, 0.1568848764, 0.1632372203, 0.1790088368, 0.1945148655, 0.2748848747, 0.4834264805, 1.0282934101", \
                           "0.1670399886, 0.1715384850, 0.1753784281, 0.1836422612, 0.1905911792, 0.2068393305, 0.2223819222, 0.3026923067, 0.5114934764, 1.0563259719", \
                           "0.1823185229, 0.1876148672, 0.1921341228, 0.2018093423, 0.2096870354, 0.2269266437, 0.2427423224, 0.3231810117, 0.5321090221, 1.0769495748", \
                           "0.2020657687, 0.2086701625, 0.2144241320, 0.2268816076, 0.2369784320, 0.2577861795, 0.2750098338, 0.3569934685, 0.5660795230, 1.1112014899", \
                           "0.2115296389, 0.2189817365, 0.2255859880, 0.2401004662, 0.2520094652, 0.2765156304, 0.2960050345, 0.3807778805, 0.5911487198, 1.1364533866");
                }
                cell_fall ("time_capacitance_9x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0552057352, 0.0578245756, 0.0602235019, 0.0658915852, 0.0710798315, 0.0837400225, 0.0959233734, 0.1584955734, 0.3214252692, 0.7474356510", \
                           "0.0597290065, 0.0623425365, 0.0647373761, 0.0704005391, 0.0755858064, 0.0882465158, 0.1004310618, 0.1629993669, 0.3259750328, 0.7519581357", \
                           "0.0713516639, 0.0739511118, 0.0763370435, 0.0819889367, 0.0871753973, 0.0998530788, 0.1120544927, 0.1746590116, 0.3376375927, 0.7637356832", \
                           "0.0961086550, 0.0988357310, 0.1013326602, 0.1072352099, 0.1126001553, 0.1255120844, 0.1378063417, 0.2005531367, 0.3636001761, 0.7896669952", \
                           "0.1326341194, 0.1357599476, 0.1385363130, 0.1449215455, 0.1506271566, 0.1641587797, 0.1768394192, 0.2405766174, 0.4037256090, 0.8298323816", \
                           "0.1603053572, 0.1639553282, 0.1671325159, 0.1741859473, 0.1802701580, 0.1943384211, 0.2072659217, 0.2710768162, 0.4351410990, 0.8611867261", \
                           "0.1811393408, 0.1852080354, 0.1887602554, 0.1965447901, 0.2030745376, 0.2177282983, 0.2309353206, 0.2949888486, 0.4590625789, 0.8855437252", \
                           "0.2169569185, 0.2217987741, 0.2260351808, 0.2353189631, 0.2430016297, 0.2593751861, 0.2734048418, 0.3385778711, 0.5024753077, 0.9297789189", \
                           "0.2440721625, 0.2495013136, 0.2542861411, 0.2648571633, 0.2736279799, 0.2920336102, 0.3071937250, 0.3742330050, 0.5384514683, 0.9655643909");
                }
                rise_transition ("time_capacitance_9x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0126779154, 0.0156461501, 0.0186712056, 0.0268496170, 0.0352261385, 0.0575248679, 0.0799972903, 0.1980165480, 0.5069185555, 1.3151663092", \
                           "0.0126875266, 0.0156518819, 0.0186920733, 0.0268579721, 0.0352343793, 0.0575265414, 0.0800004135, 0.1980166628, 0.5069999520, 1.3152149773", \
                           "0.0127718385, 0.0157381858, 0.0187560915, 0.0269083999, 0.0352708669, 0.0575468704, 0.0799981343, 0.1980005051, 0.5070758880, 1.3153834616", \
                           "0.0139891547, 0.0167545005, 0.0196216476, 0.0274910466, 0.0356871632, 0.0577445540, 0.0801094355, 0.1979971032, 0.5071336558, 1.3157901999", \
                           "0.0191838724, 0.0215794069, 0.0239881331, 0.0307299791, 0.0380956265, 0.0590559941, 0.0810347816, 0.1984980902, 0.5071707951, 1.3157165419", \
                           "0.0246527147, 0.0274647828, 0.0298279031, 0.0359494710, 0.0424644232, 0.0615599715, 0.0825514798, 0.1990096937, 0.5073943869, 1.3157868983", \
                           "0.0294449442, 0.0326893431, 0.0355139785, 0.0417420211, 0.0478073399, 0.0654316619, 0.0851971438, 0.1996128464, 0.5078015711, 1.3156451179", \
                           "0.0384105728, 0.0427443084, 0.0464363579, 0.0542924926, 0.0607421259, 0.0766822428, 0.0943758238, 0.2029686035, 0.5088641753, 1.3163192421", \
                           "0.0455006420, 0.0506089637, 0.0550752381, 0.0645073143, 0.0720823908, 0.0886427057, 0.1051413263, 0.2083579874, 0.5110182753, 1.3165438574");
                }
                fall_transition ("time_capacitance_9x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0099150291, 0.0121957337, 0.0144202517, 0.0201585548, 0.0258891124, 0.0410381820, 0.0564057117, 0.1381895868, 0.3533623968, 0.9163603162", \
                           "0.0099199757, 0.0122024788, 0.0144285627, 0.0201621483, 0.0258891022, 0.0410327686, 0.0564088672, 0.1381780039, 0.3533807519, 0.9164161755", \
                           "0.0099600381, 0.0122463553, 0.0144716257, 0.0202000529, 0.0259245371, 0.0410551906, 0.0564144258, 0.1381806723, 0.3533717956, 0.9164044606", \
                           "0.0110105475, 0.0133281497, 0.0155669649, 0.0212305032, 0.0268305488, 0.0416365905, 0.0567730661, 0.1382186682, 0.3533918990, 0.9162674575", \
                           "0.0139729225, 0.0161921065, 0.0183125125, 0.0237726312, 0.0292456636, 0.0438145058, 0.0587864538, 0.1395062368, 0.3535381396, 0.9164212928", \
                           "0.0170562545, 0.0194007924, 0.0215388102, 0.0267756145, 0.0319473530, 0.0458971057, 0.0603860174, 0.1403661693, 0.3545782848, 0.9164674010", \
                           "0.0196118460, 0.0222018353, 0.0244635695, 0.0297360107, 0.0347485909, 0.0481230237, 0.0621515654, 0.1409004102, 0.3552812136, 0.9169686373", \
                           "0.0246227501, 0.0276790087, 0.0303572910, 0.0361955843, 0.0412910790, 0.0539446485, 0.0670610461, 0.1429110768, 0.3557524202, 0.9180327516", \
                           "0.0291595676, 0.0325833987, 0.0356060484, 0.0422074773, 0.0477415974, 0.0604053506, 0.0729724925, 0.1460783950, 0.3565173682, 0.9188358797");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("time_capacitance_8x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0828637596, 0.0856299682, 0.0882324891, 0.0946699870, 0.1008652668, 0.1166528724, 0.1321461222, 0.2117931537, 0.4193304859, 0.9633436741", \
                           "0.0875797364, 0.0903460615, 0.0929447997, 0.0993761866, 0.1055632159, 0.1213390330, 0.1368238289, 0.2165433582, 0.4241408956, 0.9681402419", \
                           "0.0992728473, 0.1020398008, 0.1046387595, 0.1110629038, 0.1172418699, 0.1329999031, 0.1484973743, 0.2282966511, 0.4359200660, 0.9799099826", \
                           "0.1188749925, 0.1216392448, 0.1242359341, 0.1306574953, 0.1368311188, 0.1525815959, 0.1680779082, 0.2479656552, 0.4556530836, 0.9995481252", \
                           "0.1397390338, 0.1425043838, 0.1451033266, 0.1515238105, 0.1576928741, 0.1734368176, 0.1889354476, 0.2688573293, 0.4764731907, 1.0200639237", \
                           "0.1645962481, 0.1673689382, 0.1699706635, 0.1764029381, 0.1825829848, 0.1983408663, 0.2138478129, 0.2937938005, 0.5011269111, 1.0441186617", \
                           "0.1818922017, 0.1846724704, 0.1872812404, 0.1937167867, 0.1999011746, 0.2156637135, 0.2311637990, 0.3110855492, 0.5182612406, 1.0605123935", \
                           "0.1940220246, 0.1968077809, 0.1994226567, 0.2058598987, 0.2120528548, 0.2278146541, 0.2433097970, 0.3231404246, 0.5301629746, 1.0718074238");
                }
                cell_fall ("time_capacitance_8x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0582564016, 0.0608696248, 0.0632624015, 0.0689206129, 0.0741123112, 0.0868361122, 0.0991027183, 0.1619707342, 0.3251356590, 0.7512786650", \
                           "0.0629646386, 0.0655750596, 0.0679639349, 0.0736083318, 0.0787876086, 0.0914914575, 0.1037585355, 0.1666848572, 0.3299597898, 0.7561363155", \
                           "0.0733056673, 0.0759098217, 0.0782956229, 0.0839340899, 0.0891031716, 0.1017708002, 0.1140143715, 0.1769589972, 0.3403400296, 0.7666549480", \
                           "0.0892398728, 0.0918519114, 0.0942477799, 0.0999200984, 0.1051100707, 0.1177965426, 0.1300092507, 0.1928510728, 0.3563047752, 0.7827752851", \
                           "0.1089337184, 0.1115549963, 0.1139637458, 0.1196831541, 0.1249309778, 0.1377081804, 0.1499521139, 0.2126962457, 0.3760542855, 0.8025794577", \
                           "0.1276851757, 0.1303669689, 0.1328192446, 0.1386200397, 0.1439316426, 0.1568280220, 0.1691329660, 0.2317501898, 0.3948262058, 0.8212561681", \
                           "0.1322814800, 0.1350645794, 0.1375757421, 0.1434670722, 0.1488298919, 0.1618184038, 0.1741929877, 0.2368198483, 0.3996320524, 0.8259240220", \
                           "0.1286013252, 0.1315065643, 0.1340993598, 0.1400916099, 0.1454949211, 0.1585018627, 0.1708879588, 0.2335897977, 0.3962760789, 0.8223833794");
                }
                rise_transition ("time_capacitance_8x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0126764801, 0.0156519570, 0.0186741356, 0.0268526395, 0.0352258082, 0.0575046696, 0.0799913607, 0.1980184296, 0.5069250626, 1.3151710195", \
                           "0.0126709382, 0.0156498185, 0.0186828379, 0.0268514643, 0.0352269235, 0.0575258890, 0.0799766214, 0.1980162198, 0.5070752264, 1.3152058969", \
                           "0.0126755619, 0.0156497705, 0.0186740775, 0.0268519892, 0.0352283634, 0.0575070503, 0.0800053922, 0.1979740466, 0.5071352156, 1.3153397328", \
                           "0.0126655735, 0.0156370413, 0.0186687388, 0.0268451131, 0.0352238194, 0.0575243228, 0.0800032144, 0.1979805580, 0.5071094436, 1.3156863550", \
                           "0.0126708696, 0.0156384073, 0.0186680471, 0.0268331320, 0.0352021387, 0.0574600809, 0.0798995848, 0.1979406881, 0.5071293377, 1.3154543616", \
                           "0.0127382900, 0.0157062581, 0.0187360426, 0.0269055716, 0.0352712200, 0.0575169773, 0.0799738223, 0.1978722053, 0.5069739894, 1.3154173615", \
                           "0.0128119649, 0.0157772467, 0.0188025493, 0.0269646000, 0.0353214857, 0.0575455404, 0.0799399213, 0.1977830726, 0.5068640467, 1.3152829015", \
                           "0.0129019612, 0.0158544130, 0.0188739347, 0.0270213015, 0.0353684874, 0.0575415188, 0.0799214627, 0.1976116045, 0.5065821022, 1.3155008725");
                }
                fall_transition ("time_capacitance_8x10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009039850, 0.0013079700, 0.0023647700, 0.0034215700, 0.0061860950, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0099162501, 0.0121950968, 0.0144240706, 0.0201597968, 0.0258854228, 0.0410288369, 0.0563995654, 0.1381854580, 0.3533777424, 0.9163649779", \
                           "0.0099177353, 0.0121955754, 0.0144219074, 0.0201655972, 0.0258959015, 0.0410343461, 0.0563988656, 0.1381837005, 0.3533781314, 0.9164462894", \
                           "0.0099318042, 0.0122140075, 0.0144424945, 0.0201840339, 0.0259090290, 0.0410480608, 0.0564071984, 0.1381801666, 0.3533506888, 0.9164389342", \
                           "0.0100601412, 0.0123457129, 0.0145828468, 0.0203069420, 0.0260263370, 0.0411283110, 0.0564701719, 0.1381854987, 0.3533849160, 0.9163585092", \
                           "0.0103789711, 0.0126735731, 0.0149119779, 0.0206214919, 0.0263093064, 0.0413564607, 0.0566473448, 0.1382790521, 0.3534022486, 0.9163715250", \
                           "0.0114661096, 0.0137652394, 0.0159845986, 0.0216450068, 0.0272557232, 0.0420983232, 0.0572115903, 0.1383942529, 0.3534790309, 0.9164406988", \
                           "0.0126911160, 0.0149646852, 0.0171437623, 0.0227252460, 0.0282992258, 0.0430422117, 0.0580319649, 0.1386872281, 0.3534645535, 0.9164686996", \
                           "0.0138349122, 0.0160578338, 0.0181933496, 0.0236663056, 0.0291378945, 0.0437566945, 0.0587167941, 0.1390763471, 0.3534774353, 0.9165490999");
                }
            }
        }
    }
}
