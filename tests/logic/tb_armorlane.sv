// Logic bench top
`timescale 1ns / 1ps
module tb_armorlane;

    localparam int WIRES = 16;

    // Set by the cocotb bench
    logic                 reset_n;  // unknown until the bench asserts reset
    logic                 forward_clock = 1'b0;
    logic [8*WIRES-1:0]   feed = '0;
    logic [16*WIRES-1:0]  tx_data = '0;
    logic [13*WIRES-1:0]  phase_ps = '0;
    logic [15:0]          code_step_fs = 16'd7000;

    logic        rx_psel = 1'b0, rx_penable = 1'b0, rx_pwrite = 1'b0;
    logic [11:0] rx_paddr = '0;
    logic [31:0] rx_pwdata = '0;
    logic        tx_psel = 1'b0, tx_penable = 1'b0, tx_pwrite = 1'b0;
    logic [11:0] tx_paddr = '0;
    logic [31:0] tx_pwdata = '0;

    // Free-running APB clock, 50 MHz
    logic pclk = 1'b0;
    always #10 pclk = ~pclk;

    // Forwarded clock after the dividers, both ends on the same source
    logic ck250 = 1'b0, ck125 = 1'b0;
    always begin
        #2;
        if (forward_clock) begin
            ck250 = ~ck250;
            if (ck250) ck125 = ~ck125;
        end
    end

    // Ends
    logic [31:0]          rx_prdata, tx_prdata;
    logic                 rx_pready, rx_pslverr, tx_pready, tx_pslverr;
    logic [8*WIRES-1:0]   tx_bytes, demux_q;
    logic [WIRES-1:0]     ck4;
    logic [7*WIRES-1:0]   delay_code;
    logic [12*WIRES-1:0]  trims;
    logic [5*WIRES-1:0]   coarse;
    logic                 cal, demux_reset, rx_valid, framing_wanted;
    logic [2:0]           ctle;
    logic [16*WIRES-1:0]  rx_data;

    armorlane_tx tx (
        .pclk(pclk), .reset_n(reset_n), .psel(tx_psel), .penable(tx_penable), .pwrite(tx_pwrite),
        .paddr(tx_paddr), .pwdata(tx_pwdata), .prdata(tx_prdata), .pready(tx_pready), .pslverr(tx_pslverr),
        .ck125(ck125), .ck250(ck250), .tx_data(tx_data), .tx_bytes(tx_bytes)
    );

    armorlane_rx rx (
        .pclk(pclk), .reset_n(reset_n), .psel(rx_psel), .penable(rx_penable), .pwrite(rx_pwrite),
        .paddr(rx_paddr), .pwdata(rx_pwdata), .prdata(rx_prdata), .pready(rx_pready), .pslverr(rx_pslverr),
        .ck250(ck250), .ck125(ck125), .ck4(ck4), .demux_q(demux_q),
        .delay_code(delay_code), .trims(trims), .coarse(coarse), .cal(cal), .ctle(ctle), .demux_reset(demux_reset),
        .rx_data(rx_data), .rx_valid(rx_valid), .framing_wanted(framing_wanted)
    );

    // Reads too close to a write, counted over all wires
    integer crossing_violations = 0;

    // The model's word of the last cycle, taken mid-cycle after the bench wrote it
    logic [8*WIRES-1:0] feed_held = '0;
    always @(negedge ck250) feed_held = feed;

    // Each demux: ck4 at the wire's phase plus its delay code, q changing 100 ps after ck4 rises,
    // ck4 stopped while the dividers are held in reset
    for (genvar w = 0; w < WIRES; w++) begin : demux
        real    delay_ns;
        logic   ck4_running = 1'b0;
        logic [7:0] q = '0;

        always @(posedge ck250) begin
            delay_ns = phase_ps[13*w +: 13] * 0.001 + delay_code[7*w +: 7] * code_step_fs * 1.0e-6;
            ck4_running <= #(delay_ns) 1'b1;
            ck4_running <= #(delay_ns + 2.0) 1'b0;
            q <= #(delay_ns + 0.1) feed_held[8*w +: 8];
        end

        assign ck4[w] = ck4_running & ~demux_reset;
        assign demux_q[8*w +: 8] = q;

        // FIFO crossing: an entry read on ck250 must have been written at least 1 ns before,
        // which an RTL simulation with no setup time would not notice otherwise
        real written_at [4];
        always @(negedge ck4[w])
            if (!rx.wires[w].slice.fifo.reset_write) written_at[rx.wires[w].slice.fifo.write_index] = $realtime;
        always @(posedge ck250)
            if (rx.wires[w].slice.fifo.running && $realtime - written_at[rx.wires[w].slice.fifo.read_index] < 1.0)
                crossing_violations = crossing_violations + 1;
    end

endmodule
