// -----------------------------------------------------------------------------
// pll_seq.sv  start-up, calibration and relock sequencer
// -----------------------------------------------------------------------------

module pll_seq #(
    parameter int BIAS_CYCLES      = 512,   // the ring's tail filter settles in ~16 us
    parameter int PRECHARGE_CYCLES = 16,
    parameter int LOCK_TIMEOUT     = 2048,
    parameter int MONITOR_HOLD     = 64,    // monitor cycles in a row that count in LOCKED
    parameter int FB_SILENT        = 2,     // REF cycles without FB that mean FB is lost
    parameter int FB_BACK          = 16,    // REF cycles of FB before leaving FB_LOST
    parameter int TRIM_ATTEMPTS    = 3,
    parameter int CW               = 14
) (
    input  logic          clk_ref,
    input  logic          rst_n,

    // monitors, asynchronous
    input  logic          trip,
    input  logic          vc_low,
    input  logic          vc_high,

    // REF-domain status
    input  logic [CW-1:0] fb_seen,
    input  logic          lock_seen,
    input  logic          search_done,
    input  logic [3:0]    search_band,
    input  logic          trim_done,
    input  logic          trim_fail,
    input  logic [6:0]    trim_code,

    // settings
    input  logic          trim_enable,
    input  logic          auto_relock,
    input  logic          band_override,
    input  logic [3:0]    band_setting,
    input  logic          code_override,
    input  logic [6:0]    code_setting,
    input  logic          restart_full,
    input  logic          restart_precharge,

    // controls
    output logic [3:0]    state,
    output logic          search_run,
    output logic          trim_run,
    output logic          cp_en,
    output logic          vc_force,
    output logic          trim_short,
    output logic          div_hold,
    output logic          tail_hold,
    output logic          apply,
    output logic          watchdog_ack,
    output logic          trip_seen,
    output logic [3:0]    band,
    output logic [6:0]    code,
    output logic          calibration_fail,
    output logic          vc_low_seen,
    output logic          vc_high_seen
);

    localparam logic [3:0] BIAS_WAIT   = 4'd0,
                           PRECHARGE   = 4'd1,
                           BAND_SEARCH = 4'd2,
                           TRIM        = 4'd3,
                           CLOSE       = 4'd4,
                           LOCK_WAIT   = 4'd5,
                           LOCKED      = 4'd6,
                           REF_LOST    = 4'd7,
                           FB_LOST     = 4'd8,
                           FAILED      = 4'd9;

    localparam int TW = 12;

    // -------------------------------------------------------------------------
    // synchronisers
    // -------------------------------------------------------------------------
    logic [1:0] trip_pipe, low_pipe, high_pipe;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            trip_pipe <= '0;
            low_pipe  <= '0;
            high_pipe <= '0;
        end else begin
            trip_pipe <= {trip_pipe[0], trip};
            low_pipe  <= {low_pipe[0], vc_low};
            high_pipe <= {high_pipe[0], vc_high};
        end

    assign trip_seen    = trip_pipe[1];
    assign vc_low_seen  = low_pipe[1];
    assign vc_high_seen = high_pipe[1];

    // -------------------------------------------------------------------------
    // FB activity
    // -------------------------------------------------------------------------
    logic [CW-1:0] fb_last;
    logic [4:0]    fb_idle, fb_busy;
    logic          fb_moved;

    assign fb_moved = (fb_seen != fb_last);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            fb_last <= '0;
            fb_idle <= '0;
            fb_busy <= '0;
        end else begin
            fb_last <= fb_seen;
            fb_idle <= fb_moved ? '0 : (fb_idle == 5'(FB_SILENT)) ? fb_idle : fb_idle + 1'b1;
            fb_busy <= !fb_moved ? '0 : (fb_busy == 5'(FB_BACK))  ? fb_busy : fb_busy + 1'b1;
        end

    // -------------------------------------------------------------------------
    // window monitor in LOCKED
    // -------------------------------------------------------------------------
    logic [6:0] low_run, high_run;
    logic       low_held, high_held;

    assign low_held  = (low_run  == 7'(MONITOR_HOLD));
    assign high_held = (high_run == 7'(MONITOR_HOLD));

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            low_run  <= '0;
            high_run <= '0;
        end else if (state != LOCKED) begin
            low_run  <= '0;
            high_run <= '0;
        end else begin
            low_run  <= !vc_low_seen  ? '0 : low_held  ? low_run  : low_run  + 1'b1;
            high_run <= !vc_high_seen ? '0 : high_held ? high_run : high_run + 1'b1;
        end

    // -------------------------------------------------------------------------
    // state
    // -------------------------------------------------------------------------
    logic [TW-1:0] timer;
    logic [1:0]    attempts;
    logic          band_stepped, resumable, restarting;
    logic [3:0]    next;

    // VCTRL low asks for more frequency, so a faster band (lower code)
    function automatic logic [3:0] stepped(input logic [3:0] from, input logic faster);
        if (faster) return (from == 4'd0)  ? from : from - 4'd1;
        else        return (from == 4'd15) ? from : from + 4'd1;
    endfunction

    always_comb begin
        next = state;
        case (state)
            BIAS_WAIT:   if (timer == TW'(BIAS_CYCLES - 1))      next = PRECHARGE;
            PRECHARGE:   if (timer == TW'(PRECHARGE_CYCLES - 1))
                             next = (band_override || band_stepped) ?
                                    (trim_enable && !code_override ? TRIM : CLOSE) : BAND_SEARCH;
            BAND_SEARCH: if (search_done)
                             next = (trim_enable && !code_override) ? TRIM : CLOSE;
            TRIM:        if (trim_done)
                             next = !trim_fail ? CLOSE :
                                    (attempts == 2'(TRIM_ATTEMPTS - 1)) ? FAILED : PRECHARGE;
            CLOSE:       next = LOCK_WAIT;
            LOCK_WAIT:   if (fb_idle == 5'(FB_SILENT))            next = FB_LOST;
                         else if (lock_seen)                      next = LOCKED;
                         else if (timer == TW'(LOCK_TIMEOUT - 1) && auto_relock)
                                                                  next = PRECHARGE;
            LOCKED:      if (fb_idle == 5'(FB_SILENT))            next = FB_LOST;
                         else if ((low_held || high_held) && auto_relock)
                                                                  next = PRECHARGE;
                         else if (!lock_seen)                     next = LOCK_WAIT;
            REF_LOST:    if (!trip_seen)                          next = resumable ? CLOSE : BIAS_WAIT;
            FB_LOST:     if (fb_busy == 5'(FB_BACK))              next = CLOSE;
            default:     ;
        endcase

        // REF loss outranks every state; a register write never cuts the bias wait short
        if (trip_seen)       next = REF_LOST;
        else if (restarting) next = restart_full ? BIAS_WAIT : PRECHARGE;
    end

    assign restarting = !trip_seen && state != REF_LOST
                        && (restart_full || (restart_precharge && state != BIAS_WAIT));

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state            <= BIAS_WAIT;
            timer            <= '0;
            attempts         <= '0;
            band_stepped     <= 1'b0;
            resumable        <= 1'b0;
            band             <= 4'd8;
            code             <= 7'd40;
            calibration_fail <= 1'b0;
        end else begin
            state <= next;
            timer <= (next != state || restarting) ? '0 : timer + 1'b1;

            // REF lost: resume at CLOSE only from a closed loop
            if (next == REF_LOST && state != REF_LOST)
                resumable <= (state == LOCK_WAIT) || (state == LOCKED) || (state == CLOSE);

            // calibration results
            if (state == BAND_SEARCH && search_done) band <= search_band;
            if (state == TRIM && trim_done) begin
                code             <= trim_code;
                calibration_fail <= trim_fail;
                attempts         <= trim_fail ? attempts + 1'b1 : '0;
            end
            if (next == CLOSE && state != TRIM && (code_override || !trim_enable))
                code <= code_setting;
            if (state == PRECHARGE && next != PRECHARGE && band_override) band <= band_setting;

            // relock: a monitor trip or a timeout steps the band
            band_stepped <= 1'b0;
            if (state == PRECHARGE)  band_stepped <= band_stepped;
            if (next == PRECHARGE && (state == LOCK_WAIT || state == LOCKED)
                && !restarting
                && (vc_low_seen ^ vc_high_seen) && !band_override) begin
                band         <= stepped(band, vc_low_seen);
                band_stepped <= 1'b1;
            end

            if (restarting || state == BIAS_WAIT) begin
                attempts         <= '0;
                calibration_fail <= 1'b0;
            end
        end

    // -------------------------------------------------------------------------
    // controls, registered
    // -------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            cp_en        <= 1'b0;
            vc_force     <= 1'b1;
            trim_short   <= 1'b0;
            div_hold     <= 1'b0;
            tail_hold    <= 1'b1;
            watchdog_ack <= 1'b0;
        end else begin
            cp_en        <= (next == LOCK_WAIT) || (next == LOCKED);
            vc_force     <= (next == BIAS_WAIT) || (next == PRECHARGE) || (next == BAND_SEARCH)
                            || (next == FAILED);
            trim_short   <= (next == TRIM) || (next == CLOSE) || (next == REF_LOST)
                            || (next == FB_LOST);
            div_hold     <= (next == CLOSE);
            tail_hold    <= (next == BIAS_WAIT);
            // registered, so that no state change through REF_LOST's code glitches it
            // into the /4 domain
            watchdog_ack <= (next == REF_LOST);
        end

    assign search_run   = (state == BAND_SEARCH);
    assign trim_run     = (state == TRIM);
    assign apply        = (next == PRECHARGE || next == BIAS_WAIT) && (next != state || restarting);

endmodule
