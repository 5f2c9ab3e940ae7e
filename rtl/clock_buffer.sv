// Kit buffer cell on a clock made by logic, where the generated clock is declared.
module clock_buffer (
    input  logic clk_in,
    output logic clk_out
);

    BUFx4f_ASAP7_75t_R u_cell (.A(clk_in), .Y(clk_out));

endmodule
