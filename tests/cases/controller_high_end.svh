// a weak read and a small bitline droop, which put the window against code 31
// each line replaces its own in the typical parameters, which give the rest
localparam real T_CLK_RWL_NS = 1.2;
localparam real I_READ_FRESH_UA = 6.65;
localparam real I_READ_SETTLED_UA = 6.65;
localparam real C_RBL_FF = 60.0;
localparam real I_RBL_DROOP_UA = 0.25;
localparam real V_RWL_STEP_MV = 0.0;
localparam real V_SET_MV = 2.0;
localparam real V_RESET_MV = 2.0;
localparam real V_INPUT_FLOOR_V = 0.0;
localparam real TAU_CODE_NS = 300.0;
localparam real TAU_WAKE_NS = 150.0;
function automatic real vref_fraction(input integer code);
  case (code)
    0: vref_fraction = 0.6200;
    1: vref_fraction = 0.6316;
    2: vref_fraction = 0.6432;
    3: vref_fraction = 0.6548;
    4: vref_fraction = 0.6665;
    5: vref_fraction = 0.6781;
    6: vref_fraction = 0.6897;
    7: vref_fraction = 0.7013;
    8: vref_fraction = 0.7129;
    9: vref_fraction = 0.7245;
    10: vref_fraction = 0.7361;
    11: vref_fraction = 0.7477;
    12: vref_fraction = 0.7594;
    13: vref_fraction = 0.7710;
    14: vref_fraction = 0.7826;
    15: vref_fraction = 0.7942;
    16: vref_fraction = 0.8058;
    17: vref_fraction = 0.8174;
    18: vref_fraction = 0.8290;
    19: vref_fraction = 0.8406;
    20: vref_fraction = 0.8523;
    21: vref_fraction = 0.8639;
    22: vref_fraction = 0.8755;
    23: vref_fraction = 0.8871;
    24: vref_fraction = 0.8987;
    25: vref_fraction = 0.9103;
    26: vref_fraction = 0.9219;
    27: vref_fraction = 0.9335;
    28: vref_fraction = 0.9452;
    29: vref_fraction = 0.9568;
    30: vref_fraction = 0.9684;
    31: vref_fraction = 0.9800;
    default: vref_fraction = 0.0;
  endcase
endfunction
