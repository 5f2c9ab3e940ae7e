// Simulation model of the kit's BUFx4f buffer; synthesis takes the Liberty cell instead.
module BUFx4f_ASAP7_75t_R (
    input  logic A,
    output logic Y
);

    assign Y = A;

endmodule
