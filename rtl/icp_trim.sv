// -----------------------------------------------------------------------------
// icp_trim.sv  pump current trim from two FB counts
// -----------------------------------------------------------------------------

`include "icp_trim_target.svh"

module icp_trim #(
    parameter int FORCE_CYCLES = 8,     // k, REF periods of forced current
    parameter int WAIT_CYCLES  = 16,
    parameter int COUNT_CYCLES = 4096,  // M
    parameter int DC_TARGET    = `ICP_TRIM_DC_TARGET,  // counts, see below
    parameter int PASSES       = 2,
    parameter int CODE_MIN     = 16,
    parameter int CODE_MAX     = 127,
    parameter int CW           = 14
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          run,
    input  logic [6:0]    code_default,
    input  logic [CW-1:0] fb_seen,
    output logic          force_up,
    output logic          force_dn,
    output logic [6:0]    test_code,
    output logic [6:0]    code,
    output logic [CW-1:0] count_low,
    output logic [CW-1:0] count_high,
    output logic          fail,
    output logic          done
);

    // With TRIM_SHORT the forced charge lands on C_trim, so a pump that puts the
    // loop's unity gain at 800 kHz gives DC_TARGET = M k Icp |Kvco| / (N fref^2 C_trim)
    // counts, with Icp from the sampled loop of C1, C2, Csc and alpha (model/pll.py,
    // dc_target_for, on the tt measurements); the capacitors' and the unit current's
    // spread cancel.
    typedef enum logic [3:0] {
        IDLE, DOWN_HALF, WAIT_LOW, COUNT_LOW, UP_FULL, WAIT_HIGH, COUNT_HIGH,
        DOWN_BACK, DIVIDE, JUDGE, FINISHED
    } phase_t;

    localparam int TW = $clog2(COUNT_CYCLES + 1);
    localparam int NW = 18;                       // dividend bits
    localparam int DW = CW + 2;                   // divisor bits

    phase_t          phase;
    logic [TW-1:0]   timer;
    logic [1:0]      pass;
    logic [CW-1:0]   fb_start, fb_delta;
    logic [CW:0]     difference;
    logic            difference_bad;
    logic [NW-1:0]   quotient;
    logic [DW-1:0]   remainder;
    logic [DW:0]     shifted;
    logic [DW-1:0]   divisor;
    logic [4:0]      bit_count;
    logic            code_bad;

    assign fb_delta       = fb_seen - fb_start;
    assign difference     = {1'b0, count_high} - {1'b0, count_low};
    assign difference_bad = difference[CW] || (difference == '0);
    assign shifted        = {remainder, quotient[NW-1]};
    assign code_bad       = (quotient < NW'(CODE_MIN)) || (quotient > NW'(CODE_MAX));

    // -------------------------------------------------------------------------
    // passes
    // -------------------------------------------------------------------------
    // DN raises VCTRL and lowers f, so count_low is taken half a swing above
    // the start and count_high half a swing below it; each pass ends where it
    // began. The forcing outputs are registered with the phase they belong to.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            phase      <= IDLE;
            timer      <= '0;
            pass       <= '0;
            fb_start   <= '0;
            count_low  <= '0;
            count_high <= '0;
            test_code  <= '0;
            code       <= '0;
            quotient   <= '0;
            remainder  <= '0;
            divisor    <= '0;
            bit_count  <= '0;
            fail       <= 1'b0;
            force_up   <= 1'b0;
            force_dn   <= 1'b0;
        end else if (!run) begin
            phase      <= IDLE;
            force_up   <= 1'b0;
            force_dn   <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            case (phase)
                IDLE: begin
                    pass      <= '0;
                    test_code <= code_default;
                    code      <= code_default;
                    fail      <= 1'b0;
                    timer     <= '0;
                    force_dn  <= 1'b1;
                    phase     <= DOWN_HALF;
                end

                DOWN_HALF: if (timer == TW'(FORCE_CYCLES / 2 - 1)) begin
                    timer    <= '0;
                    force_dn <= 1'b0;
                    phase    <= WAIT_LOW;
                end

                WAIT_LOW: if (timer == TW'(WAIT_CYCLES - 1)) begin
                    timer    <= '0;
                    fb_start <= fb_seen;
                    phase    <= COUNT_LOW;
                end

                COUNT_LOW: if (timer == TW'(COUNT_CYCLES - 1)) begin
                    timer     <= '0;
                    count_low <= fb_delta;
                    force_up  <= 1'b1;
                    phase     <= UP_FULL;
                end

                UP_FULL: if (timer == TW'(FORCE_CYCLES - 1)) begin
                    timer    <= '0;
                    force_up <= 1'b0;
                    phase    <= WAIT_HIGH;
                end

                WAIT_HIGH: if (timer == TW'(WAIT_CYCLES - 1)) begin
                    timer    <= '0;
                    fb_start <= fb_seen;
                    phase    <= COUNT_HIGH;
                end

                COUNT_HIGH: if (timer == TW'(COUNT_CYCLES - 1)) begin
                    timer      <= '0;
                    count_high <= fb_delta;
                    force_dn   <= 1'b1;
                    phase      <= DOWN_BACK;
                end

                // rounded quotient (2 code DC_TARGET + dc) / (2 dc)
                DOWN_BACK: if (timer == TW'(FORCE_CYCLES / 2 - 1)) begin
                    force_dn  <= 1'b0;
                    quotient  <= NW'(2 * DC_TARGET) * NW'(test_code) + NW'(difference);
                    divisor   <= {1'b0, difference[CW-1:0], 1'b0};
                    remainder <= '0;
                    bit_count <= '0;
                    if (difference_bad) phase <= JUDGE;
                    else                phase <= DIVIDE;
                end

                DIVIDE: begin
                    bit_count <= bit_count + 1'b1;
                    if (shifted >= {1'b0, divisor}) begin
                        remainder <= DW'(shifted - {1'b0, divisor});
                        quotient  <= {quotient[NW-2:0], 1'b1};
                    end else begin
                        remainder <= DW'(shifted);
                        quotient  <= {quotient[NW-2:0], 1'b0};
                    end
                    if (bit_count == 5'(NW - 1)) phase <= JUDGE;
                end

                JUDGE: begin
                    timer <= '0;
                    if (difference_bad || code_bad) begin
                        fail  <= 1'b1;
                        code  <= code_default;
                        phase <= FINISHED;
                    end else if (pass == 2'(PASSES - 1)) begin
                        code  <= quotient[6:0];
                        phase <= FINISHED;
                    end else begin
                        pass      <= pass + 1'b1;
                        test_code <= quotient[6:0];
                        force_dn  <= 1'b1;
                        phase     <= DOWN_HALF;
                    end
                end

                default: ;
            endcase
        end

    assign done = (phase == FINISHED);

endmodule
