// -----------------------------------------------------------------------------
// logic_trim.sv  the logic's band search and trim on one table
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module logic_trim;

    localparam realtime REF_PERIOD = 40000.0;
    localparam real     LIMIT_US   = 4000.0;     // three whole calibrations

    // states of pll_seq
    localparam int BAND_SEARCH = 2, TRIM = 3, CLOSE = 4, FAILED = 9;

    // phase of icp_trim
    localparam int JUDGE = 9;

    // -------------------------------------------------------------------------
    // reference source
    // -------------------------------------------------------------------------
    logic ref_clock;

    initial begin
        ref_clock = 1'b0;
        forever #(REF_PERIOD / 2) ref_clock = !ref_clock;
    end

    // -------------------------------------------------------------------------
    // logic and models
    // -------------------------------------------------------------------------
    logic       rst_n, power;
    logic       reg_write;
    logic [3:0] reg_address;
    logic [7:0] reg_write_data, reg_read_data;
    logic [3:0] band;
    logic [6:0] icp;
    logic [1:0] nsel;
    logic       cp_en, force_up, force_dn, vc_force, trim_short, div_hold, tail_hold;
    logic       locked, trim_fail;
    logic       ref_d, fb, div4, vc_low, vc_high, ring_counted;
    real        vctrl, vc1, ib_ring, f_mhz;

    pll_logic dut (
        .clk_ref        (ref_d),
        .rst_n          (rst_n),
        .fb             (fb),
        .clk_div4       (div4),
        .vc_low         (vc_low),
        .vc_high        (vc_high),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .band           (band),
        .icp            (icp),
        .nsel           (nsel),
        .cp_en          (cp_en),
        .force_up       (force_up),
        .force_dn       (force_dn),
        .vc_force       (vc_force),
        .trim_short     (trim_short),
        .div_hold       (div_hold),
        .tail_hold      (tail_hold),
        .locked         (locked),
        .trim_fail      (trim_fail)
    );

    rnm_bias bias (
        .power        (power),
        .tail_hold    (tail_hold),
        .ring_counted (ring_counted),
        .ib_ring      (ib_ring)
    );

    rnm_osc osc (
        .vctrl    (vctrl),
        .ib_ring  (ib_ring),
        .vc_force (vc_force),
        .band     (band),
        .nsel     (nsel),
        .div_hold (div_hold),
        .div4     (div4),
        .fb       (fb),
        .f_mhz    (f_mhz)
    );

    rnm_pump_filter loop_filter (
        .ref_clock  (ref_clock),
        .fb         (fb),
        .cp_en      (cp_en),
        .force_up   (force_up),
        .force_dn   (force_dn),
        .vc_force   (vc_force),
        .trim_short (trim_short),
        .icp        (icp),
        .ref_d      (ref_d),
        .vctrl      (vctrl),
        .vc1        (vc1)
    );

    rnm_monitor monitor (
        .vctrl     (vctrl),
        .force_low (1'b0),
        .vc_low    (vc_low),
        .vc_high   (vc_high)
    );

    int state;
    assign state        = int'(dut.state);
    assign ring_counted = (state == BAND_SEARCH) || (state == TRIM);

    // -------------------------------------------------------------------------
    // trim passes
    // -------------------------------------------------------------------------
    int attempt;
    bit trim_was_done;

    always @(negedge ref_d) begin
        if (int'(dut.trim.phase) == JUDGE)
            $display("logic_pass %0d %0d %0d %0d %0d %0d %0d", attempt, dut.trim.pass, band,
                     dut.trim.test_code, dut.trim.count_low, dut.trim.count_high,
                     (dut.trim.difference_bad || dut.trim.code_bad) ? -1 : int'(dut.trim.quotient));
        if (dut.trim.done && !trim_was_done) attempt++;
        trim_was_done = dut.trim.done;
    end

    // -------------------------------------------------------------------------
    // run
    // -------------------------------------------------------------------------
    initial begin
        string   path, outcome;
        int      select;
        realtime start;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no +table=PATH");
        if (!$value$plusargs("nsel=%d", select) || select < 0 || select > 2)
            $fatal(1, "no +nsel=0, 1 or 2");
        rnm_pkg::defaults();
        if (!rnm_pkg::load(path, "run"))
            $fatal(1, "table %s not read", path);

        attempt        = 1;
        trim_was_done  = 1'b0;
        rst_n          = 1'b0;
        power          = 1'b0;
        reg_write      = 1'b0;
        reg_address    = 4'h0;
        reg_write_data = 8'h00;
        #200000;
        power = 1'b1;
        #500000;
        rst_n = 1'b1;

        // NSEL written in BIAS_WAIT is taken on the way to PRECHARGE
        repeat (8) #(REF_PERIOD);
        @(negedge ref_d);
        reg_address    = 4'h1;
        reg_write_data = 8'(select);
        reg_write      = 1'b1;
        @(negedge ref_d);
        reg_write      = 1'b0;

        start = $realtime;
        while (state != CLOSE && state != FAILED && $realtime - start < LIMIT_US * 1e6)
            #(REF_PERIOD);
        outcome = (state == CLOSE) ? "trimmed" : (state == FAILED) ? "failed" : "timeout";

        // band and code reach the outputs a REF edge after CLOSE
        repeat (2) @(negedge ref_d);
        $display("logic_result %s %0d %0d %0d %0d %0d", outcome, nsel, band, icp, attempt - 1,
                 rnm_pkg::limit_breaks);
        $finish;
    end

endmodule
