// Offset, deskew and alignment loops
module armorlane_rx_train #(
    parameter int WIRES            = 16,
    parameter int SETTLE_WORDS     = 7,
    parameter int COUNT_WORDS      = 8,
    // Words for rx_s2d's calibration low-pass to settle: 8 time constants of 0.5 us at 8 ns a word
    parameter int CAL_SETTLE_WORDS = 512
) (
    input  logic                  clock,
    input  logic                  reset,

    // Command from the sequencer, request already synchronised
    input  logic [2:0]            command,
    input  logic                  request,
    output logic                  acknowledge,

    // From the wire slices
    input  logic [7*WIRES-1:0]    ones_even,
    input  logic [7*WIRES-1:0]    ones_odd,
    input  logic [WIRES-1:0]      arrived,
    input  logic [WIRES-1:0]      locked,
    input  logic [WIRES-1:0]      seen,
    input  logic [WIRES-1:0]      marker,
    input  logic [2*WIRES-1:0]    arrival,

    // Count window and deskew sweep, equal to the state's decode on the same word
    output logic                  count_clear,
    output logic                  count_enable,
    output logic                  window_done,
    output logic                  sweeping,
    output logic [6:0]            step,

    // Commands to every slice, a word after the state decided them
    output logic                  load,
    output logic                  cal_start,
    output logic                  sweep_clear,
    output logic                  centre,
    output logic                  align_clear,
    output logic                  rotate,
    output logic                  align_check,
    output logic                  flag_unlocked,
    output logic                  mark_clear,
    output logic                  mark_active,
    output logic [1:0]            mark_count,
    output logic                  flag_unseen,
    output logic                  apply_delay,
    output logic [1:0]            latest,

    // Writes of the offset engine to the slice of the wire under calibration
    output logic [WIRES-1:0]      selected,
    output logic                  write_trims,
    output logic [11:0]           engine_trims,
    output logic                  write_coarse,
    output logic [4:0]            engine_coarse,
    output logic                  write_coarse_flag,
    output logic                  coarse_flag_value,
    output logic                  write_offset_flags,
    output logic [1:0]            offset_flags_value,

    // rx_s2d in calibration, and the bus aligned
    output logic                  cal,
    output logic                  aligned
);

    localparam logic [2:0] COMMAND_LOAD  = 3'd1;
    localparam logic [2:0] COMMAND_CAL   = 3'd2;
    localparam logic [2:0] COMMAND_SWEEP = 3'd3;
    localparam logic [2:0] COMMAND_ALIGN = 3'd4;
    localparam int CAL_SETTLE_BITS = $clog2(CAL_SETTLE_WORDS + 1);
    localparam int WIRE_BITS = $clog2(WIRES);

    // The lanes' counters see a word two words after it was received (compare, count, add), so each window
    // settles two words longer and counts the same words as without the pipeline
    localparam int PIPELINE_WORDS = 2;
    localparam logic [7:0] SETTLE_TIMER = 8'(SETTLE_WORDS - 1 + PIPELINE_WORDS);

    // A slice's arrived flag follows a new target two words after the command that set it
    localparam logic [7:0] ARRIVAL_TIMER = 8'd2;

    // A coarse trial counts one word: 8 decisions of the slicer searched; the flag trial counts both slicers, 16
    localparam logic [6:0] COARSE_SLICER_HALF = 7'd4;
    localparam logic [4:0] COARSE_DECISIONS   = 5'd16;
    localparam logic [4:0] COARSE_QUARTER     = 5'd4;

    typedef enum logic [4:0] {
        IDLE, LOAD_WAIT,
        CAL_SETTLE, COARSE_TRIAL, COARSE_DECIDE, COARSE_NEXT, COARSE_CHECK, COARSE_FLAG,
        CAL_TRIAL, CAL_DECIDE, CHECK_TRIAL, CHECK_DECIDE, CAL_END,
        SWEEP_HOME, SWEEP_UPDATE, SWEEP_CENTRE, SWEEP_RAMP,
        ALIGN_ROTATE, ALIGN_CHECK, ALIGN_SETTLE, ALIGN_SWEPT, MARK_START, MARK_WAIT, MARK_COLLECT, MARK_DELAY,
        MARK_APPLY, MEASURE_SETTLE, MEASURE_COUNT, MEASURE_READ, FINISH
    } state_t;

    state_t state, return_state;
    logic [7:0] timer;
    logic [1:0] attempt;
    logic       single_word;
    logic       coarse_odd;
    logic [CAL_SETTLE_BITS-1:0] cal_wait;

    // One calibration engine, stepped over the wires: both slicers of wire cal_wire
    logic [WIRE_BITS-1:0] cal_wire;
    logic [11:0]          search_code, best_code, best_distance;
    logic [4:0]           coarse_code, coarse_even;

    // Distance of a ones count from half of the window
    function automatic logic [5:0] imbalance(input logic [6:0] ones);
        return (ones >= 7'd32) ? 6'(ones - 7'd32) : 6'(7'd32 - ones);
    endfunction

    // Midpoint of two coarse codes, rounded up
    function automatic logic [4:0] midpoint(input logic [4:0] first, input logic [4:0] second);
        return 5'((6'(first) + 6'(second) + 6'd1) >> 1);
    endfunction

    // Codes of the linear check: the search result, one below, one above
    function automatic logic [5:0] check_code(input logic [5:0] code, input logic [6:0] index);
        if (index == 7'd1) return (code == 6'd0) ? code : code - 6'd1;
        if (index == 7'd2) return (code == 6'd63) ? code : code + 6'd1;
        return code;
    endfunction

    // Ones of the wire under calibration, even slicer low, registered so that a decision starts from a flip-flop;
    // the window's read word gives the register the finished counts
    logic [13:0] selected_ones, wire_ones;
    logic [4:0]  both_ones;
    logic [6:0]  side_ones;
    logic [11:0] distance, check_codes;

    always_comb begin
        selected_ones = '0;
        for (int w = 0; w < WIRES; w++)
            if (cal_wire == WIRE_BITS'(w)) selected_ones = {ones_odd[7*w +: 7], ones_even[7*w +: 7]};
    end

    always_ff @(posedge clock or posedge reset) begin
        if (reset) wire_ones <= '0;
        else       wire_ones <= selected_ones;
    end

    assign both_ones   = 5'(wire_ones[6:0] + wire_ones[13:7]);
    assign side_ones   = coarse_odd ? wire_ones[13:7] : wire_ones[6:0];
    assign distance    = {imbalance(wire_ones[13:7]), imbalance(wire_ones[6:0])};
    assign check_codes = {check_code(search_code[11:6], step), check_code(search_code[5:0], step)};

    // Every slice at its target
    logic all_arrived;
    assign all_arrived = &arrived;

    // Latest marker arrival
    logic [1:0] latest_arrival;
    always_comb begin
        latest_arrival = 2'd0;
        for (int w = 0; w < WIRES; w++)
            if (arrival[2*w +: 2] > latest_arrival) latest_arrival = arrival[2*w +: 2];
    end

    // A window opens on the next word; the count controls below are registered from it so that each equals the
    // state's decode (MEASURE_SETTLE, MEASURE_COUNT, SWEEP_UPDATE) on the same word
    logic window_opens;
    assign window_opens = (state == COARSE_TRIAL) || (state == COARSE_CHECK) || (state == CAL_TRIAL)
                          || (state == CHECK_TRIAL) || (state == SWEEP_HOME && timer == 8'd0 && all_arrived)
                          || (state == SWEEP_UPDATE && step != 7'd127);

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            count_clear  <= 1'b0;
            count_enable <= 1'b0;
            window_done  <= 1'b0;
        end else begin
            count_clear  <= window_opens || (state == MEASURE_SETTLE && timer != 8'd0);
            count_enable <= (state == MEASURE_SETTLE && timer == 8'd0) || (state == MEASURE_COUNT && timer != 8'd0);
            window_done  <= (state == MEASURE_READ && return_state == SWEEP_UPDATE);
        end
    end

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state              <= IDLE;
            return_state       <= IDLE;
            timer              <= '0;
            step               <= '0;
            attempt            <= '0;
            acknowledge        <= 1'b0;
            cal                <= 1'b0;
            single_word        <= 1'b0;
            coarse_odd         <= 1'b0;
            cal_wait           <= '0;
            coarse_code        <= '0;
            coarse_even        <= '0;
            search_code        <= '0;
            best_code          <= '0;
            best_distance      <= '0;
            cal_wire           <= '0;
            sweeping           <= 1'b0;
            mark_active        <= 1'b0;
            mark_count         <= '0;
            aligned            <= 1'b0;
            load               <= 1'b0;
            cal_start          <= 1'b0;
            sweep_clear        <= 1'b0;
            centre             <= 1'b0;
            align_clear        <= 1'b0;
            rotate             <= 1'b0;
            align_check        <= 1'b0;
            flag_unlocked      <= 1'b0;
            mark_clear         <= 1'b0;
            flag_unseen        <= 1'b0;
            apply_delay        <= 1'b0;
            latest             <= '0;
            selected           <= '0;
            write_trims        <= 1'b0;
            engine_trims       <= '0;
            write_coarse       <= 1'b0;
            engine_coarse      <= '0;
            write_coarse_flag  <= 1'b0;
            coarse_flag_value  <= 1'b0;
            write_offset_flags <= 1'b0;
            offset_flags_value <= '0;
        end else begin

            // Commands last one word
            load               <= 1'b0;
            cal_start          <= 1'b0;
            sweep_clear        <= 1'b0;
            centre             <= 1'b0;
            align_clear        <= 1'b0;
            rotate             <= 1'b0;
            align_check        <= 1'b0;
            flag_unlocked      <= 1'b0;
            mark_clear         <= 1'b0;
            flag_unseen        <= 1'b0;
            apply_delay        <= 1'b0;
            write_trims        <= 1'b0;
            write_coarse       <= 1'b0;
            write_coarse_flag  <= 1'b0;
            write_offset_flags <= 1'b0;

            // The engine's wire, one-hot
            for (int w = 0; w < WIRES; w++) selected[w] <= (cal_wire == WIRE_BITS'(w));

            case (state)

                // Command start
                IDLE: if (request != acknowledge) begin
                    case (command)
                        COMMAND_LOAD: begin
                            load  <= 1'b1;
                            timer <= ARRIVAL_TIMER;
                            state <= LOAD_WAIT;
                        end
                        // The fine trims stay at no correction while the coarse search runs
                        COMMAND_CAL: begin
                            cal         <= 1'b1;
                            cal_start   <= 1'b1;
                            cal_wire    <= '0;
                            search_code <= '0;
                            coarse_code <= '0;
                            coarse_odd  <= 1'b0;
                            cal_wait    <= CAL_SETTLE_BITS'(CAL_SETTLE_WORDS - 1);
                            state       <= CAL_SETTLE;
                        end
                        COMMAND_SWEEP: begin
                            sweeping    <= 1'b1;
                            step        <= '0;
                            sweep_clear <= 1'b1;
                            timer       <= ARRIVAL_TIMER;
                            state       <= SWEEP_HOME;
                        end
                        COMMAND_ALIGN: begin
                            aligned     <= 1'b0;
                            align_clear <= 1'b1;
                            attempt     <= '0;
                            step        <= '0;
                            state       <= ALIGN_ROTATE;
                        end
                        default: state <= FINISH;
                    endcase
                end

                LOAD_WAIT: begin
                    if (timer != 8'd0) timer <= timer - 8'd1;
                    else if (all_arrived) state <= FINISH;
                end

                // Window of SETTLE_WORDS then COUNT_WORDS counted words, then a word to read the counts
                MEASURE_SETTLE: begin
                    if (timer == 8'd0) begin
                        timer <= single_word ? 8'd0 : 8'(COUNT_WORDS - 1);
                        state <= MEASURE_COUNT;
                    end else timer <= timer - 8'd1;
                end

                MEASURE_COUNT: begin
                    if (timer == 8'd0) state <= MEASURE_READ;
                    else timer <= timer - 8'd1;
                end

                MEASURE_READ: state <= return_state;

                // Calibration low-pass settling
                CAL_SETTLE: begin
                    if (cal_wait == '0) begin
                        single_word <= 1'b1;
                        step        <= 7'd4;
                        state       <= COARSE_TRIAL;
                    end else cal_wait <= cal_wait - 1'b1;
                end

                // Two successive approximations of one wire's coarse code, one word a trial: the first on the even
                // slicer's decisions, then the second on the odd slicer's, one after the other. A trial's code
                // reaches the slice a word after this state, inside the window's settling.
                COARSE_TRIAL: begin
                    write_coarse  <= 1'b1;
                    engine_coarse <= coarse_code | (5'd1 << step[2:0]);
                    timer         <= SETTLE_TIMER;
                    return_state  <= COARSE_DECIDE;
                    state         <= MEASURE_SETTLE;
                end

                COARSE_DECIDE: begin
                    // A higher coarse code raises the slicer input, so a trial bit stays only while ones are too few
                    if (side_ones < COARSE_SLICER_HALF) coarse_code <= coarse_code | (5'd1 << step[2:0]);
                    if (step == 7'd0) state <= COARSE_NEXT;
                    else begin
                        step  <= step - 7'd1;
                        state <= COARSE_TRIAL;
                    end
                end

                // A search balances one slicer only, so the wire takes the midpoint of its two slicers' codes and
                // each fine trim is left about half their difference. Codes 15 and 16 add the same, so across them
                // the midpoint of the codes lies from half a unit below to one unit above the midpoint of the units.
                COARSE_NEXT: begin
                    if (!coarse_odd) begin
                        coarse_even <= coarse_code;
                        coarse_code <= '0;
                        coarse_odd  <= 1'b1;
                        step        <= 7'd4;
                        state       <= COARSE_TRIAL;
                    end else begin
                        coarse_code <= midpoint(coarse_even, coarse_code);
                        state       <= COARSE_CHECK;
                    end
                end

                // One more short trial at the final code: code 0 was never tried by the searches, and code 31 only
                // says that the ones were too few, not by how much
                COARSE_CHECK: begin
                    write_coarse  <= 1'b1;
                    engine_coarse <= coarse_code;
                    timer         <= SETTLE_TIMER;
                    return_state  <= COARSE_FLAG;
                    state         <= MEASURE_SETTLE;
                end

                // A wire is out of the coarse range when three quarters of its decisions still lie on one side at an
                // end code; a wire balanced within the noise at an end code is not flagged
                COARSE_FLAG: begin
                    write_coarse_flag <= 1'b1;
                    coarse_flag_value <= (coarse_code == 5'd31 && both_ones <= COARSE_QUARTER)
                                         || (coarse_code == 5'd0 && both_ones >= COARSE_DECISIONS - COARSE_QUARTER);
                    single_word <= 1'b0;
                    step        <= 7'd5;
                    state       <= CAL_TRIAL;
                end

                // Successive approximation of both fine trims of the wire
                CAL_TRIAL: begin
                    write_trims  <= 1'b1;
                    engine_trims <= search_code | {2{6'd1 << step[2:0]}};
                    timer        <= SETTLE_TIMER;
                    return_state <= CAL_DECIDE;
                    state        <= MEASURE_SETTLE;
                end

                CAL_DECIDE: begin
                    // A higher trim code lowers the threshold, so a trial bit stays only while ones are too few
                    for (int s = 0; s < 2; s++)
                        if (wire_ones[7*s +: 7] < 7'd32)
                            search_code[6*s +: 6] <= search_code[6*s +: 6] | (6'd1 << step[2:0]);
                    if (step == 7'd0) state <= CHECK_TRIAL;
                    else begin
                        step  <= step - 7'd1;
                        state <= CAL_TRIAL;
                    end
                end

                // Linear check of the neighbouring codes, for the step between 31 and 32
                CHECK_TRIAL: begin
                    write_trims  <= 1'b1;
                    engine_trims <= check_codes;
                    timer        <= SETTLE_TIMER;
                    return_state <= CHECK_DECIDE;
                    state        <= MEASURE_SETTLE;
                end

                CHECK_DECIDE: begin
                    for (int s = 0; s < 2; s++) begin
                        if (step == 7'd0 || distance[6*s +: 6] < best_distance[6*s +: 6]) begin
                            best_code[6*s +: 6]     <= check_codes[6*s +: 6];
                            best_distance[6*s +: 6] <= distance[6*s +: 6];
                        end
                    end
                    if (step == 7'd2) state <= CAL_END;
                    else begin
                        step  <= step + 7'd1;
                        state <= CHECK_TRIAL;
                    end
                end

                // A slicer still unbalanced at an end code is out of range; then the next wire, or the end
                CAL_END: begin
                    write_trims        <= 1'b1;
                    engine_trims       <= best_code;
                    write_offset_flags <= 1'b1;
                    for (int s = 0; s < 2; s++)
                        offset_flags_value[s] <= (best_code[6*s +: 6] == 6'd0 || best_code[6*s +: 6] == 6'd63)
                                                 && best_distance[6*s +: 6] > 6'd16;
                    if (cal_wire == WIRE_BITS'(WIRES - 1)) begin
                        cal   <= 1'b0;
                        state <= FINISH;
                    end else begin
                        cal_wire    <= cal_wire + 1'b1;
                        search_code <= '0;
                        coarse_code <= '0;
                        coarse_odd  <= 1'b0;
                        single_word <= 1'b1;
                        step        <= 7'd4;
                        state       <= COARSE_TRIAL;
                    end
                end

                // Deskew: every code from 0 up, one step per word clock; the slices follow step while sweeping
                SWEEP_HOME: begin
                    if (timer != 8'd0) timer <= timer - 8'd1;
                    else if (all_arrived) begin
                        timer        <= SETTLE_TIMER;
                        return_state <= SWEEP_UPDATE;
                        state        <= MEASURE_SETTLE;
                    end
                end

                // Each slice takes its window's count on this word (window_done)
                SWEEP_UPDATE: begin
                    if (step == 7'd127) state <= SWEEP_CENTRE;
                    else begin
                        step         <= step + 7'd1;
                        timer        <= SETTLE_TIMER;
                        return_state <= SWEEP_UPDATE;
                        state        <= MEASURE_SETTLE;
                    end
                end

                // Centre of the widest error-free window; the slices leave the sweep's code a word after taking it
                SWEEP_CENTRE: begin
                    centre <= 1'b1;
                    timer  <= ARRIVAL_TIMER;
                    state  <= SWEEP_RAMP;
                end

                SWEEP_RAMP: begin
                    sweeping <= 1'b0;
                    if (timer != 8'd0) timer <= timer - 8'd1;
                    else if (all_arrived) state <= FINISH;
                end

                // Alignment: one rotation at a time on every wire not yet locked
                ALIGN_ROTATE: begin
                    rotate <= 1'b1;
                    // The lanes register the rotated word, so framing shows a word later
                    timer <= 8'd2;
                    state <= ALIGN_CHECK;
                end

                // Framing in two words in a row, so that noise seldom passes for it
                ALIGN_CHECK: begin
                    if (timer != 8'd0) timer <= timer - 8'd1;
                    else begin
                        align_check <= 1'b1;
                        if (step == 7'd15) state <= ALIGN_SETTLE;
                        else begin
                            step  <= step + 7'd1;
                            state <= ALIGN_ROTATE;
                        end
                    end
                end

                // The last check reaches the slices' locked flags a word later
                ALIGN_SETTLE: state <= ALIGN_SWEPT;

                ALIGN_SWEPT: begin
                    step <= '0;
                    if (&locked) begin
                        attempt <= '0;
                        state   <= MARK_START;
                    end else if (attempt == 2'd3) begin
                        flag_unlocked <= 1'b1;
                        state         <= FINISH;
                    end else begin
                        // Sweeps count once framing has reached some wire; before that the
                        // sequencer's time-out ends the wait for the far transmitter
                        if (|locked) attempt <= attempt + 2'd1;
                        state <= ALIGN_ROTATE;
                    end
                end

                // Marker arrival on each wire, counted from the first; the slices take each arrival themselves
                MARK_START: begin
                    mark_clear  <= 1'b1;
                    mark_active <= 1'b1;
                    mark_count  <= 2'd0;
                    timer       <= 8'd255;
                    state       <= MARK_WAIT;
                end

                MARK_WAIT: begin
                    if (|marker) begin
                        mark_count <= 2'd1;
                        state      <= MARK_COLLECT;
                    end else if (timer == 8'd0) begin
                        mark_active <= 1'b0;
                        flag_unseen <= 1'b1;
                        state       <= FINISH;
                    end else timer <= timer - 8'd1;
                end

                MARK_COLLECT: begin
                    if (&(seen | marker)) begin
                        mark_active <= 1'b0;
                        state       <= MARK_DELAY;
                    end else if (mark_count == 2'd3) begin
                        mark_active <= 1'b0;
                        if (attempt == 2'd3) begin
                            flag_unseen <= 1'b1;
                            state       <= FINISH;
                        end else begin
                            attempt <= attempt + 2'd1;
                            state   <= MARK_START;
                        end
                    end else mark_count <= mark_count + 2'd1;
                end

                // Whole-word delays that line the markers up, then the bus is aligned once they apply
                MARK_DELAY: begin
                    apply_delay <= 1'b1;
                    latest      <= latest_arrival;
                    state       <= MARK_APPLY;
                end

                MARK_APPLY: begin
                    aligned <= 1'b1;
                    state   <= FINISH;
                end

                FINISH: begin
                    acknowledge <= request;
                    state       <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
