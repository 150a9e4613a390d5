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

    // Lanes
    logic [8*WIRES-1:0]  fifo_data;
    logic [16*WIRES-1:0] lane_words;
    logic [8*WIRES-1:0]  error_count;
    logic [7*WIRES-1:0]  ones_even, ones_odd;
    logic [WIRES-1:0]    framing_seen, marker_seen;
    logic [4*WIRES-1:0]  rotation;
    logic [2*WIRES-1:0]  word_delay;
    logic                count_clear, count_enable;

    for (genvar w = 0; w < WIRES; w++) begin : lanes
        armorlane_rx_fifo fifo (
            .ck4(ck4[w]), .q(demux_q[8*w +: 8]),
            .ck250(ck250), .reset(reset_fifo),
            .data(fifo_data[8*w +: 8]), .running()
        );
        armorlane_rx_lane lane (
            .ck250(ck250), .reset_byte(reset_byte), .byte_in(fifo_data[8*w +: 8]),
            .ck125(ck125), .reset_word(reset_word),
            .rotation(rotation[4*w +: 4]), .word_delay(word_delay[2*w +: 2]),
            .count_clear(count_clear), .count_enable(count_enable),
            .word_out(lane_words[16*w +: 16]), .error_count(error_count[8*w +: 8]),
            .ones_even(ones_even[7*w +: 7]), .ones_odd(ones_odd[7*w +: 7]),
            .framing_seen(framing_seen[w]), .marker_seen(marker_seen[w])
        );
    end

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

    // Loops in the word domain; command and load values hold still while a request is open
    logic [2*WIRES-1:0] offset_flags;
    logic [WIRES-1:0]   coarse_flags, window_flags, align_flags;
    logic [7*WIRES-1:0] window_start;
    logic [8*WIRES-1:0] window_width;

    armorlane_rx_train #(.WIRES(WIRES)) train (
        .clock(ck125), .reset(reset_word),
        .command(command), .request(request_word), .acknowledge(acknowledge),
        .load_delay(load_delay), .load_trims(load_trims), .load_coarse(load_coarse),
        .error_count(error_count), .ones_even(ones_even), .ones_odd(ones_odd),
        .framing_seen(framing_seen), .marker_seen(marker_seen),
        .count_clear(count_clear), .count_enable(count_enable),
        .delay_code(delay_code), .trims(trims), .coarse(coarse), .cal(cal),
        .rotation(rotation), .word_delay(word_delay), .aligned(aligned),
        .offset_flags(offset_flags), .coarse_flags(coarse_flags), .window_flags(window_flags),
        .align_flags(align_flags), .window_start(window_start), .window_width(window_width)
    );

    // Received bus
    always_ff @(posedge ck125 or posedge reset_word) begin
        if (reset_word) begin
            rx_data  <= '0;
            rx_valid <= 1'b0;
        end else begin
            rx_data  <= lane_words;
            rx_valid <= aligned;
        end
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
