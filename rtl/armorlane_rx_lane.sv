// Receive word path of one wire
module armorlane_rx_lane (
    input  logic        ck250,
    input  logic        reset_byte,
    input  logic [7:0]  byte_in,

    input  logic        ck125,
    input  logic        reset_word,
    input  logic [3:0]  rotation,
    input  logic [1:0]  word_delay,
    input  logic        count_clear,
    input  logic        count_enable,

    output logic [15:0] word_out,
    output logic [7:0]  error_count,
    output logic [6:0]  ones_even,
    output logic [6:0]  ones_odd,
    output logic        framing_seen,
    output logic        marker_seen
);

    localparam logic [15:0] FRAMING_WORD = 16'h00FF;
    localparam logic [15:0] MARKER_WORD  = 16'hA5C3;

    // Byte pairs, older byte low
    logic [15:0] pair;

    always_ff @(posedge ck250 or posedge reset_byte) begin
        if (reset_byte) pair <= '0;
        else            pair <= {byte_in, pair[15:8]};
    end

    // Word phase on the byte clock: a toggle on ck125 falling, sampled on ck250 rising, changes between the two
    // samples taken just before each ck250 edge that falls in the middle of a word. Its crossing has a byte period
    // less the toggle's own hold, so it holds both trees' skew at the slice either way. The toggle resets
    // synchronously and its samplers not at all, so that no reset flop's slower clock-to-output eats that period.
    logic word_toggle, toggle_now, toggle_before;

    always_ff @(negedge ck125) word_toggle <= ~word_toggle & ~reset_word;

    always_ff @(posedge ck250) begin
        toggle_now    <= word_toggle;
        toggle_before <= toggle_now;
    end

    // Held pair: the pair that word_now takes, loaded mid-word and still for a whole word around each ck125
    // edge, so that the two clocks' trees may part by up to about a byte period either way (the pair itself
    // changes on the very edge that word_now samples)
    logic [15:0] pair_held;

    always_ff @(posedge ck250 or posedge reset_byte) begin
        if (reset_byte)                      pair_held <= '0;
        else if (toggle_now != toggle_before) pair_held <= {byte_in, pair[15:8]};
    end

    // Word history, older word low
    logic [15:0] word_now, word_before;

    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) begin
            word_now    <= '0;
            word_before <= '0;
        end else begin
            word_now    <= pair_held;
            word_before <= word_now;
        end
    end

    // 16-position rotation, registered ahead of the word compares
    logic [31:0] history;
    logic [15:0] rotated;

    assign history = {word_now, word_before};

    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) rotated <= '0;
        else            rotated <= history[{1'b0, rotation} +: 16];
    end

    assign framing_seen = (rotated == FRAMING_WORD);
    assign marker_seen  = (rotated == MARKER_WORD);

    // Whole-word delay; training asks for 0 to 2 words, since it counts marker arrivals over three words
    logic [15:0] delayed [2];

    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) begin
            delayed[0] <= '0;
            delayed[1] <= '0;
        end else begin
            delayed[0] <= rotated;
            delayed[1] <= delayed[0];
        end
    end

    always_comb begin
        case (word_delay)
            2'd0:    word_out = rotated;
            2'd1:    word_out = delayed[0];
            default: word_out = delayed[1];
        endcase
    end

    // PRBS7 checker on the received stream, stream[k] the bit k - 8 places from the word's first
    logic [23:1] stream;
    logic [22:1] equal_1;
    logic [20:1] equal_2;
    logic [15:0] misses, runs;

    assign stream = {word_now, word_before[15:9]};

    // Recurrence b[n] = b[n-6] xor b[n-7]
    assign misses = stream[23:8] ^ stream[17:2] ^ stream[16:1];

    // Eight equal bits in a row, which PRBS7 never holds: a stuck or idle wire counts every bit
    assign equal_1 = ~(stream[23:2] ^ stream[22:1]);
    assign equal_2 = equal_1[21:2] & equal_1[20:1];
    assign runs    = equal_2[16:1] & equal_2[18:3] & equal_2[20:5] & equal_1[22:7];

    // Ones density of each slicer, even bits from the even slicer, of the word before
    logic [3:0] even_sum, odd_sum;

    assign even_sum = 4'($countones(word_before & 16'h5555));
    assign odd_sum  = 4'($countones(word_before & 16'hAAAA));

    // Compare, count and add, a word apart: every sum reaches its counter two words after word_now held its word
    logic [15:0] mismatch;
    logic [4:0]  error_sum;
    logic [3:0]  even_ones, odd_ones;

    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) begin
            mismatch  <= '0;
            error_sum <= '0;
            even_ones <= '0;
            odd_ones  <= '0;
        end else begin
            mismatch  <= misses | runs;
            error_sum <= 5'($countones(mismatch));
            even_ones <= even_sum;
            odd_ones  <= odd_sum;
        end
    end

    // Window counters
    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) begin
            error_count <= '0;
            ones_even   <= '0;
            ones_odd    <= '0;
        end else if (count_clear) begin
            error_count <= '0;
            ones_even   <= '0;
            ones_odd    <= '0;
        end else if (count_enable) begin
            error_count <= (error_count > 8'd239) ? 8'd255 : error_count + {3'd0, error_sum};
            ones_even   <= ones_even + {3'd0, even_ones};
            ones_odd    <= ones_odd + {3'd0, odd_ones};
        end
    end

endmodule
