// ==============================================================================
// flow_routed_small.v  Small routed thctl netlist with a known SPICE answer
// ==============================================================================
// Written in the form of OpenROAD write_verilog: the cells of thctl_small.v,
// a clock tree on clk_s, an antenna diode, and tap, fill and decap cells.

module thctl (clk,
    clk_g_b,
    init,
    init_b,
    pd,
    pd_a,
    pd_a_b,
    shunt_n_b,
    shunt_p_b,
    trim);
 input clk;
 output clk_g_b;
 output init;
 output init_b;
 input pd;
 output pd_a;
 output pd_a_b;
 output [3:0] shunt_n_b;
 output [3:0] shunt_p_b;
 input [4:0] trim;

 wire _00_;
 wire _01_;
 wire clk_s;
 wire clknet_0_clk_s;
 wire clknet_1_0__leaf_clk_s;
 wire release_1;
 wire release_2;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_3 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_9 ();
 sky130_fd_sc_hd__decap_4 FILLER_1_0 ();
 sky130_fd_sc_hd__inv_1 _02_ (.A(pd),
    .Y(_00_));
 sky130_fd_sc_hd__or2_0 _03_ (.A(pd),
    .B(clk),
    .X(clk_s));
 sky130_fd_sc_hd__conb_1 _04_ (.LO(_01_));
 sky130_fd_sc_hd__dfstp_1 _05_ (.D(_01_),
    .Q(release_1),
    .SET_B(_00_),
    .CLK(clknet_1_0__leaf_clk_s));
 sky130_fd_sc_hd__dfstp_1 _06_ (.D(release_1),
    .Q(release_2),
    .SET_B(_00_),
    .CLK(clknet_1_0__leaf_clk_s));
 sky130_fd_sc_hd__or2_0 _07_ (.A(clk),
    .B(release_2),
    .X(clk_g_b));
 sky130_fd_sc_hd__buf_2 _08_ (.A(release_2),
    .X(init));
 sky130_fd_sc_hd__inv_1 _09_ (.A(release_2),
    .Y(init_b));
 sky130_fd_sc_hd__buf_2 _10_ (.A(pd),
    .X(pd_a));
 sky130_fd_sc_hd__buf_2 _11_ (.A(_00_),
    .X(pd_a_b));
 sky130_fd_sc_hd__nand2b_1 _12_ (.A_N(trim[4]),
    .B(trim[3]),
    .Y(shunt_p_b[3]));
 sky130_fd_sc_hd__nand2b_1 _13_ (.A_N(trim[4]),
    .B(trim[2]),
    .Y(shunt_p_b[2]));
 sky130_fd_sc_hd__nand2b_1 _14_ (.A_N(trim[4]),
    .B(trim[1]),
    .Y(shunt_p_b[1]));
 sky130_fd_sc_hd__nand2b_1 _15_ (.A_N(trim[4]),
    .B(trim[0]),
    .Y(shunt_p_b[0]));
 sky130_fd_sc_hd__nand2_1 _16_ (.A(trim[3]),
    .B(trim[4]),
    .Y(shunt_n_b[3]));
 sky130_fd_sc_hd__nand2_1 _17_ (.A(trim[2]),
    .B(trim[4]),
    .Y(shunt_n_b[2]));
 sky130_fd_sc_hd__nand2_1 _18_ (.A(trim[1]),
    .B(trim[4]),
    .Y(shunt_n_b[1]));
 sky130_fd_sc_hd__nand2_1 _19_ (.A(trim[0]),
    .B(trim[4]),
    .Y(shunt_n_b[0]));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_clk_s (.A(clk_s),
    .X(clknet_0_clk_s));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_1_0__f_clk_s (.A(clknet_0_clk_s),
    .X(clknet_1_0__leaf_clk_s));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(clk_s));
 sky130_fd_sc_hd__fill_1 FILLER_1_12 ();
endmodule
