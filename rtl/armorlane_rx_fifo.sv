// Demux word FIFO
module armorlane_rx_fifo (
    // Write side: the demux changes q after ck4 rises
    input  logic       ck4,
    input  logic [7:0] q,

    // Read side
    input  logic       ck250,
    input  logic       reset,
    output logic [7:0] data,
    output logic       running
);

    // Write side on ck4 falling
    logic       reset_write;
    logic [1:0] write_index, write_gray;
    logic [7:0] entries [4];

    armorlane_reset_sync write_reset (.clock(~ck4), .reset_in(reset), .reset_out(reset_write));

    always_ff @(negedge ck4 or posedge reset_write) begin
        if (reset_write) begin
            write_index <= 2'd0;
            write_gray  <= 2'd0;
        end else begin
            write_index <= write_index + 2'd1;
            write_gray  <= (write_index + 2'd1) ^ ((write_index + 2'd1) >> 1);
        end
    end

    // Entries need no reset: nothing is read before the first write is seen
    always_ff @(negedge ck4) entries[write_index] <= q;

    // Read side
    logic       reset_read;
    logic [1:0] write_gray_read, read_index;

    armorlane_reset_sync read_reset (.clock(ck250), .reset_in(reset), .reset_out(reset_read));
    armorlane_sync #(.WIDTH(2)) pointer_sync (
        .clock(ck250), .reset(reset_read), .data_in(write_gray), .data_out(write_gray_read)
    );

    // Start on the first write seen: entry 0 was written one to two cycles ago, and entry 0 is
    // written again more than two cycles later, so any ck4 phase and a code sweep fit
    always_ff @(posedge ck250 or posedge reset_read) begin
        if (reset_read) begin
            running    <= 1'b0;
            read_index <= 2'd0;
            data       <= 8'd0;
        end else if (running || write_gray_read != 2'd0) begin
            running    <= 1'b1;
            read_index <= read_index + 2'd1;
            data       <= entries[read_index];
        end
    end

endmodule
