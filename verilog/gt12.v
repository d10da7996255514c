`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_gt_sc_gt12__dff_1 (
    CLK,
    D,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);
    input  CLK;
    input  D;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif
    output Q;

    reg stored;
    reg clock;

`ifdef USE_POWER_PINS
    wire powered = VPWR === 1'b1 && VGND === 1'b0;
    // x on VPWR is the drowsy rail, the only x that the header models drive, and keeps the state,
    // while a rail at 0 or left open loses it
    wire kept = (VPWR === 1'b1 || VPWR === 1'bx) && VGND === 1'b0;
    always @(kept)
        if (!kept)
            stored <= 1'bx;
    assign Q = powered ? stored : 1'bx;
`else
    wire powered = 1'b1;
    assign Q = stored;
`endif

    always @(CLK) begin
        if (clock === 1'b0 && CLK === 1'b1)
            stored <= powered ? D : 1'bx;
        // an edge from or to x or z stores nothing that D would change
        else if (clock !== 1'b1 && CLK !== 1'b0 && clock !== CLK && stored !== D)
            stored <= 1'bx;
        clock = CLK;
    end
endmodule
`endcelldefine

`celldefine
module sky130_gt_sc_gt12__inv_1 (
    A,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Y
);
    input  A;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif
    output Y;

`ifdef USE_POWER_PINS
    // unknown while the virtual rail is switched off
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~A : 1'bx;
`else
    assign Y = ~A;
`endif
endmodule
`endcelldefine

`celldefine
module sky130_gt_sc_gt12__tap_1 (
`ifdef USE_POWER_PINS
    VGND,
    VPWR
`endif
);
`ifdef USE_POWER_PINS
    input VGND;
    input VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module sky130_gt_sc_gt12__trimode_hdr_1 (
    DROWSY,
`ifdef USE_POWER_PINS
    SLEEP,
    VDD,
    VGND,
    VPWR
`else
    SLEEP
`endif
);
    input  DROWSY;
    input  SLEEP;
`ifdef USE_POWER_PINS
    input  VDD;
    input  VGND;
    output VPWR;

    // x is the drowsy rail alone, on which dff_1 keeps its bit, so every state that
    // may lose the bit drives 0, as sleep does
    function rail(input vdd, input vgnd, input sleep, input drowsy);
        if (vdd !== 1'b1 || vgnd !== 1'b0)
            rail = 1'b0;
        else if (sleep === 1'b0)
            rail = 1'b1;
        else if (sleep === 1'b1 && drowsy === 1'b1)
            rail = 1'bx;
        else
            rail = 1'b0;
    endfunction

    // compute the rail in one call, since Icarus passes a chain of ?: through 0 for a
    // delta cycle as SLEEP rises into drowsy, which loses dff_1's bit
    assign VPWR = rail(VDD, VGND, SLEEP, DROWSY);
`endif
endmodule
`endcelldefine

`celldefine
module sky130_gt_sc_gt12__trimode_hdr_4 (
    DROWSY,
`ifdef USE_POWER_PINS
    SLEEP,
    VDD,
    VGND,
    VPWR
`else
    SLEEP
`endif
);
    input  DROWSY;
    input  SLEEP;
`ifdef USE_POWER_PINS
    input  VDD;
    input  VGND;
    output VPWR;

    // x is the drowsy rail alone, on which dff_1 keeps its bit, so every state that
    // may lose the bit drives 0, as sleep does
    function rail(input vdd, input vgnd, input sleep, input drowsy);
        if (vdd !== 1'b1 || vgnd !== 1'b0)
            rail = 1'b0;
        else if (sleep === 1'b0)
            rail = 1'b1;
        else if (sleep === 1'b1 && drowsy === 1'b1)
            rail = 1'bx;
        else
            rail = 1'b0;
    endfunction

    // compute the rail in one call, since Icarus passes a chain of ?: through 0 for a
    // delta cycle as SLEEP rises into drowsy, which loses dff_1's bit
    assign VPWR = rail(VDD, VGND, SLEEP, DROWSY);
`endif
endmodule
`endcelldefine

`default_nettype wire
