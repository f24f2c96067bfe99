// -----------------------------------------------------------------------------
// lock_detect.sv  lock and loss-of-lock detection
// -----------------------------------------------------------------------------
// FB's count comes from the top's fb_count, whose Gray hand-over can be off
// by one count; the +/-1 tolerance of a good window absorbs it.

module lock_detect #(
    parameter int WINDOW      = 64,   // REF cycles a window
    parameter int LOCK_GOOD   = 4,    // good windows in a row to lock
    parameter int LOSS_BAD    = 2,    // bad windows in a row to unlock
    parameter int CW          = 8     // FB count width
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          clear_n,    // reset or REF lost, released on REF
    input  logic [CW-1:0] fb_seen,    // FB edges, REF domain
    input  logic          loop_closed, // CP_EN and not VC_FORCE, TRIM_SHORT
    output logic          locked
);

    // -------------------------------------------------------------------------
    // windows of REF cycles
    // -------------------------------------------------------------------------
    localparam int RW = $clog2(WINDOW);

    logic [RW-1:0]             ref_count;
    logic [CW-1:0]             fb_start;
    logic [CW-1:0]             fb_delta;
    logic                      window_end, good, bad;

    assign window_end = (ref_count == RW'(WINDOW - 1));
    assign fb_delta   = fb_seen - fb_start - CW'(WINDOW);
    assign good       = (fb_delta == '0) || (fb_delta == CW'(1)) || (fb_delta == '1);
    assign bad        = !good;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            ref_count <= '0;
            fb_start  <= '0;
        end else begin
            ref_count <= ref_count + 1'b1;
            if (window_end) fb_start <= fb_seen;
        end

    // -------------------------------------------------------------------------
    // lock decision
    // -------------------------------------------------------------------------
    logic [2:0] good_run, bad_run;

    always_ff @(posedge clk_ref or negedge clear_n)
        if (!clear_n) begin
            good_run <= '0;
            bad_run  <= '0;
            locked   <= 1'b0;
        end else if (!loop_closed) begin
            good_run <= '0;
            bad_run  <= '0;
            locked   <= 1'b0;
        end else if (window_end) begin
            good_run <= good ? ((good_run < 3'(LOCK_GOOD)) ? good_run + 1'b1 : good_run) : '0;
            bad_run  <= bad  ? ((bad_run  < 3'(LOSS_BAD))  ? bad_run  + 1'b1 : bad_run)  : '0;
            if (good && good_run + 1'b1 >= 3'(LOCK_GOOD)) locked <= 1'b1;
            else if (bad && bad_run + 1'b1 >= 3'(LOSS_BAD)) locked <= 1'b0;
        end

endmodule
