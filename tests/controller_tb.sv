`timescale 1ns / 1ps

module controller_tb #(
    parameter int  CODE_WAIT = 20,
    parameter int  WAKE_WAIT = 10,
    parameter real CLK_PERIOD = 100.0,
    parameter real SAE_DELAY = 5.0
);

    localparam int ROWS = 16;
    localparam int CODES = 32;
    localparam int RUN_CYCLES = WAKE_WAIT + CODE_WAIT + 2 * (ROWS + 1 + CODES * (CODE_WAIT + ROWS + 3));

`include "puca_corner.svh"

    // the supply that the model's parameters were taken at
    real vdd = CHAR_VDD_V;
    real vss = 0.0;
    real vneg = -0.2;

    logic clk = 1'b0;
    logic sae = 1'b0;
    logic rst_n;
    logic start = 1'b0;

    logic        busy, done, empty;
    logic [5:0]  hole_count;
    logic [4:0]  first_code, last_code, trim_code;
    logic        sleep, ce, we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [4:0]  code;
    logic [15:0] q_macro, q_seen;

    integer failures = 0;
    integer unknown_bits = 0;
    logic   watching = 1'b0;

    // case settings
    logic [31:0] hole_codes = '0;
    integer      reset_after = 0;

    // clock and strobe
    always #(CLK_PERIOD / 2.0) clk = ~clk;

    always @(posedge clk) begin
        #(SAE_DELAY) sae = 1'b1;
    end

    always @(negedge clk) sae = 1'b0;

    puca dut (
        .VDD(vdd), .VDDA(vdd), .VSS(vss), .VNEG(vneg),
        .SLEEP(sleep), .CLK(clk), .CE(ce), .WE(we),
        .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]),
        .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]),
        .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
        .D8(d[8]), .D9(d[9]), .D10(d[10]), .D11(d[11]),
        .D12(d[12]), .D13(d[13]), .D14(d[14]), .D15(d[15]),
        .SAE(sae),
        .CODE0(code[0]), .CODE1(code[1]), .CODE2(code[2]), .CODE3(code[3]), .CODE4(code[4]),
        .Q0(q_macro[0]), .Q1(q_macro[1]), .Q2(q_macro[2]), .Q3(q_macro[3]),
        .Q4(q_macro[4]), .Q5(q_macro[5]), .Q6(q_macro[6]), .Q7(q_macro[7]),
        .Q8(q_macro[8]), .Q9(q_macro[9]), .Q10(q_macro[10]), .Q11(q_macro[11]),
        .Q12(q_macro[12]), .Q13(q_macro[13]), .Q14(q_macro[14]), .Q15(q_macro[15])
    );

    puca_trim #(
        .CODE_WAIT(CODE_WAIT),
        .WAKE_WAIT(WAKE_WAIT)
    ) trim (
        .clk, .rst_n, .start, .busy, .done, .empty, .hole_count,
        .first_code, .last_code, .trim_code,
        .sleep, .ce, .we, .a, .d, .code,
        .q(q_seen)
    );

    // access log, taken at the edge that starts each access
    logic        access_read = 1'b0;
    logic [3:0]  access_row;
    logic [4:0]  access_code;
    logic [15:0] written [ROWS];
    integer      reads = 0;
    integer      writes = 0;

    always @(posedge clk) begin
        access_read <= ce && !we && !sleep;
        access_row  <= a;
        access_code <= code;
        if (ce && we && !sleep) begin
            written[a] <= d;
            writes <= writes + 1;
        end
        if (ce && !we && !sleep)
            reads <= reads + 1;
    end

    // hole fixture: at a listed code, one bit of one row reads wrong, both chosen by the code,
    // so that different holes land on different bits and rows
    logic [15:0] corrupt = '0;

    always @(posedge sae) begin
        if (access_read && hole_codes[access_code] && access_row == access_code[3:0])
            corrupt <= 16'b1 << access_code[3:0];
        else
            corrupt <= '0;
    end

    assign q_seen = q_macro ^ corrupt;

    // reference sweep, built from the reads the controller made and the Q it saw
    integer zeros_read [CODES];
    integer ones_read [CODES];
    logic   read_wrong [CODES];

    // reset held for three cycles, then released, idle throughout
    task automatic hold_and_release_reset();
        repeat (3) @(negedge clk);
        check_idle("in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_idle("after reset");
    endtask

    task automatic clear_reference();
        for (int c = 0; c < CODES; c++) begin
            zeros_read[c] = 0;
            ones_read[c] = 0;
            read_wrong[c] = 1'b0;
        end
        reads = 0;
        writes = 0;
    endtask

    always @(negedge clk) begin
        if (access_read) begin
            if (written[access_row] === 16'h0000)
                zeros_read[access_code] = zeros_read[access_code] + 1;
            else if (written[access_row] === 16'hffff)
                ones_read[access_code] = ones_read[access_code] + 1;
            if (q_seen !== written[access_row])
                read_wrong[access_code] = 1'b1;
        end
    end

    // unknown outputs at every clock edge once reset has been applied
    function automatic integer unknown_count(input logic [63:0] bits);
        integer count = 0;
        for (int i = 0; i < 64; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic logic [63:0] outputs();
        return {busy, done, empty, hole_count, first_code, last_code, trim_code,
                sleep, ce, we, a, d, code};
    endfunction

    task automatic check_known(input string where);
        integer count;
        count = unknown_count(outputs());
        if (count > 0) begin
            $display("FAIL %0d unknown output bits %s at %0t", count, where, $time);
            unknown_bits = unknown_bits + count;
        end
    endtask

    always @(clk) begin
        if (watching) begin
            #1 check_known("after a clock edge");
        end
    end

    task automatic fail(input string message);
        $display("FAIL %s", message);
        failures = failures + 1;
    endtask

    task automatic check_idle(input string where);
        if (busy !== 1'b0 || done !== 1'b0 || sleep !== 1'b1 || ce !== 1'b0)
            fail($sformatf("not idle %s: busy %b done %b sleep %b ce %b", where, busy, done,
                           sleep, ce));
    endtask

    task automatic pulse_start();
        clear_reference();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // controller against the reference sweep
    task automatic check_result();
        logic   pass [CODES];
        integer first, last, holes, passing;

        first = -1;
        last = -1;
        passing = 0;
        for (int c = 0; c < CODES; c++) begin
            pass[c] = zeros_read[c] == ROWS && ones_read[c] == ROWS && !read_wrong[c];
            if (pass[c]) begin
                if (first < 0)
                    first = c;
                last = c;
                passing++;
            end
            if (zeros_read[c] != ROWS || ones_read[c] != ROWS)
                fail($sformatf("code %0d read %0d rows of zeros and %0d of ones", c,
                               zeros_read[c], ones_read[c]));
        end
        if (writes != 2 * ROWS)
            fail($sformatf("%0d row writes, not %0d", writes, 2 * ROWS));

        if (first < 0) begin
            if (empty !== 1'b1)
                fail("no code passed and empty is not set");
        end else begin
            holes = last - first + 1 - passing;
            if (empty !== 1'b0)
                fail("empty is set with passing codes");
            if (first_code !== first[4:0])
                fail($sformatf("first code %0d, reads give %0d", first_code, first));
            if (last_code !== last[4:0])
                fail($sformatf("last code %0d, reads give %0d", last_code, last));
            if (trim_code !== 5'((first + last) / 2))
                fail($sformatf("trim code %0d, reads give %0d", trim_code, (first + last) / 2));
            if (hole_count !== 6'(holes))
                fail($sformatf("%0d holes, reads give %0d", hole_count, holes));
        end
    endtask

    task automatic wait_done();
        integer cycles = 0;
        while (done !== 1'b1 && cycles < 2 * RUN_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (done !== 1'b1)
            fail($sformatf("no done within %0d cycles", 2 * RUN_CYCLES));
        @(negedge clk);
    endtask

    initial begin
        void'($value$plusargs("holes=%h", hole_codes));
        void'($value$plusargs("reset_after=%d", reset_after));
        clear_reference();

        // power-on reset
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        check_known("in reset");
        hold_and_release_reset();

        pulse_start();

        // reset in the sweep
        if (reset_after > 0) begin
            repeat (reset_after) @(posedge clk);
            #(CLK_PERIOD * 0.3) rst_n = 1'b0;
            #1 check_known("right after reset");
            check_idle("right after reset");
            hold_and_release_reset();
            pulse_start();
        end

        wait_done();
        check_result();
        if (busy !== 1'b0 || sleep !== 1'b1 || ce !== 1'b0)
            fail("macro not asleep and idle after done");

        $display("result first %0d last %0d trim %0d empty %0d holes %0d violations %0d reads %0d",
                 first_code, last_code, trim_code, empty, hole_count, dut.violations, reads);
        $display("check failures %0d unknown %0d", failures, unknown_bits);
        $finish;
    end

endmodule
