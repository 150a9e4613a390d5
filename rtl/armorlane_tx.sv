// armorlane transmit logic
module armorlane_tx #(
    parameter int WIRES = 16
) (
    // APB
    input  logic                 pclk,
    input  logic                 reset_n,
    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [11:0]          paddr,
    input  logic [31:0]          pwdata,
    output logic [31:0]          prdata,
    output logic                 pready,
    output logic                 pslverr,

    // Clocks from tx_clkdiv
    input  logic                 ck125,
    input  logic                 ck250,

    // Mission words, wire w in bits [16w+15:16w]
    input  logic [16*WIRES-1:0]  tx_data,

    // Serializer bytes, wire w in bits [8w+7:8w], bit 0 sent first
    output logic [8*WIRES-1:0]   tx_bytes
);

    localparam logic [1:0]  MODE_MISSION = 2'd0;
    localparam logic [1:0]  MODE_PRBS    = 2'd1;
    localparam logic [1:0]  MODE_FRAMING = 2'd2;
    localparam logic [15:0] FRAMING_WORD = 16'h00FF;
    localparam logic [15:0] MARKER_WORD  = 16'hA5C3;
    localparam logic [31:0] IDENTITY     = 32'h414C_5458;

    // PRBS7 states 37 bits apart along one sequence, oldest bit in bit 0
    localparam logic [7*16-1:0] SEEDS = {
        7'h57, 7'h08, 7'h4B, 7'h70, 7'h62, 7'h26, 7'h5B, 7'h66,
        7'h03, 7'h63, 7'h17, 7'h50, 7'h4E, 7'h64, 7'h51, 7'h7F
    };

    // Domain resets
    logic reset_apb, reset_word, reset_byte;
    armorlane_reset_sync apb_reset  (.clock(pclk),  .reset_in(~reset_n), .reset_out(reset_apb));
    armorlane_reset_sync word_reset (.clock(ck125), .reset_in(~reset_n), .reset_out(reset_word));
    armorlane_reset_sync byte_reset (.clock(ck250), .reset_in(~reset_n), .reset_out(reset_byte));

    // Mode register
    logic [1:0] mode;

    always_ff @(posedge pclk or posedge reset_apb) begin
        if (reset_apb) mode <= MODE_MISSION;
        else if (psel && penable && pwrite && paddr == 12'h000) mode <= pwdata[1:0];
    end

    always_comb begin
        case (paddr)
            12'h000: prdata = {30'd0, mode};
            12'h004: prdata = IDENTITY;
            default: prdata = 32'd0;
        endcase
        if (!psel) prdata = 32'd0;
    end

    assign pready  = 1'b1;
    assign pslverr = 1'b0;

    // Mode in the word domain
    logic [1:0] word_mode;
    armorlane_sync #(.WIDTH(2)) mode_sync (
        .clock(ck125), .reset(reset_word), .data_in(mode), .data_out(word_mode)
    );

    // Word sources
    logic [7*WIRES-1:0]  prbs_state, prbs_next;
    logic [16*WIRES-1:0] prbs_words;
    logic [5:0]          frame_count;
    logic [16*WIRES-1:0] word;
    logic                word_toggle;

    // Sixteen bits of x^7 + x^6 + 1 per word, b[n] = b[n-6] xor b[n-7], six at a time
    for (genvar w = 0; w < WIRES; w++) begin : prbs
        logic [22:0] bits;
        assign bits[6:0]   = prbs_state[7*w +: 7];
        assign bits[12:7]  = bits[6:1]   ^ bits[5:0];
        assign bits[18:13] = bits[12:7]  ^ bits[11:6];
        assign bits[22:19] = bits[16:13] ^ bits[15:12];
        assign prbs_words[16*w +: 16] = bits[22:7];
        assign prbs_next[7*w +: 7]    = bits[22:16];
    end

    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) begin
            prbs_state  <= SEEDS[7*WIRES-1:0];
            frame_count <= '0;
            word        <= '0;
            word_toggle <= 1'b0;
        end else begin
            prbs_state  <= prbs_next;
            frame_count <= frame_count + 6'd1;
            word_toggle <= ~word_toggle;
            case (word_mode)
                MODE_PRBS:    word <= prbs_words;
                MODE_FRAMING: word <= {WIRES{(frame_count == 6'd0) ? MARKER_WORD : FRAMING_WORD}};
                default:      word <= tx_data;
            endcase
        end
    end

    // 16:8 gearbox, low byte first
    logic toggle_seen;

    always_ff @(posedge ck250 or posedge reset_byte) begin
        if (reset_byte) begin
            toggle_seen <= 1'b0;
            tx_bytes    <= '0;
        end else begin
            toggle_seen <= word_toggle;
            for (int w = 0; w < WIRES; w++)
                tx_bytes[8*w +: 8] <= (word_toggle != toggle_seen) ? word[16*w +: 8] : word[16*w + 8 +: 8];
        end
    end

endmodule
