module skifuse_logic (clk,
    pd,
    rd,
    mlo,
    mhi,
    wl_n);
 input clk;
 output pd;
 output rd;
 output mlo;
 output mhi;
 output [16:0] wl_n;

 wire net1;
 wire net2;
 wire \gate_latch ;

 sky130_fd_sc_hd__dfxtp_1 _101_ (.CLK(clk),
    .D(net2),
    .Q(\gate_latch ));
 sky130_fd_sc_hd__and2_1 _102_ (.A(clk),
    .B(\gate_latch ),
    .X(net1));
 sky130_fd_sc_hd__buf_2 output0 (.A(net1),
    .X(pd));
 sky130_fd_sc_hd__buf_8 output1 (.A(net1),
    .X(rd);
 sky130_fd_sc_hd__buf_4 output2 (.A(net1),
    .X(mlo));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output3 (.A(net1),
    .X(mhi));
 sky130_fd_sc_hd__buf_1 output4 (.A(net1),
    .X(wl_n[0]));
 sky130_fd_sc_hd__buf_1 output5 (.A(net1),
    .X(wl_n[1]));
 sky130_fd_sc_hd__buf_1 output6 (.A(net1),
    .X(wl_n[2]));
 sky130_fd_sc_hd__buf_1 output7 (.A(net1),
    .X(wl_n[3]));
 sky130_fd_sc_hd__buf_1 output8 (.A(net1),
    .X(wl_n[4]));
 sky130_fd_sc_hd__buf_1 output9 (.A(net1),
    .X(wl_n[5]));
 sky130_fd_sc_hd__buf_1 output10 (.A(net1),
    .X(wl_n[6]));
 sky130_fd_sc_hd__buf_1 output11 (.A(net1),
    .X(wl_n[7]));
 sky130_fd_sc_hd__buf_1 output12 (.A(net1),
    .X(wl_n[8]));
 sky130_fd_sc_hd__buf_1 output13 (.A(net1),
    .X(wl_n[9]));
 sky130_fd_sc_hd__buf_1 output14 (.A(net1),
    .X(wl_n[10]));
 sky130_fd_sc_hd__buf_1 output15 (.A(net1),
    .X(wl_n[11]));
 sky130_fd_sc_hd__buf_1 output16 (.A(net1),
    .X(wl_n[12]));
 sky130_fd_sc_hd__buf_1 output17 (.A(net1),
    .X(wl_n[13]));
 sky130_fd_sc_hd__buf_1 output18 (.A(net1),
    .X(wl_n[14]));
 sky130_fd_sc_hd__buf_1 output19 (.A(net1),
    .X(wl_n[15]));
 sky130_fd_sc_hd__buf_4 output20 (.A(net1),
    .X(wl_n[16]));

endmodule
