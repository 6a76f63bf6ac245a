`timescale 1ns/1ps

module logic_reset;

`include "stack_bias_params.svh"

    localparam real VDDA_V = 1.8;
    localparam real VPA_V = 3.3;
    localparam real RAMP_NS = 1000.0;
    localparam real RAMP_STEP_NS = 10.0;
    localparam real SAMPLE_NS = 1.0;
    localparam real HOLD_NS = STARTUP_NS + 10.0 * TAU_NS;

    real vdda, vpa, vss, iref;
    logic [5:0] code;
    logic range_select;
    wire real vg1, vg2, vg3, istack;

    stack_bias dut (
        .VDDA(vdda), .VPA(vpa), .VSS(vss), .IREF(iref),
        .CODE0(code[0]), .CODE1(code[1]), .CODE2(code[2]),
        .CODE3(code[3]), .CODE4(code[4]), .CODE5(code[5]),
        .RANGE(range_select),
        .VG1(vg1), .VG2(vg2), .VG3(vg3), .ISTACK(istack)
    );

    // OUTPUT WATCH
    // Each output that is ever unknown or high-impedance (a real one NaN or infinite) after the
    // pins are driven counts once. Samples fall between the stimulus edges, so that no
    // zero-delay update is caught half-way.
    logic known = 1'b0;
    logic [6:0] therm_bad = '0;
    logic [3:0] real_bad = '0;
    integer samples = 0;

    function automatic logic not_a_number(input real value);
        not_a_number = (value != value) || value > 1.0e300 || value < -1.0e300;
    endfunction

    task automatic report_real(input integer index, input string name, input real value);
        if (not_a_number(value)) begin
            if (!real_bad[index])
                $display("UNKNOWN at %0t ps: %s = %g", $time, name, value);
            real_bad[index] = 1'b1;
        end
    endtask

    task automatic sample;
        logic [6:0] therm;
        therm = dut.u_decoder.therm;
        for (integer k = 0; k < 7; k++) begin
            if (therm[k] !== 1'b0 && therm[k] !== 1'b1) begin
                if (!therm_bad[k])
                    $display("UNKNOWN at %0t ps: therm[%0d] = %b", $time, k, therm[k]);
                therm_bad[k] = 1'b1;
            end
        end
        report_real(0, "VG1", vg1);
        report_real(1, "VG2", vg2);
        report_real(2, "VG3", vg3);
        report_real(3, "ISTACK", istack);
        samples++;
    endtask

    initial begin
        #(SAMPLE_NS / 2.0);
        forever begin
            if (known)
                sample();
            #(SAMPLE_NS);
        end
    end

    // POWER-UP
    // The supplies rise from zero one after the other, IREF with VDDA, while the pins are unknown.
    task automatic ramp_vpa(input real from_value, input real to_value);
        for (real elapsed = 0.0; elapsed < RAMP_NS; elapsed += RAMP_STEP_NS) begin
            vpa = from_value + (to_value - from_value) * elapsed / RAMP_NS;
            #(RAMP_STEP_NS);
        end
        vpa = to_value;
    endtask

    task automatic ramp_vdda(input real from_value, input real to_value);
        for (real elapsed = 0.0; elapsed < RAMP_NS; elapsed += RAMP_STEP_NS) begin
            vdda = from_value + (to_value - from_value) * elapsed / RAMP_NS;
            iref = IREF_NOMINAL_A * vdda / VDDA_V;
            #(RAMP_STEP_NS);
        end
        vdda = to_value;
        iref = IREF_NOMINAL_A * vdda / VDDA_V;
    endtask

    task automatic power_up(input logic vpa_first, input logic [5:0] first_code, input logic first_range);
        known = 1'b0;
        code = 'x;
        range_select = 1'bx;
        if (vpa_first) begin
            ramp_vpa(0.0, VPA_V);
            ramp_vdda(0.0, VDDA_V);
        end else begin
            ramp_vdda(0.0, VDDA_V);
            ramp_vpa(0.0, VPA_V);
        end

        // PINS DRIVEN
        code = first_code;
        range_select = first_range;
        known = 1'b1;
        #(HOLD_NS);
        for (integer value = 0; value < 64; value += 9) begin
            code = value[5:0];
            range_select = value[0];
            #(10.0 * TAU_NS);
        end
        sample();
    endtask

    // The pins go unknown before the supplies fall, so the power-down itself is not judged.
    task automatic power_down;
        known = 1'b0;
        code = 'x;
        range_select = 1'bx;
        fork
            ramp_vpa(VPA_V, 0.0);
            ramp_vdda(VDDA_V, 0.0);
        join
        #(HOLD_NS);
    endtask

    // BOTH SUPPLY ORDERS
    initial begin
        vss = 0.0;
        vdda = 0.0;
        vpa = 0.0;
        iref = 0.0;

        power_up(1'b1, 6'd37, 1'b1);
        power_down();
        power_up(1'b0, 6'd26, 1'b0);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(therm_bad) + $countones(real_bad));
        $finish;
    end

endmodule
