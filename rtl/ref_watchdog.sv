// -----------------------------------------------------------------------------
// ref_watchdog.sv  REF loss detection from the /4 clock
// -----------------------------------------------------------------------------
// Both REF edges restart the silence timer, so at the 45-55 % duty the longest
// healthy gap is 22 ns. With the two synchroniser stages the trip lands about
// 1.5 REF periods (60 ns) after the last edge at every N once locked. The trip
// holds until the REF domain has seen it (ack) and REF is back, so a short REF
// burst cannot slip past the sequencer.

module ref_watchdog (
    input  logic       clk_div4,
    input  logic       rst_n,
    input  logic       ref_clock,
    input  logic [1:0] nsel,
    input  logic       ack,
    output logic       trip
);

    // -------------------------------------------------------------------------
    // synchronisers
    // -------------------------------------------------------------------------
    logic       ref_meta, ref_sync, ref_last, ref_edge;
    logic       ack_meta, ack_sync;
    logic [1:0] nsel_meta, nsel_sync;

    always_ff @(posedge clk_div4 or negedge rst_n)
        if (!rst_n) begin
            ref_meta  <= 1'b0;
            ref_sync  <= 1'b0;
            ref_last  <= 1'b0;
            ack_meta  <= 1'b0;
            ack_sync  <= 1'b0;
            nsel_meta <= 2'd2;
            nsel_sync <= 2'd2;
        end else begin
            ref_meta  <= ref_clock;
            ref_sync  <= ref_meta;
            ref_last  <= ref_sync;
            ack_meta  <= ack;
            ack_sync  <= ack_meta;
            nsel_meta <= nsel;
            nsel_sync <= nsel_meta;
        end

    assign ref_edge = ref_sync ^ ref_last;

    // -------------------------------------------------------------------------
    // trip length, 3N/8 cycles of /4 less the synchroniser
    // -------------------------------------------------------------------------
    logic [3:0] trip_cycles;

    always_comb
        case (nsel_sync)
            2'd0:    trip_cycles = 4'd6;
            2'd1:    trip_cycles = 4'd7;
            default: trip_cycles = 4'd9;
        endcase

    // -------------------------------------------------------------------------
    // silence timer and trip
    // -------------------------------------------------------------------------
    logic [3:0] silent;

    always_ff @(posedge clk_div4 or negedge rst_n)
        if (!rst_n) begin
            silent <= '0;
            trip   <= 1'b0;
        end else begin
            if (ref_edge)                  silent <= '0;
            else if (silent != trip_cycles) silent <= silent + 1'b1;

            if (!ref_edge && silent == trip_cycles) trip <= 1'b1;
            else if (ref_edge && ack_sync)          trip <= 1'b0;
        end

endmodule
