// lsup_en_x1, written by char/verilog.tcl from irid_crossing_typ_1p20V_3p30V_25C.lib.
`timescale 1ns/1ps
`celldefine
module lsup_en_x1 (A, EN, Y
`ifdef USE_POWER_PINS
    , VDD, VDDH, VSS
`endif
);

    input A;
    input EN;
    output Y;

`ifdef USE_POWER_PINS
    inout VDD, VDDH, VSS;
    wire powered = VDD === 1'b1 && VDDH === 1'b1 && VSS === 1'b0;
    wire Y_powered = VDDH === 1'b1 && VSS === 1'b0;
`else
    wire powered = 1'b1;
    wire Y_powered = 1'b1;
`endif

    assign Y = !Y_powered ? 1'bx
        : EN === 1'b0 ? A & 1'b0
        : powered ? A & EN : 1'bx;

    specify
        (A +=> Y) = (0.6783, 1.3288);
        (EN +=> Y) = (0.4425, 0.6811);
    endspecify
endmodule
`endcelldefine
