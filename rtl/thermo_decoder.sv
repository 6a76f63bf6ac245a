// Binary to thermometer decoder for the seven unary groups of the bias DAC.
module thermo_decoder (
    input  logic [2:0] code,
    output logic [6:0] therm
);

    always_comb begin
        for (int k = 0; k < 7; k++) begin
            therm[k] = (code > 3'(k));
        end
    end

endmodule
