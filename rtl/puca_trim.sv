module puca_trim #(
    parameter int CODE_WAIT = 20,
    parameter int WAKE_WAIT = 10
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic        empty,
    output logic [5:0]  hole_count,
    output logic [4:0]  first_code,
    output logic [4:0]  last_code,
    output logic [4:0]  trim_code,

    output logic        sleep,
    output logic        ce,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic [4:0]  code,
    input  logic [15:0] q
);

    // reset may have moved CODE just before start, so the wake also waits out t_code
    localparam int START_WAIT = (CODE_WAIT > WAKE_WAIT) ? CODE_WAIT : WAKE_WAIT;
    localparam int COUNT_WIDTH = $clog2(START_WAIT + 1);

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        WRITE,
        SETTLE,
        READ,
        DRAIN
    } state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic                   ones;
    logic                   accessed;
    logic                   code_ok;
    logic                   found;
    logic [31:0]            zeros_pass;
    logic                   pass;
    logic [5:0]             code_sum;

    assign pass = code_ok & (~ones | zeros_pass[code]);
    assign code_sum = {1'b0, first_code} + {1'b0, last_code};
    assign trim_code = code_sum[5:1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            ones       <= 1'b0;
            accessed   <= 1'b0;
            code_ok    <= 1'b0;
            found      <= 1'b0;
            zeros_pass <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            empty      <= 1'b0;
            hole_count <= '0;
            first_code <= '0;
            last_code  <= '0;
            sleep      <= 1'b1;
            ce         <= 1'b0;
            we         <= 1'b0;
            a          <= '0;
            d          <= '0;
            code       <= '0;
        end else begin
            // the access launched by ce lands on the next edge, its data on the one after;
            // the case inequality makes an unknown Q count as a wrong read in simulation
            accessed <= ce & ~we;
            if (accessed && q !== d)
                code_ok <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        state      <= WAKE;
                        count      <= COUNT_WIDTH'(START_WAIT - 1);
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        empty      <= 1'b0;
                        found      <= 1'b0;
                        hole_count <= '0;
                        first_code <= '0;
                        last_code  <= '0;
                        ones       <= 1'b0;
                        sleep      <= 1'b0;
                        code       <= '0;
                    end
                end

                // ce rises a whole wait after the edge that moved SLEEP or CODE, so the
                // access edge comes one cycle later and covers the flops' clock-to-output delay
                WAKE: begin
                    if (count == 0) begin
                        state <= WRITE;
                        ce    <= 1'b1;
                        we    <= 1'b1;
                        a     <= '0;
                        d     <= '0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                WRITE: begin
                    if (a == 4'd15) begin
                        state   <= SETTLE;
                        ce      <= 1'b0;
                        we      <= 1'b0;
                        code    <= '0;
                        count   <= COUNT_WIDTH'(CODE_WAIT - 1);
                        code_ok <= 1'b1;
                    end else begin
                        a <= a + 1'b1;
                    end
                end

                SETTLE: begin
                    if (count == 0) begin
                        state <= READ;
                        ce    <= 1'b1;
                        a     <= '0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                READ: begin
                    if (a == 4'd15) begin
                        state <= DRAIN;
                        ce    <= 1'b0;
                    end else begin
                        a <= a + 1'b1;
                    end
                end

                DRAIN: begin
                    if (!accessed) begin
                        // record the code
                        if (!ones) begin
                            zeros_pass[code] <= code_ok;
                        end else if (pass) begin
                            if (found)
                                hole_count <= hole_count + {1'b0, code - last_code - 1'b1};
                            else
                                first_code <= code;
                            last_code <= code;
                            found     <= 1'b1;
                        end

                        // next code, next pattern or finish
                        if (code != 5'd31) begin
                            state   <= SETTLE;
                            code    <= code + 1'b1;
                            count   <= COUNT_WIDTH'(CODE_WAIT - 1);
                            code_ok <= 1'b1;
                        end else if (!ones) begin
                            state <= WRITE;
                            ones  <= 1'b1;
                            ce    <= 1'b1;
                            we    <= 1'b1;
                            a     <= '0;
                            d     <= '1;
                        end else begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            empty <= ~(found | pass);
                            sleep <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
