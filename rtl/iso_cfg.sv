// Configuration register that holds the lowpass bank code of one pixel's shaper.
module iso_cfg #(
    // lpf recharges through the init switch from 0 V into the code 7 bank to within 10 mV of
    // the filtered rail in 746 ns at ss, 1.62 V, 0 C (recharge bench, make crossings), so
    // 200 cycles of 20 ns hold init for about 5.4 times that.
    parameter int HOLD_CYCLES = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sin,
    input  logic       shift,
    input  logic       load,
    output logic       sout,
    output logic [2:0] code,
    output logic       init
);

    localparam logic [2:0] MID_CODE = 3'd4;
    localparam int COUNT_BITS = $clog2(HOLD_CYCLES);

    logic [2:0]            chain;
    logic [COUNT_BITS-1:0] remaining;
    logic                  new_code;

    assign sout = chain[2];
    assign new_code = load && (chain != code);

    // SHIFT CHAIN
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            chain <= MID_CODE;
        else if (shift)
            chain <= {chain[1:0], sin};

    // SHADOW CODE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= MID_CODE;
        else if (new_code)
            code <= chain;

    // INIT HOLD
    // init falls on the HOLD_CYCLES-th clock edge after a new code or the release of reset,
    // and the clock may stop right after that edge. Reset loads the whole hold as well, so
    // a short reset pulse still leaves lpf charged.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            init      <= 1'b1;
            remaining <= COUNT_BITS'(HOLD_CYCLES - 1);
        end else if (new_code) begin
            init      <= 1'b1;
            remaining <= COUNT_BITS'(HOLD_CYCLES - 1);
        end else if (init) begin
            if (remaining == '0)
                init <= 1'b0;
            else
                remaining <= remaining - 1'b1;
        end

endmodule
