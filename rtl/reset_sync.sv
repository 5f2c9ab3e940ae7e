// Asynchronous assert, synchronous release of an active-low reset.
module reset_sync #(
    parameter int STAGES = 2
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic [STAGES-1:0] stages;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stages <= '0;
        else        stages <= {stages[STAGES-2:0], 1'b1};
    end

    assign rst_sync_n = stages[STAGES-1];

endmodule
