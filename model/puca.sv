`timescale 1ns/1ps

module puca (
  input real VDD,
  input real VDDA,
  input real VSS,
  input real VNEG,
  input wire SLEEP,
  input wire CLK,
  input wire CE,
  input wire WE,
  input wire A0, A1, A2, A3,
  input wire D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15,
  input wire SAE,
  input wire CODE0, CODE1, CODE2, CODE3, CODE4,
  output wire Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11, Q12, Q13, Q14, Q15
);

`include "puca_corner.svh"

  localparam real NEVER = -1.0e30;

  wire [3:0] address = {A3, A2, A1, A0};
  wire [15:0] data = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  wire [4:0] code = {CODE4, CODE3, CODE2, CODE1, CODE0};

  logic [15:0] q = 16'bx;
  assign {Q15, Q14, Q13, Q12, Q11, Q10, Q9, Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q;

  // array, with the time each cell was written
  logic [15:0] rows [0:15];
  real written_at [0:255];

  // figures read by the benches
  integer violations = 0;
  real i_vdda_na = I_ARRAY_NA;
  real i_vdd_ua = I_SLEEP_VDD_NA / 1000.0;
  // nothing in the wordline drivers follows SLEEP, so they leak into VNEG alike awake and asleep
  real i_vneg_na = I_SLEEP_VNEG_NA;
  real rwl_time_ns = NEVER;

  // sleep and reference
  logic asleep = 1'b1;
  real woke_at = NEVER;
  logic [4:0] code_seen = 5'bx;
  real code_changed_at = NEVER;
  logic vref_known = 1'b0;
  real vref_from = 0.0;
  real vref_to = 0.0;
  real vref_since = 0.0;
  real vref_tau = 1.0;

  // access of the current cycle
  real clk_rise_at = NEVER;
  logic reading = 1'b0;
  logic read_unknown = 1'b0;
  logic [3:0] read_row;
  logic writing = 1'b0;
  logic [3:0] write_row;
  logic [15:0] write_data;
  real write_at = NEVER;
  logic [3:0] last_write_row;

  initial
    for (int row = 0; row < 16; row++) begin
      rows[row] = 16'bx;
      for (int column = 0; column < 16; column++)
        written_at[16 * row + column] = NEVER;
    end

  // the string's enable switch sits at its bottom, so in sleep every tap floats up to VDD
  function automatic real vref_now();
    if (asleep)
      return VDD;
    if (!vref_known)
      return 0.0;
    return VDD * (vref_to + (vref_from - vref_to) * $exp(-($realtime - vref_since) / vref_tau));
  endfunction

  function automatic real positive(input real value);
    return value > 0.0 ? value : 0.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic violation(input string text);
    violations = violations + 1;
    $display("puca: violation at %0.3f ns: %0s", $realtime, text);
  endtask

  // the written level starts to restore once the wordline closes
  task automatic end_write();
    real pulse;
    pulse = $realtime - write_at;
    if (pulse < T_WPULSE_NS)
      violation($sformatf("write pulse of %0.3f ns, shorter than %0.3f ns", pulse, T_WPULSE_NS));
    if (pulse >= T_WRITE_NS) begin
      rows[write_row] = write_data;
      for (int column = 0; column < 16; column++)
        written_at[16 * write_row + column] = $realtime;
    end
    writing = 1'b0;
  endtask

  task automatic spoil_row(input logic [3:0] row);
    rows[row] = 16'bx;
    for (int column = 0; column < 16; column++)
      written_at[16 * row + column] = $realtime;
  endtask

  // sleep entry and wake
  task automatic sleep_update();
    if (SLEEP === 1'b0 && asleep) begin
      asleep = 1'b0;
      woke_at = $realtime;
      i_vdd_ua = I_STRING_UA;
      vref_from = 1.0;
      vref_to = vref_known ? vref_fraction(code_seen) : 0.0;
      vref_since = $realtime;
      vref_tau = TAU_WAKE_NS;
    end else if (SLEEP !== 1'b0 && !asleep) begin
      if ($realtime - write_at < T_SLEEP_WRITE_NS) begin
        violation($sformatf("sleep %0.3f ns after the start of a write, less than %0.3f ns",
                            $realtime - write_at, T_SLEEP_WRITE_NS));
        writing = 1'b0;
        spoil_row(last_write_row);
      end else if (writing) begin
        end_write();
      end
      asleep = 1'b1;
      reading = 1'b0;
      read_unknown = 1'b0;
      i_vdd_ua = I_SLEEP_VDD_NA / 1000.0;
    end
  endtask

  task automatic code_update();
    real from;
    if (code !== code_seen) begin
      from = vref_now() / VDD;
      code_seen = code;
      code_changed_at = $realtime;
      vref_known = ^code !== 1'bx;
      if (!asleep && vref_known) begin
        vref_from = from;
        vref_to = vref_fraction(code);
        vref_since = $realtime;
        vref_tau = TAU_CODE_NS;
      end
    end
  endtask

  // a change at time 0 can come before these blocks wait on it
  initial begin
    #0;
    sleep_update();
    code_update();
  end

  always @(SLEEP)
    sleep_update();

  always @(code)
    code_update();

  // access start
  always @(posedge CLK) begin
    if (CLK === 1'b1) begin
      clk_rise_at = $realtime;
      reading = 1'b0;
      read_unknown = 1'b0;
      if (!asleep && CE !== 1'b0) begin
        if ($realtime - code_changed_at < T_CODE_NS)
          violation($sformatf("access %0.3f ns after a CODE change, less than %0.3f ns",
                              $realtime - code_changed_at, T_CODE_NS));
        if ($realtime - woke_at < T_WAKE_NS)
          violation($sformatf("access %0.3f ns after wake, less than %0.3f ns",
                              $realtime - woke_at, T_WAKE_NS));

        if (CE !== 1'b1 || (WE !== 1'b0 && WE !== 1'b1) || ^address === 1'bx) begin
          $display("puca: unknown CE, WE or A at %0.3f ns", $realtime);
          read_unknown = 1'b1;
          if (WE !== 1'b0) begin
            if (^address === 1'bx)
              for (int row = 0; row < 16; row++)
                spoil_row(row);
            else
              spoil_row(address);
          end
        end else if (WE) begin
          writing = 1'b1;
          write_at = $realtime;
          write_row = address;
          last_write_row = address;
          write_data = data;
        end else begin
          reading = 1'b1;
          read_row = address;
          rwl_time_ns <= #(T_CLK_RWL_NS) $realtime + T_CLK_RWL_NS;
        end
      end
    end
  end

  // wordlines fall and the precharge returns
  always @(negedge CLK) begin
    if (writing)
      end_write();
    reading = 1'b0;
    read_unknown = 1'b0;
  end

  // strobe
  always @(posedge SAE) begin
    if (SAE === 1'b1) begin
      real vref, rbl, current, difference, overdrive, delay;
      logic stored, unknown, decision;
      int index;
      vref = vref_now();
      for (int column = 0; column < 16; column++) begin
        unknown = 1'b0;
        rbl = VDD;
        if (asleep) begin
          rbl = VSS;
        end else if (!vref_known || read_unknown) begin
          unknown = 1'b1;
        end else if (CLK === 1'b1 && reading) begin
          stored = rows[read_row][column];
          index = 16 * read_row + column;
          if (stored === 1'b1) begin
            current = I_READ_SETTLED_UA + (I_READ_FRESH_UA - I_READ_SETTLED_UA)
                      * $exp(-($realtime - written_at[index]) / TAU_RESTORE_NS);
            rbl = VDD - current * positive($realtime - clk_rise_at - T_CLK_RWL_NS) / C_RBL_FF;
          end else if (stored === 1'b0) begin
            // the opening wordline steps the bitline down, then leakage droops it
            rbl = VDD - I_RBL_DROOP_UA * positive($realtime - clk_rise_at) / C_RBL_FF;
            if ($realtime > clk_rise_at + T_CLK_RWL_NS)
              rbl = rbl - V_RWL_STEP_MV / 1000.0;
          end else begin
            unknown = 1'b1;
          end
        end else if (CLK === 1'b1) begin
          rbl = VDD - I_RBL_DROOP_UA * positive($realtime - clk_rise_at) / C_RBL_FF;
        end
        rbl = rbl > VSS ? rbl : VSS;

        // inputs below the floor carry no current; inside the band the output latch keeps Q
        difference = (vref > V_INPUT_FLOOR_V ? vref : V_INPUT_FLOOR_V) - (rbl > V_INPUT_FLOOR_V ? rbl : V_INPUT_FLOOR_V);
        if (difference > V_SET_MV / 1000.0) begin
          decision = 1'b1;
          overdrive = difference - V_SET_MV / 1000.0;
        end else if (-difference > V_RESET_MV / 1000.0) begin
          decision = 1'b0;
          overdrive = -difference - V_RESET_MV / 1000.0;
        end else begin
          decision = q[column];
          overdrive = 1.0;
        end
        delay = T_LATCH_A_NS + T_LATCH_B_NS * $ln(1.0 / (overdrive > 1.0e-4 ? overdrive : 1.0e-4));
        if (unknown)
          q[column] <= #(T_LATCH_A_NS) 1'bx;
        else if (decision !== q[column])
          q[column] <= #(delay) decision;
      end
    end
  end

endmodule
