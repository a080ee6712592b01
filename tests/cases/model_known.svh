// known answer of the read testbench at its defaults (tsae 5 ns), with VREF = 0.75 * 1.6 = 1.2 V
// fresh 1: RBL = 1.6 - 10 * (5 - 1) / 50 = 0.8 V, dv = 0.4 V, overdrive 0.3 V past the 0.1 V band, latch 0.5 + 0.5 * ln(1 / 0.3) = 1.10199 ns
// 0: RBL = 1.6 - 0.5 * 5 / 50 = 1.55 V, dv = -0.35 V, overdrive 0.25 V past the 0.1 V band, latch 0.5 + 0.5 * ln(1 / 0.25) = 1.19315 ns
// access is the strobe plus the latch less the wordline at 1 ns
// expect access_one 5.10199
// expect access_zero 5.19315
localparam real CHAR_VDD_V = 1.6;
localparam real CHAR_TEMP_C = 25;
localparam real T_CLK_RWL_NS = 1.0;
localparam real T_WRITE_NS = 3.0;
localparam real I_READ_FRESH_UA = 10.0;
localparam real I_READ_SETTLED_UA = 10.0;
localparam real TAU_RESTORE_NS = 1.0e6;
localparam real C_RBL_FF = 50.0;
localparam real I_RBL_DROOP_UA = 0.5;
localparam real V_RWL_STEP_MV = 0.0;
localparam real V_SET_MV = 100.0;
localparam real V_RESET_MV = 100.0;
localparam real V_INPUT_FLOOR_V = 0.0;
localparam real T_LATCH_A_NS = 0.5;
localparam real T_LATCH_B_NS = 0.5;
localparam real TAU_CODE_NS = 10.0;
localparam real TAU_WAKE_NS = 10.0;
localparam real I_CELL_PA = 20.0;
localparam real I_ARRAY_NA = 5.12;
localparam real I_SLEEP_VDD_NA = 300.0;
localparam real I_SLEEP_VNEG_NA = 40.0;
localparam real I_STRING_UA = 15.0;
localparam real T_CODE_NS = 200.0;
localparam real T_WAKE_NS = 100.0;
localparam real T_SLEEP_WRITE_NS = 20.0;
localparam real T_WPULSE_NS = 15.0;
function automatic real vref_fraction(input integer code);
  case (code)
    0: vref_fraction = 0.75;
    1: vref_fraction = 0.75;
    2: vref_fraction = 0.75;
    3: vref_fraction = 0.75;
    4: vref_fraction = 0.75;
    5: vref_fraction = 0.75;
    6: vref_fraction = 0.75;
    7: vref_fraction = 0.75;
    8: vref_fraction = 0.75;
    9: vref_fraction = 0.75;
    10: vref_fraction = 0.75;
    11: vref_fraction = 0.75;
    12: vref_fraction = 0.75;
    13: vref_fraction = 0.75;
    14: vref_fraction = 0.75;
    15: vref_fraction = 0.75;
    16: vref_fraction = 0.75;
    17: vref_fraction = 0.75;
    18: vref_fraction = 0.75;
    19: vref_fraction = 0.75;
    20: vref_fraction = 0.75;
    21: vref_fraction = 0.75;
    22: vref_fraction = 0.75;
    23: vref_fraction = 0.75;
    24: vref_fraction = 0.75;
    25: vref_fraction = 0.75;
    26: vref_fraction = 0.75;
    27: vref_fraction = 0.75;
    28: vref_fraction = 0.75;
    29: vref_fraction = 0.75;
    30: vref_fraction = 0.75;
    31: vref_fraction = 0.75;
    default: vref_fraction = 0.0;
  endcase
endfunction
