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
    input  logic [7*WIRES-1:0]    load_delay,
    input  logic [12*WIRES-1:0]   load_trims,
    input  logic [5*WIRES-1:0]    load_coarse,

    // Lane counters and word detectors
    input  logic [8*WIRES-1:0]    error_count,
    input  logic [7*WIRES-1:0]    ones_even,
    input  logic [7*WIRES-1:0]    ones_odd,
    input  logic [WIRES-1:0]      framing_seen,
    input  logic [WIRES-1:0]      marker_seen,
    output logic                  count_clear,
    output logic                  count_enable,

    // Codes to the analog, wire w: delay [7w+6:7w], even trim [12w+5:12w], odd trim [12w+11:12w+6],
    // rx_s2d coarse trim [5w+4:5w] in sign and magnitude (16 and up source, 15 and down sink)
    output logic [7*WIRES-1:0]    delay_code,
    output logic [12*WIRES-1:0]   trims,
    output logic [5*WIRES-1:0]    coarse,
    output logic                  cal,

    // Alignment of each lane
    output logic [4*WIRES-1:0]    rotation,
    output logic [2*WIRES-1:0]    word_delay,
    output logic                  aligned,

    // Results
    output logic [2*WIRES-1:0]    offset_flags,
    output logic [WIRES-1:0]      coarse_flags,
    output logic [WIRES-1:0]      window_flags,
    output logic [WIRES-1:0]      align_flags,
    output logic [7*WIRES-1:0]    window_start,
    output logic [8*WIRES-1:0]    window_width
);

    localparam logic [2:0] COMMAND_LOAD  = 3'd1;
    localparam logic [2:0] COMMAND_CAL   = 3'd2;
    localparam logic [2:0] COMMAND_SWEEP = 3'd3;
    localparam logic [2:0] COMMAND_ALIGN = 3'd4;
    localparam int SLICERS = 2 * WIRES;
    localparam int CAL_SETTLE_BITS = $clog2(CAL_SETTLE_WORDS + 1);
    localparam int WIRE_BITS = $clog2(WIRES);

    // The lanes' counters see a word two words after it was received (compare, count, add), so each window
    // settles two words longer and counts the same words as without the pipeline
    localparam int PIPELINE_WORDS = 2;
    localparam logic [7:0] SETTLE_TIMER = 8'(SETTLE_WORDS - 1 + PIPELINE_WORDS);

    // A coarse trial counts one word: 8 decisions of the slicer searched; the flag trial counts both slicers, 16
    localparam logic [6:0] COARSE_SLICER_HALF = 7'd4;
    localparam logic [4:0] COARSE_DECISIONS   = 5'd16;
    localparam logic [4:0] COARSE_QUARTER     = 5'd4;

    typedef enum logic [4:0] {
        IDLE, LOAD_WAIT,
        CAL_SETTLE, COARSE_TRIAL, COARSE_DECIDE, COARSE_NEXT, COARSE_CHECK, COARSE_FLAG,
        CAL_TRIAL, CAL_DECIDE, CHECK_TRIAL, CHECK_DECIDE, CAL_END,
        SWEEP_HOME, SWEEP_UPDATE, SWEEP_CENTRE, SWEEP_RAMP,
        ALIGN_ROTATE, ALIGN_CHECK, ALIGN_SWEPT, MARK_START, MARK_WAIT, MARK_COLLECT, MARK_DELAY,
        MEASURE_SETTLE, MEASURE_COUNT, FINISH
    } state_t;

    state_t state, return_state;
    logic [7:0] timer;
    logic [6:0] step;
    logic [1:0] attempt;
    logic [1:0] marker_count;
    logic       single_word;
    logic       coarse_odd;
    logic [CAL_SETTLE_BITS-1:0] cal_wait;

    logic [7*WIRES-1:0]   target;
    // One calibration engine, stepped over the wires: both slicers of wire cal_wire
    logic [WIRE_BITS-1:0] cal_wire;
    logic [11:0]          search_code, best_code, best_distance;
    logic [4:0]           coarse_code, coarse_even;
    logic [8*WIRES-1:0]   run_length;
    logic [7*WIRES-1:0]   run_start;
    logic [WIRES-1:0]     locked, seen, framing_before;
    logic [2*WIRES-1:0]   arrival;

    assign count_clear  = (state == MEASURE_SETTLE);
    assign count_enable = (state == MEASURE_COUNT);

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

    // Ones of the wire under calibration in the last window, even slicer low
    logic [13:0] wire_ones;
    logic [4:0]  both_ones;
    logic [6:0]  side_ones;
    logic [11:0] distance, check_codes;

    always_comb begin
        wire_ones = '0;
        for (int w = 0; w < WIRES; w++)
            if (cal_wire == WIRE_BITS'(w)) wire_ones = {ones_odd[7*w +: 7], ones_even[7*w +: 7]};
    end

    assign both_ones   = 5'(wire_ones[6:0] + wire_ones[13:7]);
    assign side_ones   = coarse_odd ? wire_ones[13:7] : wire_ones[6:0];
    assign distance    = {imbalance(wire_ones[13:7]), imbalance(wire_ones[6:0])};
    assign check_codes = {check_code(search_code[11:6], step), check_code(search_code[5:0], step)};

    // Direction of each code to its target, and every code there
    logic [WIRES-1:0] code_low, code_high;
    logic             all_arrived;
    always_comb begin
        for (int w = 0; w < WIRES; w++) begin
            code_low[w]  = delay_code[7*w +: 7] < target[7*w +: 7];
            code_high[w] = delay_code[7*w +: 7] > target[7*w +: 7];
        end
        all_arrived = ~|(code_low | code_high);
    end

    // The engine's codes for the wire under calibration
    logic [11:0] engine_trims;
    logic [4:0]  engine_coarse;
    logic        write_trims, write_coarse;
    always_comb begin
        engine_trims  = best_code;
        engine_coarse = coarse_code;
        write_trims   = 1'b0;
        write_coarse  = 1'b0;
        case (state)
            COARSE_TRIAL: begin
                engine_coarse = coarse_code | (5'd1 << step[2:0]);
                write_coarse  = 1'b1;
            end
            COARSE_CHECK: write_coarse = 1'b1;
            CAL_TRIAL: begin
                engine_trims = search_code | {2{6'd1 << step[2:0]}};
                write_trims  = 1'b1;
            end
            CHECK_TRIAL: begin
                engine_trims = check_codes;
                write_trims  = 1'b1;
            end
            CAL_END: write_trims = 1'b1;
            default: ;
        endcase
    end

    // Error-free run of each wire if the last window was clean, and the centre of its widest window
    logic [8*WIRES-1:0] run_next;
    logic [7*WIRES-1:0] start_next, centre;
    always_comb begin
        for (int w = 0; w < WIRES; w++) begin
            run_next[8*w +: 8]   = run_length[8*w +: 8] + 8'd1;
            start_next[7*w +: 7] = (run_length[8*w +: 8] == 8'd0) ? step : run_start[7*w +: 7];
            centre[7*w +: 7]     = window_start[7*w +: 7] + 7'((window_width[8*w +: 8] - 8'd1) >> 1);
        end
    end

    // Latest marker arrival
    logic [1:0] latest;
    always_comb begin
        latest = 2'd0;
        for (int w = 0; w < WIRES; w++)
            if (arrival[2*w +: 2] > latest) latest = arrival[2*w +: 2];
    end

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state         <= IDLE;
            return_state  <= IDLE;
            timer         <= '0;
            step          <= '0;
            attempt       <= '0;
            marker_count  <= '0;
            acknowledge   <= 1'b0;
            target        <= {WIRES{7'd64}};
            delay_code    <= {WIRES{7'd64}};
            trims         <= {SLICERS{6'd32}};
            coarse        <= {WIRES{5'd16}};
            cal           <= 1'b0;
            single_word   <= 1'b0;
            coarse_odd    <= 1'b0;
            cal_wait      <= '0;
            coarse_code   <= '0;
            coarse_even   <= '0;
            coarse_flags  <= '0;
            search_code   <= '0;
            best_code     <= '0;
            best_distance <= '0;
            run_length    <= '0;
            run_start     <= '0;
            cal_wire       <= '0;
            locked         <= '0;
            seen           <= '0;
            framing_before <= '0;
            arrival       <= '0;
            rotation      <= '0;
            word_delay    <= '0;
            aligned       <= 1'b0;
            offset_flags  <= '0;
            window_flags  <= '0;
            align_flags   <= '0;
            window_start  <= '0;
            window_width  <= '0;
        end else begin

            // Delay codes move one step per word clock
            for (int w = 0; w < WIRES; w++) begin
                if (code_low[w])       delay_code[7*w +: 7] <= delay_code[7*w +: 7] + 7'd1;
                else if (code_high[w]) delay_code[7*w +: 7] <= delay_code[7*w +: 7] - 7'd1;
            end

            // Codes of the wire under calibration
            for (int w = 0; w < WIRES; w++) begin
                if (write_trims && cal_wire == WIRE_BITS'(w))  trims[12*w +: 12] <= engine_trims;
                if (write_coarse && cal_wire == WIRE_BITS'(w)) coarse[5*w +: 5]  <= engine_coarse;
            end

            case (state)

                // Command start
                IDLE: if (request != acknowledge) begin
                    case (command)
                        COMMAND_LOAD: begin
                            target <= load_delay;
                            trims  <= load_trims;
                            coarse <= load_coarse;
                            state  <= LOAD_WAIT;
                        end
                        // The fine trims stay at no correction while the coarse search runs
                        COMMAND_CAL: begin
                            cal          <= 1'b1;
                            trims        <= {SLICERS{6'd32}};
                            cal_wire     <= '0;
                            search_code  <= '0;
                            coarse_code  <= '0;
                            coarse_odd   <= 1'b0;
                            offset_flags <= '0;
                            coarse_flags <= '0;
                            cal_wait     <= CAL_SETTLE_BITS'(CAL_SETTLE_WORDS - 1);
                            state        <= CAL_SETTLE;
                        end
                        COMMAND_SWEEP: begin
                            target       <= '0;
                            run_length   <= '0;
                            run_start    <= '0;
                            window_start <= '0;
                            window_width <= '0;
                            window_flags <= '0;
                            state        <= SWEEP_HOME;
                        end
                        COMMAND_ALIGN: begin
                            aligned     <= 1'b0;
                            locked      <= '0;
                            word_delay  <= '0;
                            align_flags <= '0;
                            attempt     <= '0;
                            step        <= '0;
                            state       <= ALIGN_ROTATE;
                        end
                        default: state <= FINISH;
                    endcase
                end

                LOAD_WAIT: if (all_arrived) state <= FINISH;

                // Window of SETTLE_WORDS then COUNT_WORDS counted words
                MEASURE_SETTLE: begin
                    if (timer == 8'd0) begin
                        timer <= single_word ? 8'd0 : 8'(COUNT_WORDS - 1);
                        state <= MEASURE_COUNT;
                    end else timer <= timer - 8'd1;
                end

                MEASURE_COUNT: begin
                    if (timer == 8'd0) state <= return_state;
                    else timer <= timer - 8'd1;
                end

                // Calibration low-pass settling
                CAL_SETTLE: begin
                    if (cal_wait == '0) begin
                        single_word <= 1'b1;
                        step        <= 7'd4;
                        state       <= COARSE_TRIAL;
                    end else cal_wait <= cal_wait - 1'b1;
                end

                // Two successive approximations of one wire's coarse code, one word a trial: the first on the even
                // slicer's decisions, then the second on the odd slicer's, one after the other
                COARSE_TRIAL: begin
                    timer        <= SETTLE_TIMER;
                    return_state <= COARSE_DECIDE;
                    state        <= MEASURE_SETTLE;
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
                    timer        <= SETTLE_TIMER;
                    return_state <= COARSE_FLAG;
                    state        <= MEASURE_SETTLE;
                end

                // A wire is out of the coarse range when three quarters of its decisions still lie on one side at an
                // end code; a wire balanced within the noise at an end code is not flagged
                COARSE_FLAG: begin
                    coarse_flags[cal_wire] <= (coarse_code == 5'd31 && both_ones <= COARSE_QUARTER)
                                              || (coarse_code == 5'd0
                                                  && both_ones >= COARSE_DECISIONS - COARSE_QUARTER);
                    single_word <= 1'b0;
                    step        <= 7'd5;
                    state       <= CAL_TRIAL;
                end

                // Successive approximation of both fine trims of the wire
                CAL_TRIAL: begin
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
                    for (int s = 0; s < 2; s++)
                        offset_flags[2*cal_wire + s] <= (best_code[6*s +: 6] == 6'd0 || best_code[6*s +: 6] == 6'd63)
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

                // Deskew: every code from 0 up, one step per word clock
                SWEEP_HOME: if (all_arrived) begin
                    step         <= '0;
                    timer        <= SETTLE_TIMER;
                    return_state <= SWEEP_UPDATE;
                    state        <= MEASURE_SETTLE;
                end

                SWEEP_UPDATE: begin
                    for (int w = 0; w < WIRES; w++) begin
                        if (error_count[8*w +: 8] == 8'd0) begin
                            run_length[8*w +: 8] <= run_next[8*w +: 8];
                            run_start[7*w +: 7]  <= start_next[7*w +: 7];
                            if (run_next[8*w +: 8] > window_width[8*w +: 8]) begin
                                window_width[8*w +: 8] <= run_next[8*w +: 8];
                                window_start[7*w +: 7] <= start_next[7*w +: 7];
                            end
                        end else run_length[8*w +: 8] <= '0;
                    end
                    if (step == 7'd127) state <= SWEEP_CENTRE;
                    else begin
                        step         <= step + 7'd1;
                        target       <= {WIRES{step + 7'd1}};
                        timer        <= SETTLE_TIMER;
                        return_state <= SWEEP_UPDATE;
                        state        <= MEASURE_SETTLE;
                    end
                end

                // Centre of the widest error-free window
                SWEEP_CENTRE: begin
                    for (int w = 0; w < WIRES; w++) begin
                        target[7*w +: 7] <= (window_width[8*w +: 8] == 8'd0) ? 7'd64 : centre[7*w +: 7];
                        window_flags[w]  <= (window_width[8*w +: 8] < 8'd4);
                    end
                    state <= SWEEP_RAMP;
                end

                SWEEP_RAMP: if (all_arrived) state <= FINISH;

                // Alignment: one rotation at a time on every wire not yet locked
                ALIGN_ROTATE: begin
                    for (int w = 0; w < WIRES; w++)
                        if (!locked[w]) rotation[4*w +: 4] <= step[3:0];
                    // The lanes register the rotated word, so framing shows a word later
                    timer <= 8'd2;
                    state <= ALIGN_CHECK;
                end

                // Framing in two words in a row, so that noise seldom passes for it
                ALIGN_CHECK: begin
                    framing_before <= framing_seen;
                    if (timer != 8'd0) timer <= timer - 8'd1;
                    else begin
                        locked <= locked | (framing_before & framing_seen);
                        if (step == 7'd15) state <= ALIGN_SWEPT;
                        else begin
                            step  <= step + 7'd1;
                            state <= ALIGN_ROTATE;
                        end
                    end
                end

                ALIGN_SWEPT: begin
                    step <= '0;
                    if (&locked) begin
                        attempt <= '0;
                        state   <= MARK_START;
                    end else if (attempt == 2'd3) begin
                        align_flags <= ~locked;
                        state       <= FINISH;
                    end else begin
                        // Sweeps count once framing has reached some wire; before that the
                        // sequencer's time-out ends the wait for the far transmitter
                        if (|locked) attempt <= attempt + 2'd1;
                        state <= ALIGN_ROTATE;
                    end
                end

                // Marker arrival on each wire, counted from the first
                MARK_START: begin
                    seen         <= '0;
                    arrival      <= '0;
                    marker_count <= 2'd1;
                    timer        <= 8'd255;
                    state        <= MARK_WAIT;
                end

                MARK_WAIT: begin
                    if (|marker_seen) begin
                        seen  <= marker_seen;
                        state <= MARK_COLLECT;
                    end else if (timer == 8'd0) begin
                        align_flags <= '1;
                        state       <= FINISH;
                    end else timer <= timer - 8'd1;
                end

                MARK_COLLECT: begin
                    for (int w = 0; w < WIRES; w++)
                        if (marker_seen[w] && !seen[w]) arrival[2*w +: 2] <= marker_count;
                    seen <= seen | marker_seen;
                    if (&(seen | marker_seen)) state <= MARK_DELAY;
                    else if (marker_count == 2'd3) begin
                        if (attempt == 2'd3) begin
                            align_flags <= ~(seen | marker_seen);
                            state       <= FINISH;
                        end else begin
                            attempt <= attempt + 2'd1;
                            state   <= MARK_START;
                        end
                    end else marker_count <= marker_count + 2'd1;
                end

                // Whole-word delays that line the markers up
                MARK_DELAY: begin
                    for (int w = 0; w < WIRES; w++)
                        word_delay[2*w +: 2] <= latest - arrival[2*w +: 2];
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
