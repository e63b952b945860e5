`timescale 1ns / 1ps

module iso_cfg_tb;

    localparam int PIXELS = 4;
    localparam real PERIOD = 20.0;
    localparam int HOLD = 200;            // init cycles after a new code or a reset
    localparam int RANDOM_CYCLES = 6000;
    localparam int MID_CODE = 4;
    localparam real SETTLE = 8.0;         // ns from a clock edge or a reset to the comparison

    logic clk = 1'b0;
    logic rst_n;
    logic sin = 1'b0;
    logic shift = 1'b0;
    logic load = 1'b0;

    logic [PIXELS:0]        link;
    logic [PIXELS-1:0][2:0] code;
    logic [PIXELS-1:0]      init;

    integer seed = 1;
    integer failures = 0;
    integer checks = 0;
    integer new_loads = 0;
    integer resets = 0;

    always #(PERIOD / 2) clk = ~clk;

    // DAISY CHAIN
    assign link[0] = sin;

    for (genvar pixel = 0; pixel < PIXELS; pixel++) begin : chain
        iso_cfg dut (
            .clk   (clk),
            .rst_n (rst_n),
            .sin   (link[pixel]),
            .shift (shift),
            .load  (load),
            .sout  (link[pixel+1]),
            .code  (code[pixel]),
            .init  (init[pixel])
        );
    end

    // REFERENCE MODEL
    // Codes are plain integers, and init is high while fewer than HOLD clock edges
    // have passed since the edge that started it.
    int     model_shift [PIXELS];
    int     model_code  [PIXELS];
    longint model_start [PIXELS];
    longint edges = 0;

    function automatic bit model_init(int pixel);
        return (edges - model_start[pixel]) < HOLD;
    endfunction

    function automatic bit model_sout(int pixel);
        return model_shift[pixel] / 4;
    endfunction

    task automatic model_reset();
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
            model_shift[pixel] = MID_CODE;
            model_code[pixel]  = MID_CODE;
            model_start[pixel] = edges;
        end
    endtask

    always @(negedge rst_n) model_reset();

    always @(posedge clk) begin
        int previous [PIXELS];
        int serial;

        if (rst_n === 1'b1) begin
            edges++;
            for (int pixel = 0; pixel < PIXELS; pixel++)
                previous[pixel] = model_shift[pixel];
            for (int pixel = 0; pixel < PIXELS; pixel++) begin
                serial = (pixel == 0) ? int'(sin) : previous[pixel-1] / 4;
                if (load && previous[pixel] != model_code[pixel]) begin
                    model_code[pixel]  = previous[pixel];
                    model_start[pixel] = edges;
                    new_loads++;
                end
                if (shift)
                    model_shift[pixel] = (previous[pixel] * 2) % 8 + serial;
            end
        end
    end

    // COMPARISON
    task automatic compare(string where);
        for (int pixel = 0; pixel < PIXELS; pixel++) begin
            checks++;
            if (code[pixel] !== 3'(model_code[pixel]) || init[pixel] !== model_init(pixel)
                    || link[pixel+1] !== model_sout(pixel)) begin
                failures++;
                if (failures <= 20)
                    $display("mismatch at %0t (%s), pixel %0d: code %b init %b sout %b, expected %0d %0d %0d",
                             $time, where, pixel, code[pixel], init[pixel], link[pixel+1],
                             model_code[pixel], model_init(pixel), model_sout(pixel));
            end
        end
    endtask

    // The gate netlist runs with a unit delay in every cell, so outputs are compared
    // late in the cycle, before the inputs move on the falling edge.
    always @(posedge clk) begin
        #(SETTLE);
        compare("clock");
    end

    // STIMULUS
    function automatic logic [3*PIXELS-1:0] pixels(int first, int second, int third, int fourth);
        return {3'(fourth), 3'(third), 3'(second), 3'(first)};
    endfunction

    task automatic cycle(bit serial, bit shifting, bit loading);
        @(negedge clk);
        sin   = serial;
        shift = shifting;
        load  = loading;
    endtask

    task automatic idle(int cycles);
        repeat (cycles) cycle(1'b0, 1'b0, 1'b0);
    endtask

    // The last pixel's code goes in first, each code most significant bit first.
    task automatic shift_codes(logic [3*PIXELS-1:0] codes);
        for (int pixel = PIXELS - 1; pixel >= 0; pixel--)
            for (int bit_index = 2; bit_index >= 0; bit_index--)
                cycle(codes[3*pixel + bit_index], 1'b1, 1'b0);
    endtask

    task automatic load_codes(logic [3*PIXELS-1:0] codes);
        shift_codes(codes);
        cycle(1'b0, 1'b0, 1'b1);
        idle(1);
    endtask

    // Reset is asserted in the low half of the clock and released a quarter cycle before a rising edge.
    task automatic pulse_reset(real phase_ns, int cycles);
        #(phase_ns);
        rst_n = 1'b0;
        resets++;
        #(SETTLE) compare("reset");
        repeat (cycles) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic expect_init(bit level, string what);
        checks++;
        if (init !== {PIXELS{level}}) begin
            failures++;
            $display("%s: init %b at %0t", what, init, $time);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #(SETTLE) compare("power-on");
        repeat (3) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // HOLD AFTER RESET
        idle(HOLD - 2);
        expect_init(1'b1, "init fell early after reset");
        idle(4);
        expect_init(1'b0, "init still high after reset");

        // SAME CODE
        load_codes(pixels(4, 4, 4, 4));
        expect_init(1'b0, "init rose at a load of the held code");
        idle(3);

        // NEW CODES, 0 AND 7
        load_codes(pixels(0, 7, 3, 5));
        expect_init(1'b1, "init missed a new code");
        idle(HOLD + 2);
        load_codes(pixels(7, 0, 5, 3));
        idle(20);
        load_codes(pixels(7, 0, 6, 3));
        idle(HOLD + 2);
        load_codes(pixels(7, 7, 7, 7));
        idle(HOLD + 2);
        load_codes(pixels(0, 0, 0, 0));
        idle(HOLD + 2);
        load_codes(pixels(0, 0, 0, 0));
        expect_init(1'b0, "init rose at a repeated code 0");
        idle(2);

        // SHIFT AND LOAD ON ONE EDGE
        shift_codes(pixels(1, 2, 6, 7));
        cycle(1'b1, 1'b1, 1'b1);
        idle(HOLD + 2);

        // RESET IN THE MIDDLE OF A SHIFT
        fork
            shift_codes(pixels(2, 6, 1, 5));
            pulse_reset(5 * PERIOD + 7.0, 2);
        join
        idle(2);
        load_codes(pixels(2, 6, 1, 5));
        idle(HOLD + 2);

        // RANDOM TRAFFIC
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            if ($unsigned($random(seed)) % 400 == 0)
                pulse_reset(1.0 + $unsigned($random(seed)) % 6, 1 + $unsigned($random(seed)) % 3);
            else
                cycle($random(seed), $unsigned($random(seed)) % 2 == 0, $unsigned($random(seed)) % 40 == 0);
        end
        idle(HOLD + 2);

        // SUMMARY
        if (checks < PIXELS * RANDOM_CYCLES || new_loads < 100 || resets < 3) begin
            failures++;
            $display("too little exercised: %0d checks, %0d loads of a new code, %0d resets",
                     checks, new_loads, resets);
        end
        $display("iso_cfg_tb: %0d checks, %0d loads of a new code, %0d resets", checks, new_loads, resets);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
