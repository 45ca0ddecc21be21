* ==============================================================================
* flow_cells.spice  Stand-in kit cells that the flow adds
* ==============================================================================
* Port orders copied from the kit's sky130_fd_sc_hd cell file, for the tests
* of the routed netlist with thctl_cells.spice. Never simulated.

.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
r0 A X 1k
.ends

.subckt sky130_fd_sc_hd__diode_2 DIODE VGND VNB VPB VPWR
r0 DIODE VGND 1k
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends

.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends

.subckt sky130_fd_sc_hd__decap_4 VGND VNB VPB VPWR
r0 VPWR VGND 1meg
.ends
