module tiny (q,
    data,
    clk,
    rst_n);
 output q;
 input [1:0] data;
 input clk;
 input rst_n;

 wire \both[0] ;
 wire inner;

 sky130_fd_sc_hd__and2_1 _1_ (.A(data[1]),
    .B(data[0]),
    .X(\both[0] ));
 sky130_fd_sc_hd__dfrbp_1 \stage$reg  (.CLK(clk),
    .D(\both[0] ),
    .RESET_B(rst_n),
    .Q(inner));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_2 ();
 assign q = inner;
endmodule
