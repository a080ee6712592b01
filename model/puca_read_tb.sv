`timescale 1ns/1ps

module puca_read_tb;

`include "puca_corner.svh"

  real vdd = CHAR_VDD_V;
  real vss = 0.0;
  real vneg = -0.2;
  real tsae = 5.0;
  real tclk = 100.0;
  integer code_value = 22;

  logic sleep = 1'b1;
  logic clk = 1'b0;
  logic ce = 1'b0;
  logic we = 1'b0;
  logic sae = 1'b0;
  logic [3:0] address = 4'd0;
  logic [15:0] data = 16'h0000;
  logic [4:0] code = 5'd0;
  wire [15:0] q;

  puca dut (
    .VDD(vdd), .VDDA(vdd), .VSS(vss), .VNEG(vneg),
    .SLEEP(sleep), .CLK(clk), .CE(ce), .WE(we),
    .A0(address[0]), .A1(address[1]), .A2(address[2]), .A3(address[3]),
    .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
    .D4(data[4]), .D5(data[5]), .D6(data[6]), .D7(data[7]),
    .D8(data[8]), .D9(data[9]), .D10(data[10]), .D11(data[11]),
    .D12(data[12]), .D13(data[13]), .D14(data[14]), .D15(data[15]),
    .SAE(sae),
    .CODE0(code[0]), .CODE1(code[1]), .CODE2(code[2]), .CODE3(code[3]), .CODE4(code[4]),
    .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
    .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]), .Q15(q[15])
  );

  // edges of Q0 in the two measured reads
  integer watching = 0;
  real edge_at = -1.0;

  always @(q[0]) begin
    if (watching == 1 && q[0] === 1'b1)
      edge_at = $realtime;
    if (watching == 2 && q[0] === 1'b0)
      edge_at = $realtime;
  end

  real rise_at;

  // inputs change in the low phase, then CLK rises and SAE follows
  task automatic cycle(input logic enable, input logic write, input logic [3:0] row, input logic [15:0] value);
    ce = enable;
    we = write;
    address = row;
    data = value;
    #(tclk / 2.0);
    clk = 1'b1;
    rise_at = $realtime;
    #(tsae);
    sae = 1'b1;
    #(tclk / 2.0 - tsae);
    clk = 1'b0;
    sae = 1'b0;
  endtask

  task automatic measured_read(input logic [3:0] row, input integer kind,
                               output logic found, output real access, output logic [15:0] word);
    watching = kind;
    edge_at = -1.0;
    cycle(1'b1, 1'b0, row, 16'h0000);
    watching = 0;
    word = q;
    found = edge_at >= 0.0 && dut.rwl_time_ns >= rise_at;
    access = found ? edge_at - dut.rwl_time_ns : 0.0;
  endtask

  logic found_one, found_zero;
  real access_one, access_zero;
  logic [15:0] word_one, word_zero;
  integer errors;
  integer wait_cycles;

  initial begin
    void'($value$plusargs("tsae=%f", tsae));
    void'($value$plusargs("tclk=%f", tclk));
    void'($value$plusargs("code=%d", code_value));
    if (tsae < 0.0 || tsae >= tclk / 2.0)
      $fatal(1, "tsae %0.3f ns must lie within the high phase of a %0.3f ns clock", tsae, tclk);

    // wake with the code set, then wait for the reference
    code = code_value;
    sleep = 1'b0;
    wait_cycles = $rtoi((T_CODE_NS > T_WAKE_NS ? T_CODE_NS : T_WAKE_NS) / tclk) + 1;
    repeat (wait_cycles)
      cycle(1'b0, 1'b0, 4'd0, 16'h0000);

    // every row to ones, rows 7 and 8 to zeros, row 7 back to ones
    for (int row = 0; row < 16; row++)
      cycle(1'b1, 1'b1, row, 16'hffff);
    cycle(1'b1, 1'b1, 4'd7, 16'h0000);
    cycle(1'b1, 1'b1, 4'd8, 16'h0000);
    cycle(1'b1, 1'b1, 4'd7, 16'hffff);

    // a fresh 1, then a 0 under ones read right after it
    measured_read(4'd7, 1, found_one, access_one, word_one);
    measured_read(4'd8, 2, found_zero, access_zero, word_zero);

    errors = 0;
    for (int column = 0; column < 16; column++) begin
      if (word_one[column] !== 1'b1)
        errors = errors + 1;
      if (word_zero[column] !== 1'b0)
        errors = errors + 1;
    end

    sleep = 1'b1;
    #10000.0;

    if (found_one)
      $display("access_one = %0.3f", access_one);
    if (found_zero)
      $display("access_zero = %0.3f", access_zero);
    if (found_one && found_zero)
      $display("access_time = %0.3f", access_one > access_zero ? access_one : access_zero);
    $display("standby_current = %0.6g", dut.i_vdda_na);
    $display("sleep_vdd_current = %0.6g", dut.i_vdd_ua * 1000.0);
    $display("sleep_vneg_current = %0.6g", dut.i_vneg_na);
    $display("sleep_current = %0.6g", dut.i_vdd_ua * 1000.0 + dut.i_vdda_na + dut.i_vneg_na);
    $display("errors = %0d", errors);
    $display("violations = %0d", dut.violations);
    $finish;
  end

endmodule
