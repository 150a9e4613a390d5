// Receive wire slice
module armorlane_rx_wire (
    // Analog side: the wire's demux in, its codes out
    input  logic        ck4,
    input  logic [7:0]  demux_q,
    output logic [6:0]  delay_code,
    output logic [11:0] trims,
    output logic [4:0]  coarse,

    // Clocks and resets
    input  logic        ck250,
    input  logic        ck125,
    input  logic        reset_fifo,
    input  logic        reset_byte,
    input  logic        reset_word,

    // Count window and deskew sweep, each equal to the training's state on the same word
    input  logic        count_clear,
    input  logic        count_enable,
    input  logic        window_done,
    input  logic        sweeping,
    input  logic [6:0]  step,

    // Commands, each a word after the training decided it
    input  logic        load,
    input  logic [6:0]  load_delay,
    input  logic [11:0] load_trims,
    input  logic [4:0]  load_coarse,
    input  logic        cal_start,
    input  logic        sweep_clear,
    input  logic        centre,
    input  logic        align_clear,
    input  logic        rotate,
    input  logic        align_check,
    input  logic        flag_unlocked,
    input  logic        mark_clear,
    input  logic        mark_active,
    input  logic [1:0]  mark_count,
    input  logic        flag_unseen,
    input  logic        apply_delay,
    input  logic [1:0]  latest,

    // Writes of the shared offset engine
    input  logic        selected,
    input  logic        write_trims,
    input  logic [11:0] engine_trims,
    input  logic        write_coarse,
    input  logic [4:0]  engine_coarse,
    input  logic        write_coarse_flag,
    input  logic        coarse_flag_value,
    input  logic        write_offset_flags,
    input  logic [1:0]  offset_flags_value,

    // Word side: every output is a flip-flop on ck125
    output logic [15:0] rx_word,
    output logic [6:0]  ones_even,
    output logic [6:0]  ones_odd,
    output logic        arrived,
    output logic        locked,
    output logic        seen,
    output logic        marker,
    output logic [1:0]  arrival,
    output logic [3:0]  rotation,
    output logic [1:0]  word_delay,
    output logic [6:0]  window_start,
    output logic [7:0]  window_width,
    output logic [1:0]  offset_flags,
    output logic        coarse_flag,
    output logic        window_flag,
    output logic        align_flag
);

    // FIFO and word path
    logic [7:0]  fifo_data;
    logic [15:0] word_out;
    logic [7:0]  error_count;
    logic        framing_seen, marker_seen;

    armorlane_rx_fifo fifo (
        .ck4(ck4), .q(demux_q),
        .ck250(ck250), .reset(reset_fifo),
        .data(fifo_data), .running()
    );

    armorlane_rx_lane lane (
        .ck250(ck250), .reset_byte(reset_byte), .byte_in(fifo_data),
        .ck125(ck125), .reset_word(reset_word),
        .rotation(rotation), .word_delay(word_delay),
        .count_clear(count_clear), .count_enable(count_enable),
        .word_out(word_out), .error_count(error_count),
        .ones_even(ones_even), .ones_odd(ones_odd),
        .framing_seen(framing_seen), .marker_seen(marker_seen)
    );

    // Delay code: one step per word clock toward the sweep's code or the wire's own target
    logic [6:0] target, aim, delay_next;

    assign aim = sweeping ? step : target;

    always_comb begin
        if (delay_code < aim)      delay_next = delay_code + 7'd1;
        else if (delay_code > aim) delay_next = delay_code - 7'd1;
        else                       delay_next = delay_code;
    end

    // Error-free run ending at this code, and the centre of the widest window
    logic [7:0] run_length, run_next;
    logic [6:0] run_start, start_next, window_centre;

    assign run_next      = run_length + 8'd1;
    assign start_next    = (run_length == 8'd0) ? step : run_start;
    assign window_centre = window_start + 7'((window_width - 8'd1) >> 1);

    // Framing of the word before, for two framing words in a row
    logic framing_before;

    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) begin
            delay_code     <= 7'd64;
            target         <= 7'd64;
            arrived        <= 1'b1;
            trims          <= {2{6'd32}};
            coarse         <= 5'd16;
            run_length     <= '0;
            run_start      <= '0;
            window_start   <= '0;
            window_width   <= '0;
            window_flag    <= 1'b0;
            offset_flags   <= '0;
            coarse_flag    <= 1'b0;
            framing_before <= 1'b0;
            locked         <= 1'b0;
            rotation       <= '0;
            marker         <= 1'b0;
            seen           <= 1'b0;
            arrival        <= '0;
            word_delay     <= '0;
            align_flag     <= 1'b0;
            rx_word        <= '0;
        end else begin

            // Delay code, and whether it holds its aim
            delay_code <= delay_next;
            arrived    <= (delay_next == aim);

            // Loaded codes
            if (load) begin
                target <= load_delay;
                trims  <= load_trims;
                coarse <= load_coarse;
            end

            // Offset calibration: fine trims at no correction, then the engine's writes
            if (cal_start) begin
                trims        <= {2{6'd32}};
                offset_flags <= '0;
                coarse_flag  <= 1'b0;
            end
            if (selected && write_trims)        trims        <= engine_trims;
            if (selected && write_coarse)       coarse       <= engine_coarse;
            if (selected && write_coarse_flag)  coarse_flag  <= coarse_flag_value;
            if (selected && write_offset_flags) offset_flags <= offset_flags_value;

            // Deskew sweep: the run and widest window from each window's count
            if (sweep_clear) begin
                run_length   <= '0;
                run_start    <= '0;
                window_start <= '0;
                window_width <= '0;
                window_flag  <= 1'b0;
            end
            if (window_done) begin
                if (error_count == 8'd0) begin
                    run_length <= run_next;
                    run_start  <= start_next;
                    if (run_next > window_width) begin
                        window_width <= run_next;
                        window_start <= start_next;
                    end
                end else run_length <= '0;
            end
            if (centre) begin
                target      <= (window_width == 8'd0) ? 7'd64 : window_centre;
                window_flag <= (window_width < 8'd4);
            end

            // Alignment: a rotation on every wire not yet locked, locked on framing in two words in a row
            framing_before <= framing_seen;
            if (align_clear) begin
                locked     <= 1'b0;
                word_delay <= '0;
                align_flag <= 1'b0;
            end
            if (rotate && !locked) rotation <= step[3:0];
            if (align_check)       locked   <= locked | (framing_before & framing_seen);
            if (flag_unlocked)     align_flag <= ~locked;

            // Marker arrival, counted from the first wire that shows it; a new wait forgets the last
            marker <= marker_seen;
            if (mark_clear) begin
                seen    <= 1'b0;
                arrival <= '0;
            end
            if (mark_active && marker && (mark_clear || !seen)) begin
                seen    <= 1'b1;
                arrival <= mark_count;
            end
            if (flag_unseen)  align_flag <= ~seen;
            if (apply_delay)  word_delay <= latest - arrival;

            // Received word
            rx_word <= word_out;
        end
    end

endmodule
