// Forwarded clock detector
module armorlane_clock_detect (
    input  logic        ck125,
    input  logic        reset_word,
    input  logic        pclk,
    input  logic        reset_apb,
    output logic        present,
    output logic [15:0] edge_count
);

    // A toggle every four word clocks, slow enough for the APB clock to sample
    logic [2:0] divider;

    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) divider <= '0;
        else            divider <= divider + 3'd1;
    end

    // Edges in the APB domain
    logic toggle, toggle_before;
    armorlane_sync toggle_sync (.clock(pclk), .reset(reset_apb), .data_in(divider[2]), .data_out(toggle));

    // Present while an edge came within the last 32 APB clocks
    logic [5:0] quiet;

    always_ff @(posedge pclk or posedge reset_apb) begin
        if (reset_apb) begin
            toggle_before <= 1'b0;
            quiet         <= 6'd63;
            edge_count    <= '0;
            present       <= 1'b0;
        end else begin
            toggle_before <= toggle;
            if (toggle != toggle_before) begin
                quiet      <= '0;
                edge_count <= edge_count + 16'd1;
            end else if (quiet != 6'd63) quiet <= quiet + 6'd1;
            present <= (quiet < 6'd32);
        end
    end

endmodule
