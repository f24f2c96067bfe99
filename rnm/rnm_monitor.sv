// -----------------------------------------------------------------------------
// rnm_monitor.sv  VCTRL window comparators with hysteresis
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module rnm_monitor (
    input  real  vctrl,
    input  logic force_low,           // the bench's stand-in for a swing past the trip
    output logic vc_low,
    output logic vc_high
);

    logic below, above;

    initial begin
        below = 1'b0;
        above = 1'b0;
    end

    always @(vctrl) begin
        if (vctrl < rnm_pkg::at_supply(rnm_pkg::mon_low_on))         below = 1'b1;
        else if (vctrl > rnm_pkg::at_supply(rnm_pkg::mon_low_off))   below = 1'b0;
        if (vctrl > rnm_pkg::at_supply(rnm_pkg::mon_high_on))        above = 1'b1;
        else if (vctrl < rnm_pkg::at_supply(rnm_pkg::mon_high_off))  above = 1'b0;
        assert (vctrl >= 0.0 && vctrl <= rnm_pkg::vdd)
            else $error("monitor: VCTRL %0.3f V outside the supply 0-%0.3f V", vctrl, rnm_pkg::vdd);
        assert (!(below && above))
            else $error("monitor: VC_LOW and VC_HIGH together at VCTRL %0.3f V", vctrl);
    end

    assign vc_low  = below || force_low;
    assign vc_high = above;

endmodule
