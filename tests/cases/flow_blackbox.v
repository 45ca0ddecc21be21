// ==============================================================================
// flow_blackbox.v  Stand-in blackbox models of the cells the flow adds
// ==============================================================================
// Pin directions as in the kit's sky130_fd_sc_hd blackbox Verilog

module sky130_fd_sc_hd__clkbuf_2 (
    X,
    A
);
    output X;
    input  A;
endmodule

module sky130_fd_sc_hd__diode_2 (
    DIODE
);
    input DIODE;
endmodule

module sky130_fd_sc_hd__tapvpwrvgnd_1 ();
    supply1 VPWR;
    supply0 VGND;
endmodule

module sky130_fd_sc_hd__fill_1 ();
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
endmodule

module sky130_fd_sc_hd__decap_4 ();
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
endmodule
