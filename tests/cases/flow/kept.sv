module kept (inout wire VDDD, inout wire VSS, input wire clk, input wire d, output wire q);
    wire spare;

    sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk), .D(d), .RESET_B(VDDD), .Q(q),
                                   .VPWR(VDDD), .VGND(VSS), .VPB(VDDD), .VNB(VSS));
    (* keep *) sky130_fd_sc_hd__dfrtp_1 load (.CLK(clk), .D(q), .RESET_B(VDDD), .Q(spare),
                                              .VPWR(VDDD), .VGND(VSS), .VPB(VDDD), .VNB(VSS));
endmodule
