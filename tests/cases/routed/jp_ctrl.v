module jp_ctrl (arm,
    clk,
    enable,
    gate,
    hold,
    pd,
    peak,
    reset,
    restore,
    rst_n,
    valid,
    VSS,
    VDD,
    hold_cycles,
    wake_cycles);
 output arm;
 input clk;
 input enable;
 output gate;
 output hold;
 output pd;
 input peak;
 output reset;
 output restore;
 input rst_n;
 output valid;
 inout VSS;
 inout VDD;
 input [7:0] hold_cycles;
 input [9:0] wake_cycles;

 wire _000_;
 wire gclk;
 wire \count[0] ;

 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(enable),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .GCLK(gclk),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(_000_),
    .Q(\count[0] ),
    .RESET_B(rst_n),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .CLK(gclk));
 sky130_fd_sc_hd__inv_1 _101_ (.A(wake_cycles[9]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(_000_));
 sky130_fd_sc_hd__ha_1 _102_ (.A(\count[0] ),
    .B(hold_cycles[3]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .COUT(pd),
    .SUM());
 sky130_fd_sc_hd__inv_1 output1 (.A(1'b0),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(valid));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(peak),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__decap_3 DECAP_1 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__fill_1 FILLER_0_1 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VSS),
    .VPWR(VDD));
endmodule
