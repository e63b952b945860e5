// Two-bit AND into a register, for the netlist converter's tests.
module tiny (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] data,
    output logic       q
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 1'b0;
        else
            q <= &data;

endmodule
