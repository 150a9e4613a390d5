// armorlane receive logic
module armorlane_rx #(
    parameter int WIRES = 16
) (
    // APB, on the free-running clock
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

    // Clocks from rx_div and the demuxes, wire w in bit w
    input  logic                 ck250,
    input  logic                 ck125,
    input  logic [WIRES-1:0]     ck4,

    // Demux words, wire w in bits [8w+7:8w], bit 0 first
    input  logic [8*WIRES-1:0]   demux_q,

    // To the analog, wire w: delay [7w+6:7w], even trim [12w+5:12w], odd trim [12w+11:12w+6],
    // rx_s2d coarse trim [5w+4:5w] in sign and magnitude (16 and up source, 15 and down sink)
    output logic [7*WIRES-1:0]   delay_code,
    output logic [12*WIRES-1:0]  trims,
    output logic [5*WIRES-1:0]   coarse,
    output logic                 cal,
    output logic [2:0]           ctle,
    output logic                 demux_reset,

    // Received words, wire w in bits [16w+15:16w], and the far transmitter's mode request
    output logic [16*WIRES-1:0]  rx_data,
    output logic                 rx_valid,
    output logic                 framing_wanted
);

    // Domain resets
    logic reset_apb, reset_byte, reset_word, reset_fifo;
    armorlane_reset_sync apb_reset  (.clock(pclk),  .reset_in(~reset_n), .reset_out(reset_apb));
    armorlane_reset_sync byte_reset (.clock(ck250), .reset_in(~reset_n), .reset_out(reset_byte));
    armorlane_reset_sync word_reset (.clock(ck125), .reset_in(~reset_n), .reset_out(reset_word));
    assign reset_fifo = ~reset_n | demux_reset;

    assign pready  = 1'b1;
    assign pslverr = 1'b0;

    // Crossings between the APB and word domains
    logic [2:0]           command;
    logic                 request, request_word, acknowledge, acknowledge_apb;
    logic                 aligned, aligned_apb;
    logic [7*WIRES-1:0]   load_delay;
    logic [12*WIRES-1:0]  load_trims;
    logic [5*WIRES-1:0]   load_coarse;

    armorlane_sync request_sync (.clock(ck125), .reset(reset_word), .data_in(request), .data_out(request_word));
    armorlane_sync acknowledge_sync (.clock(pclk), .reset(reset_apb), .data_in(acknowledge), .data_out(acknowledge_apb));
    armorlane_sync aligned_sync (.clock(pclk), .reset(reset_apb), .data_in(aligned), .data_out(aligned_apb));

    // Shared training on the word clock; command and load values hold still while a request is open
    logic [7*WIRES-1:0]  ones_even, ones_odd;
    logic [WIRES-1:0]    arrived, locked, seen, marker;
    logic [2*WIRES-1:0]  arrival;
    logic                count_clear, count_enable, window_done, sweeping;
    logic [6:0]          step;
    logic                load, cal_start, sweep_clear, centre, align_clear, rotate, align_check, flag_unlocked;
    logic                mark_clear, mark_active, flag_unseen, apply_delay;
    logic [1:0]          mark_count, latest;
    logic [WIRES-1:0]    selected;
    logic                write_trims, write_coarse, write_coarse_flag, coarse_flag_value, write_offset_flags;
    logic [11:0]         engine_trims;
    logic [4:0]          engine_coarse;
    logic [1:0]          offset_flags_value;

    armorlane_rx_train #(.WIRES(WIRES)) train (
        .clock(ck125), .reset(reset_word),
        .command(command), .request(request_word), .acknowledge(acknowledge),
        .ones_even(ones_even), .ones_odd(ones_odd), .arrived(arrived), .locked(locked), .seen(seen),
        .marker(marker), .arrival(arrival),
        .count_clear(count_clear), .count_enable(count_enable), .window_done(window_done),
        .sweeping(sweeping), .step(step),
        .load(load), .cal_start(cal_start), .sweep_clear(sweep_clear), .centre(centre),
        .align_clear(align_clear), .rotate(rotate), .align_check(align_check), .flag_unlocked(flag_unlocked),
        .mark_clear(mark_clear), .mark_active(mark_active), .mark_count(mark_count), .flag_unseen(flag_unseen),
        .apply_delay(apply_delay), .latest(latest),
        .selected(selected), .write_trims(write_trims), .engine_trims(engine_trims),
        .write_coarse(write_coarse), .engine_coarse(engine_coarse),
        .write_coarse_flag(write_coarse_flag), .coarse_flag_value(coarse_flag_value),
        .write_offset_flags(write_offset_flags), .offset_flags_value(offset_flags_value),
        .cal(cal), .aligned(aligned)
    );

    // Wire slices, each hardened once and placed sixteen times
    logic [2*WIRES-1:0] offset_flags;
    logic [WIRES-1:0]   coarse_flags, window_flags, align_flags;
    logic [4*WIRES-1:0] rotation;
    logic [2*WIRES-1:0] word_delay;
    logic [7*WIRES-1:0] window_start;
    logic [8*WIRES-1:0] window_width;

    for (genvar w = 0; w < WIRES; w++) begin : wires
        armorlane_rx_wire slice (
            .ck4(ck4[w]), .demux_q(demux_q[8*w +: 8]),
            .delay_code(delay_code[7*w +: 7]), .trims(trims[12*w +: 12]), .coarse(coarse[5*w +: 5]),
            .ck250(ck250), .ck125(ck125),
            .reset_fifo(reset_fifo), .reset_byte(reset_byte), .reset_word(reset_word),
            .count_clear(count_clear), .count_enable(count_enable), .window_done(window_done),
            .sweeping(sweeping), .step(step),
            .load(load), .load_delay(load_delay[7*w +: 7]), .load_trims(load_trims[12*w +: 12]),
            .load_coarse(load_coarse[5*w +: 5]),
            .cal_start(cal_start), .sweep_clear(sweep_clear), .centre(centre),
            .align_clear(align_clear), .rotate(rotate), .align_check(align_check), .flag_unlocked(flag_unlocked),
            .mark_clear(mark_clear), .mark_active(mark_active), .mark_count(mark_count),
            .flag_unseen(flag_unseen), .apply_delay(apply_delay), .latest(latest),
            .selected(selected[w]), .write_trims(write_trims), .engine_trims(engine_trims),
            .write_coarse(write_coarse), .engine_coarse(engine_coarse),
            .write_coarse_flag(write_coarse_flag), .coarse_flag_value(coarse_flag_value),
            .write_offset_flags(write_offset_flags), .offset_flags_value(offset_flags_value),
            .rx_word(rx_data[16*w +: 16]), .ones_even(ones_even[7*w +: 7]), .ones_odd(ones_odd[7*w +: 7]),
            .arrived(arrived[w]), .locked(locked[w]), .seen(seen[w]), .marker(marker[w]),
            .arrival(arrival[2*w +: 2]), .rotation(rotation[4*w +: 4]), .word_delay(word_delay[2*w +: 2]),
            .window_start(window_start[7*w +: 7]), .window_width(window_width[8*w +: 8]),
            .offset_flags(offset_flags[2*w +: 2]), .coarse_flag(coarse_flags[w]), .window_flag(window_flags[w]),
            .align_flag(align_flags[w])
        );
    end

    // Received words are the slices' own registers; valid follows the aligned flag on the same word
    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) rx_valid <= 1'b0;
        else            rx_valid <= aligned;
    end

    // Clock detector, sequencer and registers on the APB clock
    logic        clock_present;
    logic [15:0] clock_edges;
    logic        start, skip_cal, skip_deskew, capture, busy, done, timed_out;
    logic [23:0] timeout_limit;
    logic [3:0]  state_code, timeout_state;

    armorlane_clock_detect clock_detect (
        .ck125(ck125), .reset_word(reset_word), .pclk(pclk), .reset_apb(reset_apb),
        .present(clock_present), .edge_count(clock_edges)
    );

    armorlane_rx_sequencer sequencer (
        .pclk(pclk), .reset(reset_apb),
        .start(start), .skip_cal(skip_cal), .skip_deskew(skip_deskew),
        .timeout_limit(timeout_limit), .clock_present(clock_present),
        .command(command), .request(request), .acknowledge(acknowledge_apb),
        .demux_reset(demux_reset), .framing_wanted(framing_wanted), .capture(capture),
        .state_code(state_code), .busy(busy), .done(done),
        .timed_out(timed_out), .timeout_state(timeout_state)
    );

    armorlane_rx_registers #(.WIRES(WIRES)) registers (
        .pclk(pclk), .reset(reset_apb),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
        .start(start), .skip_cal(skip_cal), .skip_deskew(skip_deskew),
        .timeout_limit(timeout_limit), .ctle(ctle), .delay_codes(load_delay), .trims(load_trims),
        .coarse(load_coarse),
        .state_code(state_code), .busy(busy), .done(done), .timed_out(timed_out),
        .timeout_state(timeout_state), .clock_present(clock_present), .clock_edges(clock_edges),
        .framing_wanted(framing_wanted), .capture(capture),
        .aligned(aligned_apb), .trained_delay(delay_code), .trained_trims(trims), .trained_coarse(coarse),
        .offset_flags(offset_flags), .coarse_flags(coarse_flags), .window_flags(window_flags),
        .align_flags(align_flags), .rotation(rotation), .word_delay(word_delay),
        .window_start(window_start), .window_width(window_width)
    );

endmodule
