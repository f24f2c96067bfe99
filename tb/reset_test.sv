// -----------------------------------------------------------------------------
// reset_test.sv  reset release with no unknown output
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_test;

    logic       clk_ref, fb, clk_div4, rst_n, vc_low, vc_high, reg_write;
    logic [3:0] reg_address;
    logic [7:0] reg_write_data, reg_read_data;
    logic [3:0] band;
    logic [6:0] icp;
    logic [1:0] nsel;
    logic       cp_en, force_up, force_dn, vc_force, trim_short, div_hold, tail_hold;
    logic       locked, trim_fail;

    pll_logic dut (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .fb             (fb),
        .clk_div4       (clk_div4),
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

    // -------------------------------------------------------------------------
    // clocks: REF_D, FB 3 ns behind it, /4 at 800 MHz over four
    // -------------------------------------------------------------------------
    initial begin
        clk_ref  = 1'b0;
        forever #20000 clk_ref = !clk_ref;
    end

    initial begin
        fb = 1'b0;
        #3000;
        forever #20000 fb = !fb;
    end

    initial begin
        clk_div4 = 1'b0;
        #700;
        forever #2500 clk_div4 = !clk_div4;
    end

    // -------------------------------------------------------------------------
    // checks
    // -------------------------------------------------------------------------
    int unknowns, checks;

    task automatic check_outputs(string when);
        logic [29:0] outputs;
        outputs = {reg_read_data, band, icp, nsel, cp_en, force_up, force_dn, vc_force,
                   trim_short, div_hold, tail_hold, locked, trim_fail};
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            $display("# unknown output %s at %0t: %b", when, $time, outputs);
        end
    endtask

    // reset acts without a clock: pump off, filter forced, ring's tail filter held
    task automatic check_safe(string when);
        if (cp_en !== 1'b0 || force_up !== 1'b0 || force_dn !== 1'b0 || vc_force !== 1'b1
            || tail_hold !== 1'b1) begin
            unknowns++;
            $display("# outputs not safe %s", when);
        end
    endtask

    initial begin
        unknowns       = 0;
        checks         = 0;
        rst_n          = 1'b0;
        vc_low         = 1'b0;
        vc_high        = 1'b0;
        reg_write      = 1'b0;
        reg_address    = 4'h0;
        reg_write_data = 8'h00;

        // in reset, safe values at once
        #1;
        check_outputs("in reset");
        check_safe("in reset");
        #200000;
        check_outputs("in reset");

        // released, every register address read back
        rst_n = 1'b1;
        for (int i = 0; i < 400; i++) begin
            #1000;
            reg_address = 4'(i);
            check_outputs("after release");
        end

        // reset again in the middle of running
        rst_n = 1'b0;
        #1;
        check_outputs("in a second reset");
        check_safe("in a second reset");
        #100000;
        rst_n = 1'b1;
        #500000;
        check_outputs("after a second release");

        $display("# reset test: %0d checks, %0d with unknown outputs", checks, unknowns);
        if (unknowns != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
