// -----------------------------------------------------------------------------
// pll_tb.sv  self-checking bench of the logic on the models
// -----------------------------------------------------------------------------
`timescale 1ps/1ps
`include "icp_trim_target.svh"

module pll_tb;

    localparam realtime REF_PERIOD = 40000.0;
    localparam int      DC_TARGET  = `ICP_TRIM_DC_TARGET;
    localparam int      CODE_MIN   = 16;
    localparam int      CODE_MAX   = 127;
    localparam int      CODE_RESET = 40;
    localparam real     FC_HZ      = 800e3;

    // states of pll_seq
    localparam int BIAS_WAIT = 0, PRECHARGE = 1, BAND_SEARCH = 2, TRIM = 3, CLOSE = 4,
                   LOCK_WAIT = 5, LOCKED = 6, REF_LOST = 7, FB_LOST = 8, FAILED = 9;

    // -------------------------------------------------------------------------
    // reference source
    // -------------------------------------------------------------------------
    logic ref_clock;
    bit   ref_running;

    initial begin
        ref_clock   = 1'b0;
        ref_running = 1'b0;
        forever begin
            if (ref_running) begin
                #(REF_PERIOD / 2);
                if (ref_running) ref_clock = !ref_clock;
            end else
                #1000;
        end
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
    logic       ref_d, fb, div4, vc_low, vc_high, ring_counted, force_low;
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
        .force_low (force_low),
        .vc_low  (vc_low),
        .vc_high (vc_high)
    );

    int state;
    assign state        = int'(dut.state);
    assign ring_counted = (state == BAND_SEARCH) || (state == TRIM);

    // -------------------------------------------------------------------------
    // bookkeeping
    // -------------------------------------------------------------------------
    int    failures, scenarios, scenario_failures, first_breaks, first_excused;
    string scenario;
    string misses [$];

    function automatic void check(bit condition, string what);
        if (!condition) begin
            failures++;
            scenario_failures++;
            $display("# fail %s at %0.3f us: %s", scenario, $realtime / 1e6, what);
        end
    endfunction

    // -------------------------------------------------------------------------
    // watchers
    // -------------------------------------------------------------------------
    int  searches, trims, closes, ref_losses, fb_losses, lock_entries, last_state;
    bit  loop_open_lock, forcing_wrong, close_armed;
    real close_error;

    bit trace;
    initial trace = $test$plusargs("trace");

    always @(negedge ref_d) begin
        if (state != last_state) begin
            if (trace)
                $display("# %0.3f us: state %0d -> %0d, band %0d, code %0d, VCTRL %0.3f, locked %b",
                         $realtime / 1e6, last_state, state, band, icp, vctrl, locked);
            if (state == BAND_SEARCH) searches++;
            if (state == TRIM)        trims++;
            if (state == CLOSE) begin
                closes++;
                close_armed = 1'b1;
            end
            if (state == REF_LOST)    ref_losses++;
            if (state == FB_LOST)     fb_losses++;
            if (state == LOCKED)      lock_entries++;
            last_state = state;
        end
    end

    // LOCKED only with the loop closed; forcing only with C1 on VCTRL and the pump steered away
    always @(posedge locked, posedge div4) begin
        if (locked && !(cp_en && !vc_force && !trim_short)) loop_open_lock = 1'b1;
        if ((force_up || force_dn) && (!trim_short || cp_en || (force_up && force_dn)))
            forcing_wrong = 1'b1;
    end

    // TAIL_HOLD high in BIAS_WAIT (and in reset, where the state is BIAS_WAIT),
    // low in every other state
    int hold_cycles;
    bit hold_wrong;

    always @(negedge ref_d) begin
        if (tail_hold !== (state == BIAS_WAIT)) begin
            if (!hold_wrong)
                $display("# TAIL_HOLD %b in state %0d at %0.3f us",
                         tail_hold, state, $realtime / 1e6);
            hold_wrong = 1'b1;
        end
        if (tail_hold === 1'b1) hold_cycles++;
    end

    // -------------------------------------------------------------------------
    // phase error, REF_D to FB
    // -------------------------------------------------------------------------
    realtime ref_d_time;
    real     errors [32];
    int      error_count;

    always @(posedge ref_d) ref_d_time = $realtime;

    always @(posedge fb) begin
        real error;
        error = $realtime - ref_d_time;
        if (error > REF_PERIOD / 2) error = error - REF_PERIOD;
        if (close_armed && cp_en) begin
            close_error = error;
            close_armed = 1'b0;
        end
        errors[error_count % 32] = error;
        error_count++;
    end

    function automatic real magnitude(real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic bit settled(output real mean);
        real low, high, sum;
        low  = 1e9;
        high = -1e9;
        sum  = 0.0;
        for (int i = 0; i < 32; i++) begin
            low  = (errors[i] < low)  ? errors[i] : low;
            high = (errors[i] > high) ? errors[i] : high;
            sum  = sum + errors[i];
        end
        mean = sum / 32.0;
        return (error_count >= 32) && (high - mean <= 25.0) && (mean - low <= 25.0);
    endfunction

    // -------------------------------------------------------------------------
    // trim against its equation
    // -------------------------------------------------------------------------
    // code = code_test * DC_TARGET / (c2 - c1), rounded half up; -1 where the
    // counts give no code between CODE_MIN and CODE_MAX
    function automatic int trim_equation(int code_test, int count_low, int count_high);
        int difference, code;
        difference = count_high - count_low;
        if (difference <= 0) return -1;
        code = (2 * code_test * DC_TARGET + difference) / (2 * difference);
        return (code < CODE_MIN || code > CODE_MAX) ? -1 : code;
    endfunction

    int trim_expected, trim_checks, trim_pass;
    bit trim_pending, trim_was_done;

    // Every pass and every finished trim is printed for tb/trim_check.py, which
    // runs model/pll.py's trim on the same counts.
    always @(negedge ref_d) begin
        if (int'(dut.trim.phase) == 9)
            $display("trim_pass %s %s %0d %0d %0d %0d %0d", scenario, rnm_pkg::corner,
                     dut.trim.pass, dut.trim.test_code, dut.trim.count_low, dut.trim.count_high,
                     (dut.trim.difference_bad || dut.trim.code_bad) ? -1 : int'(dut.trim.quotient));
        if (dut.trim.done && !trim_was_done)
            $display("trim_done %s %s %0d %0d", scenario, rnm_pkg::corner, dut.trim.code,
                     dut.trim.fail);
        trim_was_done = dut.trim.done;
    end

    always @(negedge ref_d) begin
        if (trim_pending) begin
            trim_pending = 1'b0;
            trim_checks++;
            if (trim_expected < 0)
                check(dut.trim.fail && int'(dut.trim.code) == int'(dut.trim.code_default),
                      "trim: bad counts must fail and keep the default code");
            else if (trim_pass == 1)
                check(!dut.trim.fail && int'(dut.trim.code) == trim_expected,
                      $sformatf("trim: code %0d, equation %0d", dut.trim.code, trim_expected));
            else
                check(int'(dut.trim.test_code) == trim_expected,
                      $sformatf("trim: first pass %0d, equation %0d", dut.trim.test_code, trim_expected));
        end
        if (int'(dut.trim.phase) == 9) begin
            trim_expected = trim_equation(int'(dut.trim.test_code), int'(dut.trim.count_low),
                                          int'(dut.trim.count_high));
            trim_pass     = int'(dut.trim.pass);
            trim_pending  = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // what the models say the logic should choose
    // -------------------------------------------------------------------------
    function automatic real n_of(int select);
        return (select == 0) ? 24.0 : (select == 1) ? 28.0 : 32.0;
    endfunction

    function automatic real band_error(int b, real n);
        return rnm_pkg::band_frequency(b, rnm_pkg::at_supply(rnm_pkg::vc_mid)) - n * 25.0;
    endfunction

    function automatic bit band_is_nearest(int chosen, real n);
        real best;
        best = 1e9;
        for (int b = 0; b < 16; b++)
            if (magnitude(band_error(b, n)) < best) best = magnitude(band_error(b, n));
        return magnitude(band_error(chosen, n)) <= best + 0.01 * n * 25.0;
    endfunction

    // pump code for 800 kHz from the band's gain at VC_MID
    function automatic real ideal_code(int b, real n);
        real t, alpha, r_eff, k_star, vcm, kvco;
        t      = 40e-9;
        alpha  = (t / 2 - rnm_pkg::t_d_ns * 1e-9 + rnm_pkg::t_phase_ns * 1e-9) / t;
        r_eff  = t / (rnm_pkg::csc_pf * 1e-12) + alpha * t / (rnm_pkg::c2_pf * 1e-12);
        k_star = 2.0 * 3.14159265 * FC_HZ * (rnm_pkg::c1_pf + rnm_pkg::c2_pf) / (r_eff * rnm_pkg::c1_pf);
        vcm    = rnm_pkg::at_supply(rnm_pkg::vc_mid);
        kvco   = (rnm_pkg::band_frequency(b, vcm - 0.05) - rnm_pkg::band_frequency(b, vcm + 0.05)) / 0.1;
        return k_star * n / (rnm_pkg::icp_unit_ua * 1e-6 * kvco * 1e6);
    endfunction

    // -------------------------------------------------------------------------
    // bench steps
    // -------------------------------------------------------------------------
    task automatic cycles(int count);
        repeat (count) #(REF_PERIOD);
    endtask

    task automatic write_register(int address, int data);
        @(negedge ref_d);
        reg_address    = 4'(address);
        reg_write_data = 8'(data);
        reg_write      = 1'b1;
        @(negedge ref_d);
        reg_write      = 1'b0;
    endtask

    task automatic read_register(int address, output int data);
        @(negedge ref_d);
        reg_address = 4'(address);
        #1000;
        data = int'(reg_read_data);
    endtask

    task automatic begin_scenario(string name, string corner, bit with_ref = 1'b1);
        string path;
        $display("# scenario %s on %s", name, corner);
        scenario          = name;
        scenario_failures = 0;
        first_breaks      = rnm_pkg::limit_breaks;
        first_excused     = rnm_pkg::excused_breaks;
        rnm_pkg::defaults();
        path = {"tests/cases/rnm_", corner, ".txt"};
        if (!rnm_pkg::load(path, corner)) $fatal(1, "table %s not read", path);

        // power down, then up with reset held
        rst_n          = 1'b0;
        power          = 1'b0;
        force_low      = 1'b0;
        reg_write      = 1'b0;
        reg_address    = 4'h0;
        reg_write_data = 8'h00;
        ref_running    = 1'b0;
        #200000;
        {searches, trims, closes, ref_losses, fb_losses, lock_entries, hold_cycles} = '0;
        {loop_open_lock, forcing_wrong, hold_wrong} = 3'b000;
        error_count = 0;
        power       = 1'b1;
        ref_running = with_ref;
        #500000;
        rst_n = 1'b1;
    endtask

    task automatic end_scenario();
        check(!loop_open_lock, "LOCKED with the loop open");
        check(!forcing_wrong, "forced current without TRIM_SHORT, or with CP_EN");
        check(!hold_wrong, "TAIL_HOLD not high in BIAS_WAIT alone");
        check(hold_cycles >= 512, $sformatf("TAIL_HOLD high for %0d REF cycles, not the bias wait's 512",
                                            hold_cycles));
        if (rnm_pkg::limit_breaks != first_breaks) begin
            failures          += rnm_pkg::limit_breaks - first_breaks;
            scenario_failures += rnm_pkg::limit_breaks - first_breaks;
        end
        scenarios++;
        if (scenario_failures != 0) misses.push_back(scenario);
        $display("# end %s: %s, %0d searches, %0d trims, %0d locks, band %0d, code %0d, %0d limit events excused",
                 scenario, (scenario_failures == 0) ? "pass" : "miss", searches, trims, lock_entries,
                 band, icp, rnm_pkg::excused_breaks - first_excused);
    endtask

    task automatic wait_state(int target, real limit_us, string what);
        realtime start;
        start = $realtime;
        while (state != target && $realtime - start < limit_us * 1e6) #(REF_PERIOD);
        check(state == target, $sformatf("%s: state %0d, not %0d, after %0.0f us", what, state, target, limit_us));
    endtask

    task automatic wait_locked(real limit_us, string what);
        realtime start;
        start = $realtime;
        while (!locked && $realtime - start < limit_us * 1e6) #(REF_PERIOD);
        check(locked, {what, ": no LOCKED"});
    endtask

    // LOCKED held, with no band step or monitor trip, and the phase error settled
    task automatic hold_lock(int hold_cycles, real n);
        int  held_band, held_code, entries;
        bit  dropped, tripped;
        real mean;
        cycles(2);
        held_band = int'(band);
        held_code = int'(icp);
        entries   = lock_entries;
        dropped   = 1'b0;
        tripped   = 1'b0;
        repeat (hold_cycles) begin
            #(REF_PERIOD);
            dropped = dropped || !locked;
            tripped = tripped || vc_low || vc_high;
        end
        check(!dropped && lock_entries == entries, "LOCKED not stable");
        check(!tripped, "window monitor tripped while locked");
        check(int'(band) == held_band && int'(icp) == held_code, "band or code moved while locked");
        check(settled(mean), "phase error not settled within +/-25 ps over 32 edges");
        check(magnitude(mean) < 100.0, $sformatf("static phase offset %0.1f ps", mean));
        check(magnitude(f_mhz - n * 25.0) < 0.01 * n * 25.0, $sformatf("ring at %0.2f MHz", f_mhz));
    endtask

    // band nearest at VC_MID, code by its equation and near the model's code
    task automatic check_calibration(real n);
        real ideal;
        ideal = ideal_code(int'(band), n);
        check(band_is_nearest(int'(band), n), $sformatf("band %0d is not the nearest", band));
        check(trim_checks >= 2, "trim results not compared with the equation");
        check(magnitude(real'(icp) - ideal) <= 0.1 * ideal,
              $sformatf("code %0d against %0.1f for 800 kHz", icp, ideal));
        $display("# calibration: band %0d, code %0d (model %0.1f), c1 %0d, c2 %0d, VCTRL %0.3f V",
                 band, icp, ideal, dut.count_low, dut.count_high, vctrl);
    endtask

    task automatic lock_scenario(string name, string corner, int select, int hold_cycles);
        begin_scenario(name, corner);
        cycles(8);
        if (select != 2) write_register(1, select);
        trim_checks = 0;
        wait_locked(2500.0, "lock");
        check_calibration(n_of(select));
        check(close_error >= 0.0 && close_error <= 4.0e6 / (n_of(select) * 25.0) + 500.0,
              $sformatf("first phase error after CLOSE %0.2f ns, past one /4 period", close_error / 1e3));
        check(fb_losses == 0 && ref_losses == 0, "FB or REF loss seen with both running");
        hold_lock(hold_cycles, n_of(select));
        end_scenario();
    endtask

    // -------------------------------------------------------------------------
    // scenarios
    // -------------------------------------------------------------------------
    task automatic search_and_trim(string name, string corner, int select);
        begin_scenario(name, corner);
        cycles(8);
        if (select != 2) write_register(1, select);
        trim_checks = 0;
        wait_state(CLOSE, 2500.0, "calibration");
        check(!trim_fail, "trim failed");
        #(REF_PERIOD / 4);
        check_calibration(n_of(select));
        end_scenario();
    endtask

    task automatic ref_stop_and_return();
        int  held_band, held_code, held_searches;
        real vctrl_stopped, vctrl_held;
        begin_scenario("ref_stops_and_returns", "tt");
        wait_locked(2500.0, "first lock");
        hold_lock(256, 32.0);
        held_band     = int'(band);
        held_code     = int'(icp);
        held_searches = searches;

        for (int level = 1; level >= 0; level--) begin
            realtime stop_time;
            string   level_name;
            level_name = (level == 1) ? "high" : "low";
            if (level == 1) @(posedge ref_clock);
            else            @(negedge ref_clock);
            ref_running         = 1'b0;
            stop_time           = $realtime;
            vctrl_stopped              = vctrl;
            while (cp_en && $realtime - stop_time < 200000) #100;
            check(!cp_en && trim_short && !locked, "no hold-over after REF stopped");
            check($realtime - stop_time <= 90000 && $realtime - stop_time >= 40000,
                  $sformatf("watchdog tripped %0.1f ns after the last REF edge",
                            ($realtime - stop_time) / 1e3));
            $display("# REF stopped %0s: hold-over %0.1f ns after the last REF edge", level_name,
                     ($realtime - stop_time) / 1e3);
            #200000;
            vctrl_held = vctrl;
            $display("# VCTRL %0.4f V at the stop, %0.4f V in hold-over", vctrl_stopped, vctrl_held);
            #2000000;
            check(magnitude(vctrl_held - vctrl_stopped) < 0.05, $sformatf("hold-over VCTRL moved %0.3f V", vctrl_held - vctrl_stopped));
            check(magnitude(vctrl - vctrl_held) < 0.001, "VCTRL not held");
            ref_running = 1'b1;
            wait_locked(200.0, "relock after REF returned");
            hold_lock(256, 32.0);
        end
        check(searches == held_searches && int'(band) == held_band && int'(icp) == held_code,
              "REF loss in LOCKED recalibrated");
        check(ref_losses == 2, $sformatf("%0d REF losses seen, not 2", ref_losses));
        end_scenario();
    endtask

    task automatic fb_stop();
        int held_searches;
        begin_scenario("fb_stops", "tt");
        wait_locked(2500.0, "first lock");
        hold_lock(256, 32.0);
        held_searches = searches;
        @(posedge ref_d);
        rnm_pkg::fb_stuck = 1'b1;
        rnm_pkg::excused  = 1'b1;
        cycles(6);
        check(!cp_en && trim_short && !locked, "no hold-over 6 cycles after FB stopped");
        check(state == FB_LOST, "sequencer not in FB_LOST");
        #200000;
        rnm_pkg::excused  = 1'b0;
        cycles(50);
        check(!locked && !cp_en, "LOCKED or pump back without FB");
        rnm_pkg::fb_stuck = 1'b0;
        wait_locked(200.0, "relock after FB returned");
        hold_lock(256, 32.0);
        check(searches == held_searches, "FB loss recalibrated");
        end_scenario();
    endtask

    task automatic drift_to_edge();
        int held_band, held_trims;
        begin_scenario("drift_to_window_edge", "tt");
        wait_locked(2500.0, "first lock");
        hold_lock(256, 32.0);
        held_band  = int'(band);
        held_trims = trims;

        // the ring slows 12 % over 400 us, as with a rise in temperature
        for (int step = 1; step <= 400 && !vc_low; step++) begin
            rnm_pkg::drift = -0.0003 * step;
            cycles(25);
        end
        check(vc_low, "VC_LOW never tripped");
        wait_state(PRECHARGE, 10.0, "band step after VC_LOW");
        cycles(2);
        check(int'(band) == held_band - 1, $sformatf("band %0d after the step, not %0d", band, held_band - 1));
        check(searches == 1, "the step ran a band search");
        wait_locked(2500.0, "relock on the next band");
        check(trims == held_trims + 1, "no new trim on the new band");
        hold_lock(512, 32.0);
        check(vctrl > rnm_pkg::at_supply(rnm_pkg::mon_low_off), "relocked near the window's edge");
        end_scenario();
    endtask

    // VC_LOW held for a few cycles in LOCK_WAIT, as a long first pulse on C2
    // gives it, must not stop the acquisition; in LOCKED it counts after 64.
    task automatic monitor_in_acquisition();
        int held_band, held_searches, held_trims;
        begin_scenario("monitor_trips_in_acquisition", "tt");
        wait_state(LOCK_WAIT, 2500.0, "close");
        held_band     = int'(band);
        held_searches = searches;
        held_trims    = trims;
        cycles(2);
        force_low = 1'b1;
        cycles(12);
        force_low = 1'b0;
        wait_locked(200.0, "lock after VC_LOW in LOCK_WAIT");
        check(int'(band) == held_band && searches == held_searches && trims == held_trims,
              "VC_LOW in LOCK_WAIT restarted the calibration");
        hold_lock(256, 32.0);

        force_low = 1'b1;
        cycles(50);
        force_low = 1'b0;
        check(locked && state == LOCKED, "VC_LOW for 50 cycles in LOCKED was answered");
        hold_lock(256, 32.0);

        force_low = 1'b1;
        cycles(70);
        force_low = 1'b0;
        check(!locked && state == PRECHARGE, "VC_LOW for 70 cycles in LOCKED was not answered");
        cycles(2);
        check(int'(band) == held_band - 1, $sformatf("band %0d, not one faster than %0d", band, held_band));
        wait_locked(2500.0, "lock on the faster band");
        end_scenario();
    endtask

    task automatic trim_cannot_succeed(string name, real kvco_scale);
        int read_back;
        begin_scenario(name, "tt");
        rnm_pkg::kvco_scale = kvco_scale;
        wait_state(FAILED, 5000.0, "three failed trims");
        check(trim_fail, "TRIM_FAIL not raised");
        check(trims == 3, $sformatf("%0d trims, not 3", trims));
        check(int'(icp) == CODE_RESET, $sformatf("code %0d, not the default", icp));
        check(lock_entries == 0 && closes == 0, "loop closed or LOCKED after a failed trim");
        read_register(4, read_back);
        check(read_back[7] && !read_back[5], "status does not show the failure");
        cycles(256);
        check(!locked && !cp_en && vc_force, "FAILED does not hold the loop open");
        end_scenario();
    endtask

    task automatic n_change();
        begin_scenario("n_changed_while_locked", "tt");
        wait_locked(2500.0, "lock at 800 MHz");
        hold_lock(256, 32.0);
        write_register(1, 0);
        cycles(2);
        check(!locked, "LOCKED kept after an NSEL write");
        wait_state(BAND_SEARCH, 5.0, "restart after the NSEL write");
        check(nsel == 2'd0, "NSEL not at the divider");
        trim_checks = 0;
        wait_locked(2500.0, "lock at 600 MHz");
        check_calibration(24.0);
        hold_lock(512, 24.0);
        end_scenario();
    endtask

    task automatic illegal_nsel();
        int read_back, lock_count;
        begin_scenario("illegal_nsel_and_writes", "tt");
        wait_locked(2500.0, "first lock");
        hold_lock(256, 32.0);
        lock_count = lock_entries;
        write_register(1, 3);
        read_register(1, read_back);
        check(read_back == 2, $sformatf("NSEL read %0d after a write of 3", read_back));
        read_register(11, read_back);
        check(read_back[3], "illegal NSEL not flagged");
        cycles(256);
        check(locked && lock_entries == lock_count && nsel == 2'd2, "illegal NSEL disturbed the lock");

        // code override: restart at PRECHARGE, no trim
        write_register(3, 50);
        write_register(0, 8'b0000_1101);
        cycles(2);
        check(!locked, "LOCKED kept after a write");
        wait_locked(500.0, "lock with the code override");
        check(int'(icp) == 50, $sformatf("code %0d, not the override", icp));
        read_register(6, read_back);
        check(read_back == 50, "code read-back");
        read_register(4, read_back);
        check(read_back[5] && read_back[3:0] == 4'(LOCKED), "status read-back");
        hold_lock(256, 32.0);
        end_scenario();
    endtask

    task automatic reset_in_trim();
        begin_scenario("reset_during_trim", "tt");
        wait_state(TRIM, 2500.0, "trim");
        wait (force_up);
        #(REF_PERIOD * 2.3);
        rst_n = 1'b0;
        #1;
        check(!cp_en && !force_up && !force_dn && vc_force && tail_hold && !locked,
              "outputs not safe at once in reset");
        #1000000;
        check(!cp_en && !force_up && !force_dn && vc_force && tail_hold, "outputs not safe in reset");
        rst_n = 1'b1;
        {searches, trims} = '0;
        trim_checks = 0;
        wait_locked(2500.0, "lock after reset");
        check(searches == 1 && trims == 1, "no whole calibration after reset");
        check_calibration(32.0);
        hold_lock(256, 32.0);
        end_scenario();
    endtask

    task automatic ref_absent_at_reset();
        begin_scenario("ref_absent_at_reset", "tt", 1'b0);
        #20000000;
        check(!locked && !cp_en && vc_force, "loop acted without REF");
        check(dut.trip, "watchdog did not trip without REF");
        ref_running = 1'b1;
        trim_checks = 0;
        wait_locked(2500.0, "lock after REF started");
        check(searches == 1 && trims == 1, "lock without a whole calibration");
        check_calibration(32.0);
        hold_lock(256, 32.0);
        end_scenario();
    endtask

    task automatic ref_pause_in_search();
        begin_scenario("ref_pauses_in_band_search", "tt");
        wait_state(BAND_SEARCH, 100.0, "band search");
        cycles(300);
        ref_running = 1'b0;
        #3000000;
        check(dut.trip && !locked && !cp_en, "no trip or loop acting while REF paused");
        ref_running = 1'b1;
        wait_state(REF_LOST, 1.0, "REF loss seen");
        check(!tail_hold, "TAIL_HOLD high in REF_LOST");
        wait_state(BIAS_WAIT, 1.0, "restart at BIAS_WAIT");
        @(negedge ref_d);
        check(tail_hold, "TAIL_HOLD low after the restart at BIAS_WAIT");
        check(lock_entries == 0 && closes == 0, "loop closed before a new calibration");
        {searches, trims} = '0;
        trim_checks = 0;
        wait_locked(2500.0, "lock after the pause");
        check(searches == 1 && trims == 1, "lock without a whole calibration");
        check_calibration(32.0);
        hold_lock(256, 32.0);
        end_scenario();
    endtask

    // -------------------------------------------------------------------------
    // run
    // -------------------------------------------------------------------------
    initial begin
        failures    = 0;
        scenarios   = 0;
        last_state  = -1;
        error_count = 0;
        rst_n       = 1'b0;
        power       = 1'b0;
        reg_write   = 1'b0;

        lock_scenario("lock_n24_tt", "tt", 0, 1024);
        lock_scenario("lock_n28_tt", "tt", 1, 1024);
        lock_scenario("lock_n32_tt", "tt", 2, 1024);
        search_and_trim("search_trim_ss_hot", "ss_hot", 2);
        search_and_trim("search_trim_ff_cold", "ff_cold", 0);
        ref_stop_and_return();
        fb_stop();
        drift_to_edge();
        monitor_in_acquisition();
        trim_cannot_succeed("trim_dc_zero", 0.0);
        trim_cannot_succeed("trim_dc_negative", -1.0);
        trim_cannot_succeed("trim_dc_overflow", 8.0);
        n_change();
        illegal_nsel();
        reset_in_trim();
        ref_absent_at_reset();
        ref_pause_in_search();
        lock_scenario("lock_600_ss_hot", "ss_hot", 0, 4096);
        lock_scenario("lock_800_ss_hot", "ss_hot", 2, 4096);
        lock_scenario("lock_600_ff_cold", "ff_cold", 0, 4096);
        lock_scenario("lock_800_ff_cold", "ff_cold", 2, 4096);

        foreach (misses[i]) $display("# miss %s", misses[i]);
        $display("failures = %0d", failures);
        $display("scenarios = %0d", scenarios);
        $finish;
    end

endmodule
