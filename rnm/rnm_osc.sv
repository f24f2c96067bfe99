// -----------------------------------------------------------------------------
// rnm_osc.sv  banded ring with its /4 and /6/7/8 dividers
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module rnm_osc (
    input  real        vctrl,
    input  real        ib_ring,       // uA
    input  logic       vc_force,
    input  logic [3:0] band,
    input  logic [1:0] nsel,
    input  logic       div_hold,
    output logic       div4,
    output logic       fb,
    output real        f_mhz
);

    // -------------------------------------------------------------------------
    // ring and /4
    // -------------------------------------------------------------------------
    // The frequency is taken at every /4 edge, that is every two ring periods,
    // and edges are placed on an exact time line so that rounding to 1 ps never
    // accumulates.
    realtime edge_time;

    initial begin
        div4      = 1'b0;
        f_mhz     = 0.0;
        edge_time = 0;
        forever begin
            if (ib_ring < 0.05 * rnm_pkg::ib_ring_ua) begin
                f_mhz = 0.0;
                #1000;
                edge_time = $realtime;
            end else begin
                f_mhz = (1.0 + rnm_pkg::drift) * rnm_pkg::band_frequency(int'(band), vctrl)
                        + rnm_pkg::dfdib_mhz_per_ua * (ib_ring - rnm_pkg::ib_ring_ua);
                check_limits();
                if (f_mhz < 10.0) f_mhz = 10.0;
                edge_time = edge_time + 2.0e6 / f_mhz;
                #(edge_time - $realtime);
                div4 = !div4;
            end
        end
    end

    // -------------------------------------------------------------------------
    // limits
    // -------------------------------------------------------------------------
    function automatic void check_limits();
        real low, high;
        low  = rnm_pkg::at_supply(rnm_pkg::vc_lo);
        high = rnm_pkg::at_supply(rnm_pkg::vc_hi);

        // the model's own: known controls, VCTRL on the supply and within the
        // table's reach (the pump's compliance ends), a positive frequency
        assert (!$isunknown({band, nsel, vc_force, div_hold}))
            else $error("osc: BAND %b, NSEL %b, VC_FORCE %b or DIV_HOLD %b unknown",
                        band, nsel, vc_force, div_hold);
        assert (vctrl >= 0.0 && vctrl <= rnm_pkg::vdd)
            else $error("osc: VCTRL %0.3f V outside the supply 0-%0.3f V", vctrl, rnm_pkg::vdd);
        assert (vctrl >= low - rnm_pkg::REACH_V && vctrl <= high + rnm_pkg::REACH_V)
            else $error("osc: VCTRL %0.3f V beyond the table's reach %0.3f-%0.3f V",
                        vctrl, low - rnm_pkg::REACH_V, high + rnm_pkg::REACH_V);
        assert (f_mhz > 0.0)
            else $error("osc: ring at %0.1f MHz from band %0d", f_mhz, band);

        // the design's, answered by the logic
        if (f_mhz < 10.0)
            rnm_pkg::limit_broken("osc", $sformatf("ring at %0.1f MHz, below any band", f_mhz));
        if (f_mhz > rnm_pkg::div_fmax_mhz)
            rnm_pkg::limit_broken("osc", $sformatf("ring at %0.1f MHz, past the dividers' %0.1f",
                                                   f_mhz, rnm_pkg::div_fmax_mhz));
        if (!vc_force && (vctrl < low || vctrl > high))
            rnm_pkg::limit_broken("osc", $sformatf("VCTRL %0.3f V outside the window %0.3f-%0.3f V",
                                                   vctrl, low, high));
    endfunction

    // -------------------------------------------------------------------------
    // /6/7/8
    // -------------------------------------------------------------------------
    // Held, the counter waits at its terminal count, so the first /4 edge after
    // the release gives FB at once: the release on REF_D lines FB up with REF_D.
    logic [2:0] count, modulus;

    function automatic logic [2:0] modulus_of(logic [1:0] select);
        case (select)
            2'd0:    return 3'd5;
            2'd1:    return 3'd6;
            default: return 3'd7;
        endcase
    endfunction

    initial begin
        count   = 3'd7;
        modulus = 3'd7;
        fb      = 1'b0;
    end

    always @(posedge div4 or posedge div_hold)
        if (div_hold) begin
            modulus = modulus_of(nsel);
            count   = modulus;
            fb      = 1'b0;
        end else begin
            if (count == modulus) begin
                count   = 3'd0;
                modulus = modulus_of(nsel);
            end else
                count = count + 3'd1;
            fb = (count <= (modulus >> 1)) && !rnm_pkg::fb_stuck;
        end

endmodule
