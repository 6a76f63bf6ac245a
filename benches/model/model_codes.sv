// Prints the model's settled stack current at every code of both ranges.
`timescale 1ns/1ps

module model_codes;

`include "stack_bias_params.svh"

    real vdda, vpa;
    real vg1, vg2, vg3, istack;
    logic [5:0] code = 6'd0;
    logic range_bit = 1'b0;

    stack_bias dut (
        .VDDA(vdda), .VPA(vpa), .VSS(0.0), .IREF(IREF_NOMINAL_A),
        .CODE0(code[0]), .CODE1(code[1]), .CODE2(code[2]), .CODE3(code[3]), .CODE4(code[4]), .CODE5(code[5]),
        .RANGE(range_bit), .VG1(vg1), .VG2(vg2), .VG3(vg3), .ISTACK(istack)
    );

    // Thirty time constants leave e^-30 of a step unsettled.
    localparam real HOLD_NS = 30.0 * TAU_NS;

    initial begin
        if (!$value$plusargs("vdda=%f", vdda) || !$value$plusargs("vpa=%f", vpa))
            $fatal(1, "model_codes: +vdda= and +vpa= are needed");

        #(STARTUP_NS + HOLD_NS);
        for (int r = 0; r < 2; r++) begin
            range_bit = r[0];
            for (int c = 0; c < 64; c++) begin
                code = c[5:0];
                #(HOLD_NS);
                $display("%0d %0d %.9e", r, c, istack);
            end
        end
        $finish;
    end

endmodule
