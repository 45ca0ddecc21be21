// ==============================================================================
// thctl_gates.v  thctl gate netlist in sky130_fd_sc_hd cells
// ==============================================================================
// Generated from rtl/thctl.sv by scripts/synth_thctl.tcl (make thctl-gates).
// Do not edit. The OpenROAD flow of scripts/flow_thctl.py starts from it.

module thctl(clk, init, pd, trim, clk_g_b, init_b, pd_a, pd_a_b, shunt_p_b, shunt_n_b);
  input clk;
  wire clk;
  output init;
  wire init;
  input pd;
  wire pd;
  input [4:0] trim;
  wire [4:0] trim;
  output clk_g_b;
  wire clk_g_b;
  output init_b;
  wire init_b;
  output pd_a;
  wire pd_a;
  output pd_a_b;
  wire pd_a_b;
  output [3:0] shunt_p_b;
  wire [3:0] shunt_p_b;
  output [3:0] shunt_n_b;
  wire [3:0] shunt_n_b;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire clk_s;
  wire release_1;
  sky130_fd_sc_hd__clkinv_1 _04_ (
    .A(_01_),
    .Y(_02_)
  );
  sky130_fd_sc_hd__clkinv_1 _05_ (
    .A(pd),
    .Y(_03_)
  );
  sky130_fd_sc_hd__nand2_1 _06_ (
    .A(trim[2]),
    .B(trim[4]),
    .Y(shunt_n_b[2])
  );
  sky130_fd_sc_hd__nand2_1 _07_ (
    .A(trim[4]),
    .B(trim[1]),
    .Y(shunt_n_b[1])
  );
  sky130_fd_sc_hd__nand2_1 _08_ (
    .A(trim[4]),
    .B(trim[0]),
    .Y(shunt_n_b[0])
  );
  sky130_fd_sc_hd__nand2b_1 _09_ (
    .A_N(trim[4]),
    .B(trim[2]),
    .Y(shunt_p_b[2])
  );
  sky130_fd_sc_hd__nand2b_1 _10_ (
    .A_N(trim[4]),
    .B(trim[1]),
    .Y(shunt_p_b[1])
  );
  sky130_fd_sc_hd__nand2b_1 _11_ (
    .A_N(trim[4]),
    .B(trim[0]),
    .Y(shunt_p_b[0])
  );
  sky130_fd_sc_hd__nor2_8 _12_ (
    .A(_01_),
    .B(clk),
    .Y(clk_g_b)
  );
  sky130_fd_sc_hd__nand2_1 _13_ (
    .A(trim[4]),
    .B(trim[3]),
    .Y(shunt_n_b[3])
  );
  sky130_fd_sc_hd__nand2b_1 _14_ (
    .A_N(trim[4]),
    .B(trim[3]),
    .Y(shunt_p_b[3])
  );
  sky130_fd_sc_hd__or2_0 _15_ (
    .A(pd),
    .B(clk),
    .X(clk_s)
  );
  sky130_fd_sc_hd__dfstp_1 _16_ (
    .CLK(clk_s),
    .D(_00_),
    .Q(release_1),
    .SET_B(_03_)
  );
  sky130_fd_sc_hd__dfstp_1 _17_ (
    .CLK(clk_s),
    .D(release_1),
    .Q(_01_),
    .SET_B(_03_)
  );
  sky130_fd_sc_hd__conb_1 _18_ (
    .LO(_00_)
  );
  sky130_fd_sc_hd__buf_2 _19_ (
    .A(_01_),
    .X(init)
  );
  sky130_fd_sc_hd__buf_2 _20_ (
    .A(_02_),
    .X(init_b)
  );
  sky130_fd_sc_hd__buf_4 _21_ (
    .A(pd),
    .X(pd_a)
  );
  sky130_fd_sc_hd__buf_4 _22_ (
    .A(_03_),
    .X(pd_a_b)
  );
endmodule
