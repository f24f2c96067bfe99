// -----------------------------------------------------------------------------
// rnm_pump_filter.sv  REF delay, detector, pump and switched-capacitor filter
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module rnm_pump_filter (
    input  logic       ref_clock,
    input  logic       fb,
    input  logic       cp_en,
    input  logic       force_up,
    input  logic       force_dn,
    input  logic       vc_force,
    input  logic       trim_short,
    input  logic [6:0] icp,
    output logic       ref_d,
    output real        vctrl,
    output real        vc1
);

    // -------------------------------------------------------------------------
    // state
    // -------------------------------------------------------------------------
    real     v_c2, v_c1, v_sc;
    realtime last_time;
    logic    up, dn, phi1, phi2;
    logic    cp_en_q, force_up_q, force_dn_q, vc_force_q, trim_short_q;
    logic [6:0] icp_q;
    bit      flowing;

    initial begin
        ref_d        = 1'b0;
        {up, dn}     = 2'b00;
        {phi1, phi2} = 2'b00;
        {cp_en_q, force_up_q, force_dn_q, trim_short_q} = 4'b0000;
        vc_force_q   = 1'b1;
        icp_q        = 7'd0;
        flowing      = 1'b0;
        last_time    = 0;
        v_c2 = 0.0;
        v_c1 = 0.0;
        v_sc = 0.0;
        vctrl = 0.0;
        vc1   = 0.0;
    end

    // -------------------------------------------------------------------------
    // pump current
    // -------------------------------------------------------------------------
    // Full current inside the window, falling to none REACH_V beyond it, as the
    // output devices leave saturation; DN sources into VCTRL, UP sinks.
    function automatic real pump_current();
        real icp_a, sink, source, low, high, reach, full_scale;
        bit  up_on, dn_on;
        up_on  = (up && cp_en_q) || force_up_q;
        dn_on  = (dn && cp_en_q) || force_dn_q;
        icp_a  = real'(icp_q) * rnm_pkg::icp_unit_ua * 1e-6;
        low    = rnm_pkg::at_supply(rnm_pkg::vc_lo);
        high   = rnm_pkg::at_supply(rnm_pkg::vc_hi);
        reach  = rnm_pkg::REACH_V;
        sink   = up_on ? icp_a * fraction((v_c2 - (low - reach)) / reach) : 0.0;
        source = dn_on ? icp_a * fraction(((high + reach) - v_c2) / reach) : 0.0;

        // the model's own: a known code, each leg between none and the DAC's full scale
        full_scale = 127.0 * rnm_pkg::icp_unit_ua * 1e-6;
        assert (!(up_on || dn_on) || !$isunknown(icp_q))
            else $error("pump: driving with an unknown code %b", icp_q);
        assert (sink >= 0.0 && sink <= full_scale && source >= 0.0 && source <= full_scale)
            else $error("pump: UP %0.3f uA, DN %0.3f uA outside 0-%0.2f uA",
                        sink * 1e6, source * 1e6, full_scale * 1e6);

        // the design's, answered by the logic
        if ((up_on || dn_on) && (v_c2 < low || v_c2 > high))
            rnm_pkg::limit_broken("pump", $sformatf("driving with VCTRL %0.3f V, out of compliance", v_c2));
        return source - sink;
    endfunction

    function automatic real fraction(real x);
        return (x < 0.0) ? 0.0 : (x > 1.0) ? 1.0 : x;
    endfunction

    // -------------------------------------------------------------------------
    // integration up to now
    // -------------------------------------------------------------------------
    function automatic void advance();
        real seconds, charge, vcm;
        seconds   = ($realtime - last_time) * 1e-12;
        last_time = $realtime;
        vcm       = rnm_pkg::at_supply(rnm_pkg::vc_mid);
        if (vc_force_q) begin
            v_c2 = vcm;
            v_c1 = vcm;
            v_sc = vcm;
        end else begin
            charge = pump_current() * seconds * 1e12;     // pC, against pF
            if (trim_short_q) begin
                v_c2 = v_c2 + charge / (rnm_pkg::c1_pf + rnm_pkg::c2_pf + rnm_pkg::csc_pf);
                v_c1 = v_c2;
                v_sc = v_c2;
            end else if (phi1) begin
                v_c2 = v_c2 + charge / (rnm_pkg::c2_pf + rnm_pkg::csc_pf);
                v_sc = v_c2;
            end else
                v_c2 = v_c2 + charge / rnm_pkg::c2_pf;
        end
        assert (!(phi1 && phi2))
            else $error("filter: phi1 and phi2 on together");
        assert (v_c2 >= 0.0 && v_c2 <= rnm_pkg::vdd && v_c1 >= 0.0 && v_c1 <= rnm_pkg::vdd
                && v_sc >= 0.0 && v_sc <= rnm_pkg::vdd)
            else $error("filter: VCTRL %0.3f, VC1 %0.3f, Csc %0.3f V outside the supply 0-%0.3f V",
                        v_c2, v_c1, v_sc, rnm_pkg::vdd);
        vctrl   = v_c2;
        vc1     = v_c1;
        flowing = !vc_force_q && (((up ^ dn) && cp_en_q) || force_up_q || force_dn_q);
    endfunction

    // charge sharing when a switch closes
    function automatic void connect();
        real total;
        if (vc_force_q) return;
        if (trim_short_q) begin
            total = rnm_pkg::c1_pf + rnm_pkg::c2_pf + rnm_pkg::csc_pf;
            v_c2  = (rnm_pkg::c2_pf * v_c2 + rnm_pkg::c1_pf * v_c1 + rnm_pkg::csc_pf * v_sc) / total;
            v_c1  = v_c2;
            v_sc  = v_c2;
        end else if (phi1) begin
            v_c2 = (rnm_pkg::c2_pf * v_c2 + rnm_pkg::csc_pf * v_sc) / (rnm_pkg::c2_pf + rnm_pkg::csc_pf);
            v_sc = v_c2;
        end else if (phi2) begin
            v_c1 = (rnm_pkg::c1_pf * v_c1 + rnm_pkg::csc_pf * v_sc) / (rnm_pkg::c1_pf + rnm_pkg::csc_pf);
            v_sc = v_c1;
        end
        vctrl = v_c2;
        vc1   = v_c1;
    endfunction

    // -------------------------------------------------------------------------
    // non-overlap clocks and REF_D
    // -------------------------------------------------------------------------
    always @(posedge ref_clock) begin
        advance();
        phi1 = 1'b0;
        #(rnm_pkg::t_phase_ns * 1e3);
        advance();
        phi2 = 1'b1;
        connect();
    end

    always @(negedge ref_clock) begin
        advance();
        phi2 = 1'b0;
        #(rnm_pkg::t_phase_ns * 1e3);
        advance();
        phi1 = 1'b1;
        connect();
    end

    always @(posedge ref_clock) begin
        #(rnm_pkg::t_d_ns * 1e3);
        ref_d = 1'b1;
    end

    always @(negedge ref_clock) begin
        #(rnm_pkg::t_d_ns * 1e3);
        ref_d = 1'b0;
    end

    // -------------------------------------------------------------------------
    // detector
    // -------------------------------------------------------------------------
    // The reset pulse is left out: both sources on for it move no net charge.
    always @(posedge ref_d) begin
        advance();
        if (dn) dn = 1'b0;
        else    up = 1'b1;
        advance();
    end

    always @(posedge fb) begin
        advance();
        if (up) up = 1'b0;
        else    dn = 1'b1;
        advance();
    end

    // -------------------------------------------------------------------------
    // controls
    // -------------------------------------------------------------------------
    always @(cp_en, force_up, force_dn, vc_force, trim_short, icp) begin
        advance();
        cp_en_q      = cp_en;
        force_up_q   = force_up;
        force_dn_q   = force_dn;
        icp_q        = icp;
        vc_force_q   = vc_force;
        if (trim_short && !trim_short_q) begin
            trim_short_q = 1'b1;
            connect();
        end
        trim_short_q = trim_short;
        advance();
    end

    // ramps under a long pulse or a forced current, in 1 ns steps
    always begin
        wait (flowing);
        while (flowing) begin
            #1000;
            advance();
        end
    end

endmodule
