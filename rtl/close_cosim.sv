// -----------------------------------------------------------------------------
// close_cosim.sv  sequencer and lock detection in the lock bench
// -----------------------------------------------------------------------------
// The settling run starts with its band and code preset (overrides set, trim
// off), so the sequencer goes BIAS_WAIT, PRECHARGE, CLOSE, LOCK_WAIT, LOCKED.
// BIAS_WAIT and PRECHARGE are cut to two cycles: the bench's oscillator is
// behavioural and its nodes start from the operating point.
`timescale 1ps/1ps

module close_cosim (
    input  wire ref_clock,
    input  wire fb,
    input  wire rst_n,
    input  wire vc_low,
    input  wire vc_high,
    output wire cp_en,
    output wire vc_force,
    output wire trim_short,
    output wire div_hold,
    output wire locked
);

    localparam int CW = 14;

    logic [CW-1:0] fb_seen;
    logic [3:0]    state;
    logic          lock_seen, tail_hold;

    fb_count #(.WIDTH(CW)) counter (
        .clk_ref  (ref_clock),
        .rst_n    (rst_n),
        .fb       (fb),
        .fb_rst_n (rst_n),
        .count    (fb_seen)
    );

    pll_seq #(.BIAS_CYCLES(2), .PRECHARGE_CYCLES(2), .CW(CW)) sequencer (
        .clk_ref           (ref_clock),
        .rst_n             (rst_n),
        .trip              (1'b0),
        .vc_low            (vc_low),
        .vc_high           (vc_high),
        .fb_seen           (fb_seen),
        .lock_seen         (lock_seen),
        .search_done       (1'b0),
        .search_band       (4'd0),
        .trim_done         (1'b0),
        .trim_fail         (1'b0),
        .trim_code         (7'd0),
        .trim_enable       (1'b0),
        .auto_relock       (1'b1),
        .band_override     (1'b1),
        .band_setting      (4'd0),
        .code_override     (1'b1),
        .code_setting      (7'd40),
        .restart_full      (1'b0),
        .restart_precharge (1'b0),
        .state             (state),
        .search_run        (),
        .trim_run          (),
        .cp_en             (cp_en),
        .vc_force          (vc_force),
        .trim_short        (trim_short),
        .div_hold          (div_hold),
        .tail_hold         (tail_hold),
        .apply             (),
        .watchdog_ack      (),
        .trip_seen         (),
        .band              (),
        .code              (),
        .calibration_fail  (),
        .vc_low_seen       (),
        .vc_high_seen      ()
    );

    lock_detect #(.CW(CW)) detect (
        .clk_ref     (ref_clock),
        .rst_n       (rst_n),
        .clear_n     (rst_n),
        .fb_seen     (fb_seen),
        .loop_closed (cp_en && !vc_force && !trim_short),
        .locked      (lock_seen)
    );

    assign locked = lock_seen && cp_en && !vc_force && !trim_short && (state == 4'd6);

endmodule
