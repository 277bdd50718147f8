// lsup_x1, written by char/verilog.tcl from irid_crossing_typ_1p20V_3p30V_25C.lib.
`timescale 1ns/1ps
`celldefine
module lsup_x1 (A, Y
`ifdef USE_POWER_PINS
    , VDD, VDDH, VSS
`endif
);

    input A;
    output Y;

`ifdef USE_POWER_PINS
    inout VDD, VDDH, VSS;
    wire powered = VDD === 1'b1 && VDDH === 1'b1 && VSS === 1'b0;
`else
    wire powered = 1'b1;
`endif

    assign Y = powered ? A : 1'bx;

    specify
        (A +=> Y) = (0.6200, 1.2176);
    endspecify
endmodule
`endcelldefine
