// -----------------------------------------------------------------------------
// band_search.sv  binary band search by FB counting
// -----------------------------------------------------------------------------

module band_search #(
    parameter int WINDOW = 256,       // REF cycles a count, and its target
    parameter int SETTLE = 16,        // REF cycles after a band change
    parameter int CW     = 14
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          run,
    input  logic [CW-1:0] fb_seen,
    output logic [3:0]    band,
    output logic          done
);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, FINISHED} phase_t;

    localparam int TW = $clog2(WINDOW);

    phase_t          phase;
    logic [TW-1:0]   timer;
    logic [2:0]      step;
    logic [3:0]      result, trial, best_band;
    logic [CW-1:0]   fb_start, fb_delta;
    logic [CW-1:0]   error, best_error;
    logic            fast_enough;

    // -------------------------------------------------------------------------
    // trial band
    // -------------------------------------------------------------------------
    // Five counts: four bits of the binary search, then the band it settled
    // on, which the search never counts when every trial is too slow.
    always_comb
        case (step)
            3'd0:    trial = result | 4'b1000;
            3'd1:    trial = result | 4'b0100;
            3'd2:    trial = result | 4'b0010;
            3'd3:    trial = result | 4'b0001;
            default: trial = result;
        endcase

    assign fb_delta    = fb_seen - fb_start;
    assign fast_enough = fb_delta >= CW'(WINDOW);
    assign error       = fast_enough ? fb_delta - CW'(WINDOW) : CW'(WINDOW) - fb_delta;

    // -------------------------------------------------------------------------
    // search
    // -------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            phase      <= IDLE;
            timer      <= '0;
            step       <= '0;
            result     <= '0;
            best_band  <= '0;
            best_error <= '1;
            fb_start   <= '0;
        end else if (!run) begin
            phase      <= IDLE;
        end else
            case (phase)
                IDLE: begin
                    step       <= '0;
                    result     <= '0;
                    best_error <= '1;
                    timer      <= '0;
                    phase      <= SETTLING;
                end

                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == TW'(SETTLE - 1)) begin
                        timer    <= '0;
                        fb_start <= fb_seen;
                        phase    <= COUNTING;
                    end
                end

                COUNTING: begin
                    timer <= timer + 1'b1;
                    if (timer == TW'(WINDOW - 1)) begin
                        timer <= '0;
                        if (error < best_error) begin
                            best_error <= error;
                            best_band  <= trial;
                        end
                        if (step < 3'd4 && fast_enough) result <= trial;
                        if (step == 3'd4) phase <= FINISHED;
                        else begin
                            step  <= step + 1'b1;
                            phase <= SETTLING;
                        end
                    end
                end

                default: ;
            endcase

    assign band = (phase == FINISHED) ? best_band : trial;
    assign done = (phase == FINISHED);

endmodule
