// -----------------------------------------------------------------------------
// rnm_bias.sv  bias start-up and filtered ring tail current
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module rnm_bias (
    input  logic power,
    input  logic tail_hold,         // switch across the tail filter's resistor
    input  logic ring_counted,      // a count of FB is being used
    output real  ib_ring            // uA
);

    localparam real STEP_US = 0.02;

    realtime power_time;

    // -------------------------------------------------------------------------
    // start-up and the tail filter
    // -------------------------------------------------------------------------
    // Updated every 20 ns, so the ring sees the filter's slow tail and the
    // start-up kick as steps far smaller than one count. Held, the filter
    // follows the bias line within a step; released, it relaxes with its pole.
    initial begin
        real line, awake_us;
        ib_ring    = 0.0;
        power_time = 0;
        forever begin
            #(STEP_US * 1e6);
            if (!power) begin
                ib_ring    = 0.0;
                power_time = $realtime;
            end else begin
                awake_us = ($realtime - power_time) / 1e6 - rnm_pkg::bias_start_us;
                line     = (awake_us <= 0.0) ? 0.0 : rnm_pkg::ib_ring_ua;
                if (tail_hold) ib_ring = line;
                else           ib_ring = ib_ring + (line - ib_ring)
                                         * (1.0 - $exp(-STEP_US / rnm_pkg::tail_tau_us));
                assert (!$isunknown(tail_hold))
                    else $error("bias: TAIL_HOLD unknown with the supply on");
            end
            assert (ib_ring >= 0.0 && ib_ring <= rnm_pkg::ib_ring_ua)
                else $error("bias: IB_RING %0.3f uA outside 0-%0.2f uA",
                            ib_ring, rnm_pkg::ib_ring_ua);
        end
    end

    // -------------------------------------------------------------------------
    // limit
    // -------------------------------------------------------------------------
    always @(posedge ring_counted)
        if (ib_ring < 0.99 * rnm_pkg::ib_ring_ua)
            rnm_pkg::limit_broken("bias", $sformatf("ring counted with IB_RING %0.2f uA of %0.2f",
                                                    ib_ring, rnm_pkg::ib_ring_ua));

endmodule
