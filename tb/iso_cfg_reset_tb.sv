`timescale 1ns / 1ps

module iso_cfg_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int HOLD = 200;

    logic clk = 1'b0;
    logic rst_n;
    logic sin;
    logic shift;
    logic load;

    logic [1:0] link;
    logic [1:0] init;
    logic [2:0] code [2];

    integer samples = 0;
    integer unknown_outputs = 0;

    always #(PERIOD / 2) clk = ~clk;

    iso_cfg first (
        .clk   (clk),
        .rst_n (rst_n),
        .sin   (sin),
        .shift (shift),
        .load  (load),
        .sout  (link[0]),
        .code  (code[0]),
        .init  (init[0])
    );

    iso_cfg second (
        .clk   (clk),
        .rst_n (rst_n),
        .sin   (link[0]),
        .shift (shift),
        .load  (load),
        .sout  (link[1]),
        .code  (code[1]),
        .init  (init[1])
    );

    // SAMPLING
    // Every output is sampled each nanosecond from 5 ns after reset is first asserted,
    // the time that the gate netlist's unit delays need to carry reset to the outputs.
    logic sampling = 1'b0;

    always #1 if (sampling) begin
        samples++;
        if ((^{link, init, code[0], code[1]}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown output at %0t: sout %b %b, init %b, code %b %b",
                         $time, link[0], link[1], init, code[0], code[1]);
        end
    end

    task automatic cycle(bit serial, bit shifting, bit loading);
        @(negedge clk);
        sin   = serial;
        shift = shifting;
        load  = loading;
    endtask

    task automatic shift_code(logic [5:0] codes);
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            cycle(codes[bit_index], 1'b1, 1'b0);
        cycle(1'b0, 1'b0, 1'b1);
        cycle(1'b0, 1'b0, 1'b0);
    endtask

    initial begin
        // POWER-ON WITH RESET ASSERTED
        // The data inputs stay unknown while reset is asserted and the clock runs.
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'bx;
        #0.5 rst_n = 1'b0;
        #5 sampling = 1'b1;
        repeat (5) @(negedge clk);
        sin = 1'b0;
        shift = 1'b0;
        load = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;

        // OPERATIONS
        shift_code({3'd5, 3'd2});
        repeat (HOLD + 4) cycle(1'b0, 1'b0, 1'b0);
        shift_code({3'd7, 3'd0});
        repeat (10) cycle(1'b1, 1'b1, 1'b0);

        // RESET DURING A SHIFT, INPUTS UNKNOWN AGAIN
        #3 rst_n = 1'b0;
        sin = 1'bx;
        shift = 1'bx;
        load = 1'bx;
        repeat (3) @(negedge clk);
        sin = 1'b0;
        shift = 1'b0;
        load = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        shift_code({3'd1, 3'd6});
        repeat (HOLD + 4) cycle(1'b0, 1'b0, 1'b0);

        // SUMMARY
        if (samples < 1000) begin
            unknown_outputs++;
            $display("only %0d samples taken", samples);
        end
        $display("iso_cfg_reset_tb: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
