// Drives the written lsup_en_x1 model through its supply and enable states.
`timescale 1ns/1ps
module enable_bench;
    reg A, EN, vdd_level, vddh_level, vss_level;
    wire VDD = vdd_level;
    wire VDDH = vddh_level;
    wire VSS = vss_level;
    wire Y;

    lsup_en_x1 shifter (.A(A), .EN(EN), .Y(Y), .VDD(VDD), .VDDH(VDDH), .VSS(VSS));

    task show(input [8*24-1:0] state);
        begin
            #5 $display("%0s %b", state, Y);
        end
    endtask

    initial begin
        vss_level = 0; vddh_level = 1; vdd_level = 1;
        A = 1; EN = 1; show("enabled_high");
        A = 0; show("enabled_low");
        A = 1; EN = 0; show("disabled");
        vdd_level = 0; A = 1'bx; show("disabled_core_off");
        EN = 1; show("enabled_core_off");
        EN = 0; vddh_level = 0; show("disabled_vddh_off");
        $finish;
    end
endmodule
