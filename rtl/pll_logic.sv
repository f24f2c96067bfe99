// -----------------------------------------------------------------------------
// pll_logic.sv  calibration and control logic of the PLL
// -----------------------------------------------------------------------------

module pll_logic (
    input  logic       clk_ref,         // REF_D
    input  logic       rst_n,
    input  logic       fb,
    input  logic       clk_div4,
    input  logic       vc_low,
    input  logic       vc_high,

    input  logic       reg_write,
    input  logic [3:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,

    output logic [3:0] band,
    output logic [6:0] icp,
    output logic [1:0] nsel,
    output logic       cp_en,
    output logic       force_up,
    output logic       force_dn,
    output logic       vc_force,
    output logic       trim_short,
    output logic       div_hold,
    output logic       tail_hold,
    output logic       locked,
    output logic       trim_fail
);

    localparam int CW = 14;

    // -------------------------------------------------------------------------
    // resets
    // -------------------------------------------------------------------------
    logic ref_rst_n, fb_rst_n, div4_rst_n;

    reset_sync ref_reset  (.clk(clk_ref),  .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    reset_sync fb_reset   (.clk(fb),       .rst_n(rst_n), .rst_sync_n(fb_rst_n));
    reset_sync div4_reset (.clk(clk_div4), .rst_n(rst_n), .rst_sync_n(div4_rst_n));

    // -------------------------------------------------------------------------
    // FB count in the REF domain
    // -------------------------------------------------------------------------
    logic [CW-1:0] fb_seen;

    fb_count #(.WIDTH(CW)) counter (
        .clk_ref  (clk_ref),
        .rst_n    (ref_rst_n),
        .fb       (fb),
        .fb_rst_n (fb_rst_n),
        .count    (fb_seen)
    );

    // -------------------------------------------------------------------------
    // registers
    // -------------------------------------------------------------------------
    logic [1:0] nsel_ref;
    logic       trim_enable, auto_relock, band_override, code_override;
    logic [3:0] band_setting, state, band_used;
    logic [6:0] code_setting, code_used;
    logic       restart_full, restart_precharge, apply;
    logic       calibration_fail, vc_low_seen, vc_high_seen, trip, trip_seen;
    logic [CW-1:0] count_low, count_high;

    pll_regs #(.CW(CW)) registers (
        .clk_ref           (clk_ref),
        .rst_n             (ref_rst_n),
        .write             (reg_write),
        .address           (reg_address),
        .write_data        (reg_write_data),
        .read_data         (reg_read_data),
        .apply             (apply),
        .state             (state),
        .locked            (locked),
        .calibration_fail  (calibration_fail),
        .ref_lost          (trip_seen),
        .vc_low            (vc_low_seen),
        .vc_high           (vc_high_seen),
        .band              (band_used),
        .code              (code_used),
        .count_low         (count_low),
        .count_high        (count_high),
        .nsel              (nsel_ref),
        .trim_enable       (trim_enable),
        .auto_relock       (auto_relock),
        .band_override     (band_override),
        .band_setting      (band_setting),
        .code_override     (code_override),
        .code_setting      (code_setting),
        .restart_full      (restart_full),
        .restart_precharge (restart_precharge)
    );

    // -------------------------------------------------------------------------
    // band search and trim
    // -------------------------------------------------------------------------
    logic       search_run, search_done, trim_run, trim_done, trim_failed;
    logic [3:0] search_band;
    logic [6:0] test_code, trim_code;
    logic       trim_up, trim_dn;

    band_search #(.CW(CW)) search (
        .clk_ref (clk_ref),
        .rst_n   (ref_rst_n),
        .run     (search_run),
        .fb_seen (fb_seen),
        .band    (search_band),
        .done    (search_done)
    );

    icp_trim #(.CW(CW)) trim (
        .clk_ref      (clk_ref),
        .rst_n        (ref_rst_n),
        .run          (trim_run),
        .code_default (code_setting),
        .fb_seen      (fb_seen),
        .force_up     (trim_up),
        .force_dn     (trim_dn),
        .test_code    (test_code),
        .code         (trim_code),
        .count_low    (count_low),
        .count_high   (count_high),
        .fail         (trim_failed),
        .done         (trim_done)
    );

    // -------------------------------------------------------------------------
    // sequencer
    // -------------------------------------------------------------------------
    logic seq_cp_en, seq_vc_force, seq_trim_short, watchdog_ack, lock_seen;

    pll_seq #(.CW(CW)) sequencer (
        .clk_ref           (clk_ref),
        .rst_n             (ref_rst_n),
        .trip              (trip),
        .vc_low            (vc_low),
        .vc_high           (vc_high),
        .fb_seen           (fb_seen),
        .lock_seen         (lock_seen),
        .search_done       (search_done),
        .search_band       (search_band),
        .trim_done         (trim_done),
        .trim_fail         (trim_failed),
        .trim_code         (trim_code),
        .trim_enable       (trim_enable),
        .auto_relock       (auto_relock),
        .band_override     (band_override),
        .band_setting      (band_setting),
        .code_override     (code_override),
        .code_setting      (code_setting),
        .restart_full      (restart_full),
        .restart_precharge (restart_precharge),
        .state             (state),
        .search_run        (search_run),
        .trim_run          (trim_run),
        .cp_en             (seq_cp_en),
        .vc_force          (seq_vc_force),
        .trim_short        (seq_trim_short),
        .div_hold          (div_hold),
        .tail_hold         (tail_hold),
        .apply             (apply),
        .watchdog_ack      (watchdog_ack),
        .trip_seen         (trip_seen),
        .band              (band_used),
        .code              (code_used),
        .calibration_fail  (calibration_fail),
        .vc_low_seen       (vc_low_seen),
        .vc_high_seen      (vc_high_seen)
    );

    // -------------------------------------------------------------------------
    // REF watchdog and hold-over
    // -------------------------------------------------------------------------
    ref_watchdog watchdog (
        .clk_div4  (clk_div4),
        .rst_n     (div4_rst_n),
        .ref_clock (clk_ref),
        .nsel      (nsel_ref),
        .ack       (watchdog_ack),
        .trip      (trip)
    );

    // A trip acts at once, without REF: the pump is steered away and C1 holds VCTRL.
    assign cp_en      = seq_cp_en && !trip;
    assign vc_force   = seq_vc_force;
    assign trim_short = seq_trim_short || trip;

    // -------------------------------------------------------------------------
    // lock
    // -------------------------------------------------------------------------
    logic loop_closed, lock_rst_n, lock_clear_n;

    assign loop_closed = seq_cp_en && !seq_vc_force && !seq_trim_short;

    // A trip clears the lock decision at once, and LOCKED with it, because REF
    // may have stopped. The clear is released on REF through a reset synchroniser.
    assign lock_rst_n = ref_rst_n && !trip;

    reset_sync lock_reset (.clk(clk_ref), .rst_n(lock_rst_n), .rst_sync_n(lock_clear_n));

    lock_detect #(.CW(CW)) detect (
        .clk_ref     (clk_ref),
        .rst_n       (ref_rst_n),
        .clear_n     (lock_clear_n),
        .fb_seen     (fb_seen),
        .loop_closed (loop_closed),
        .locked      (lock_seen)
    );

    assign locked    = lock_seen && loop_closed && (state == 4'd6);
    assign trim_fail = calibration_fail;

    // -------------------------------------------------------------------------
    // outputs to the analog blocks
    // -------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            band     <= 4'd8;
            icp      <= 7'd40;
            force_up <= 1'b0;
            force_dn <= 1'b0;
        end else begin
            band     <= search_run ? search_band : band_used;
            icp      <= trim_run ? test_code : code_used;
            force_up <= trim_up;
            force_dn <= trim_dn;
        end

    // NSEL crosses to FB through two flip-flops and moves only when two samples agree.
    logic [1:0] nsel_meta, nsel_sync;

    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            nsel_meta <= 2'd2;
            nsel_sync <= 2'd2;
            nsel      <= 2'd2;
        end else begin
            nsel_meta <= nsel_ref;
            nsel_sync <= nsel_meta;
            if (nsel_sync == nsel_meta) nsel <= nsel_sync;
        end

endmodule
