// Receive register block
module armorlane_rx_registers #(
    parameter int WIRES = 16
) (
    input  logic                 pclk,
    input  logic                 reset,
    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [11:0]          paddr,
    input  logic [31:0]          pwdata,
    output logic [31:0]          prdata,

    // Control
    output logic                 start,
    output logic                 skip_cal,
    output logic                 skip_deskew,
    output logic [23:0]          timeout_limit,
    output logic [2:0]           ctle,
    output logic [7*WIRES-1:0]   delay_codes,
    output logic [12*WIRES-1:0]  trims,
    output logic [5*WIRES-1:0]   coarse,

    // Sequencer
    input  logic [3:0]           state_code,
    input  logic                 busy,
    input  logic                 done,
    input  logic                 timed_out,
    input  logic [3:0]           timeout_state,
    input  logic                 clock_present,
    input  logic [15:0]          clock_edges,
    input  logic                 framing_wanted,
    input  logic                 capture,

    // Word-domain results, read while the sequencer waits or is finished
    input  logic                 aligned,
    input  logic [7*WIRES-1:0]   trained_delay,
    input  logic [12*WIRES-1:0]  trained_trims,
    input  logic [5*WIRES-1:0]   trained_coarse,
    input  logic [2*WIRES-1:0]   offset_flags,
    input  logic [WIRES-1:0]     coarse_flags,
    input  logic [WIRES-1:0]     window_flags,
    input  logic [WIRES-1:0]     align_flags,
    input  logic [4*WIRES-1:0]   rotation,
    input  logic [2*WIRES-1:0]   word_delay,
    input  logic [7*WIRES-1:0]   window_start,
    input  logic [8*WIRES-1:0]   window_width
);

    logic write;
    assign write = psel && penable && pwrite;

    // Writable registers, and the trained codes captured at the end of training
    always_ff @(posedge pclk or posedge reset) begin
        if (reset) begin
            start         <= 1'b0;
            skip_cal      <= 1'b0;
            skip_deskew   <= 1'b0;
            timeout_limit <= 24'd65536;
            ctle          <= 3'd7;
            delay_codes   <= {WIRES{7'd64}};
            trims         <= {2*WIRES{6'd32}};
            coarse        <= {WIRES{5'd16}};
        end else begin
            start <= 1'b0;
            if (capture) begin
                delay_codes <= trained_delay;
                trims       <= trained_trims;
                coarse      <= trained_coarse;
            end
            if (write) begin
                case (paddr[11:6])
                    6'h00: case (paddr[5:0])
                        6'h00: begin
                            start       <= pwdata[0];
                            skip_cal    <= pwdata[1];
                            skip_deskew <= pwdata[2];
                        end
                        6'h10: ctle          <= pwdata[2:0];
                        6'h14: timeout_limit <= pwdata[23:0];
                        default: ;
                    endcase
                    // Per-wire codes, one compare a wire rather than a shifter over the whole field
                    6'h01: for (int w = 0; w < WIRES; w++)
                        if (paddr[5:2] == 4'(w)) delay_codes[7*w +: 7] <= pwdata[6:0];
                    6'h02: for (int w = 0; w < WIRES; w++)
                        if (paddr[5:2] == 4'(w)) trims[12*w +: 12] <= {pwdata[13:8], pwdata[5:0]};
                    6'h05: for (int w = 0; w < WIRES; w++)
                        if (paddr[5:2] == 4'(w)) coarse[5*w +: 5] <= pwdata[4:0];
                    default: ;
                endcase
            end
        end
    end

    // Fields of the wire that paddr names
    logic [6:0]  wire_delay, wire_start;
    logic [11:0] wire_trims;
    logic [5:0]  wire_alignment;
    logic [7:0]  wire_width;
    logic [4:0]  wire_coarse;

    always_comb begin
        wire_delay     = '0;
        wire_trims     = '0;
        wire_alignment = '0;
        wire_start     = '0;
        wire_width     = '0;
        wire_coarse    = '0;
        for (int w = 0; w < WIRES; w++) begin
            if (paddr[5:2] == 4'(w)) begin
                wire_delay     = delay_codes[7*w +: 7];
                wire_trims     = trims[12*w +: 12];
                wire_alignment = {word_delay[2*w +: 2], rotation[4*w +: 4]};
                wire_start     = window_start[7*w +: 7];
                wire_width     = window_width[8*w +: 8];
                wire_coarse    = coarse[5*w +: 5];
            end
        end
    end

    // Read data
    always_comb begin
        prdata = 32'd0;
        if (psel) begin
            case (paddr[11:6])
                6'h00: case (paddr[5:0])
                    6'h00: prdata = {29'd0, skip_deskew, skip_cal, 1'b0};
                    6'h04: prdata = {16'd0, timeout_state, 2'd0, framing_wanted, aligned,
                                     clock_present, timed_out, done, busy, state_code};
                    6'h08: prdata = offset_flags;
                    6'h0C: prdata = {align_flags, window_flags};
                    6'h10: prdata = {29'd0, ctle};
                    6'h14: prdata = {8'd0, timeout_limit};
                    6'h18: prdata = {16'd0, clock_edges};
                    6'h1C: prdata = 32'(coarse_flags);
                    default: prdata = 32'd0;
                endcase
                6'h01: prdata = {25'd0, wire_delay};
                6'h02: prdata = {18'd0, wire_trims[11:6], 2'd0, wire_trims[5:0]};
                6'h03: prdata = {26'd0, wire_alignment};
                6'h04: prdata = {16'd0, wire_width, 1'b0, wire_start};
                6'h05: prdata = {27'd0, wire_coarse};
                default: prdata = 32'd0;
            endcase
        end
    end

endmodule
