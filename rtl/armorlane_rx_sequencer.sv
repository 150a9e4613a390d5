// Training sequencer
module armorlane_rx_sequencer #(
    parameter int RESET_CYCLES = 16,
    parameter int START_CYCLES = 32
) (
    input  logic        pclk,
    input  logic        reset,

    input  logic        start,
    input  logic        skip_cal,
    input  logic        skip_deskew,
    input  logic [23:0] timeout_limit,
    input  logic        clock_present,

    // Word-domain loops, acknowledge already synchronised
    output logic [2:0]  command,
    output logic        request,
    input  logic        acknowledge,

    output logic        demux_reset,
    output logic        framing_wanted,
    output logic        capture,
    output logic [3:0]  state_code,
    output logic        busy,
    output logic        done,
    output logic        timed_out,
    output logic [3:0]  timeout_state
);

    localparam logic [2:0] COMMAND_LOAD  = 3'd1;
    localparam logic [2:0] COMMAND_CAL   = 3'd2;
    localparam logic [2:0] COMMAND_SWEEP = 3'd3;
    localparam logic [2:0] COMMAND_ALIGN = 3'd4;

    typedef enum logic [3:0] {
        IDLE         = 4'd0,
        CLOCK        = 4'd1,
        RESET_HOLD   = 4'd2,
        RESET_WAIT   = 4'd3,
        LOAD         = 4'd4,
        CALIBRATE    = 4'd5,
        DESKEW       = 4'd6,
        REALIGN_HOLD = 4'd7,
        REALIGN_WAIT = 4'd8,
        ALIGN        = 4'd9,
        CAPTURE      = 4'd10,
        DONE         = 4'd11,
        FAILED       = 4'd12
    } state_t;

    state_t state;
    logic [23:0] waited;
    logic        issued;

    assign state_code = state;
    assign busy       = (state != IDLE) && (state != DONE) && (state != FAILED);

    // Command and next state of each waiting state
    logic [2:0] state_command;
    state_t     after_command;

    always_comb begin
        case (state)
            LOAD:      state_command = COMMAND_LOAD;
            CALIBRATE: state_command = COMMAND_CAL;
            DESKEW:    state_command = COMMAND_SWEEP;
            default:   state_command = COMMAND_ALIGN;
        endcase
        case (state)
            LOAD:      if (!skip_cal)         after_command = CALIBRATE;
                       else if (!skip_deskew) after_command = DESKEW;
                       else                   after_command = REALIGN_HOLD;
            CALIBRATE: if (!skip_deskew)      after_command = DESKEW;
                       else                   after_command = REALIGN_HOLD;
            DESKEW:    after_command = REALIGN_HOLD;
            default:   after_command = CAPTURE;
        endcase
    end

    always_ff @(posedge pclk or posedge reset) begin
        if (reset) begin
            state          <= IDLE;
            waited         <= '0;
            issued         <= 1'b0;
            command        <= '0;
            request        <= 1'b0;
            demux_reset    <= 1'b1;
            framing_wanted <= 1'b0;
            capture        <= 1'b0;
            done           <= 1'b0;
            timed_out      <= 1'b0;
            timeout_state  <= '0;
        end else begin
            capture <= 1'b0;
            waited  <= waited + 24'd1;

            // Time-out in every waiting state
            if (busy && waited >= timeout_limit) begin
                timed_out      <= 1'b1;
                timeout_state  <= state;
                demux_reset    <= 1'b1;
                framing_wanted <= 1'b0;
                state          <= FAILED;
            end else begin
                case (state)
                    IDLE, DONE, FAILED: if (start) begin
                        done           <= 1'b0;
                        timed_out      <= 1'b0;
                        timeout_state  <= '0;
                        framing_wanted <= 1'b0;
                        issued         <= 1'b0;
                        waited         <= '0;
                        state          <= CLOCK;
                    end

                    CLOCK: if (clock_present) begin
                        demux_reset <= 1'b1;
                        waited      <= '0;
                        state       <= RESET_HOLD;
                    end

                    // Dividers and FIFO pointers restart together
                    RESET_HOLD: if (waited >= 24'(RESET_CYCLES)) begin
                        demux_reset <= 1'b0;
                        waited      <= '0;
                        state       <= RESET_WAIT;
                    end

                    RESET_WAIT: if (waited >= 24'(START_CYCLES)) begin
                        waited <= '0;
                        state  <= LOAD;
                    end

                    // One command to the word domain, finished when acknowledged
                    LOAD, CALIBRATE, DESKEW, ALIGN: begin
                        if (!issued) begin
                            command <= state_command;
                            request <= ~request;
                            issued  <= 1'b1;
                        end else if (acknowledge == request) begin
                            issued <= 1'b0;
                            waited <= '0;
                            state  <= after_command;
                        end
                    end

                    // Codes are final: restart dividers and FIFOs, then ask for framing
                    REALIGN_HOLD: begin
                        demux_reset    <= 1'b1;
                        framing_wanted <= 1'b1;
                        if (waited >= 24'(RESET_CYCLES)) begin
                            demux_reset <= 1'b0;
                            waited      <= '0;
                            state       <= REALIGN_WAIT;
                        end
                    end

                    REALIGN_WAIT: if (waited >= 24'(START_CYCLES)) begin
                        waited <= '0;
                        state  <= ALIGN;
                    end

                    CAPTURE: begin
                        capture        <= 1'b1;
                        framing_wanted <= 1'b0;
                        done           <= 1'b1;
                        state          <= DONE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
