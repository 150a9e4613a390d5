// Reset synchroniser
module armorlane_reset_sync (
    input  logic clock,
    input  logic reset_in,
    output logic reset_out
);

    // Asserted at once, released after two clock edges
    logic [1:0] stages;

    always_ff @(posedge clock or posedge reset_in) begin
        if (reset_in) stages <= 2'b11;
        else          stages <= {stages[0], 1'b0};
    end

    assign reset_out = stages[1];

endmodule
