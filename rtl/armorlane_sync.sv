// Two-stage synchroniser
module armorlane_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic             reset,
    input  logic [WIDTH-1:0] data_in,
    output logic [WIDTH-1:0] data_out
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            first    <= '0;
            data_out <= '0;
        end else begin
            first    <= data_in;
            data_out <= first;
        end
    end

endmodule
