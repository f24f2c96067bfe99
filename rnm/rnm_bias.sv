// -----------------------------------------------------------------------------
// rnm_bias.sv  bias start-up and filtered ring tail current
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module rnm_bias (
    input  logic power,
    input  logic ring_counted,      // a count of FB is being used
    output real  ib_ring            // uA
);

    realtime power_time;

    // -------------------------------------------------------------------------
    // start-up and the tail filter
    // -------------------------------------------------------------------------
    // Updated every 20 ns, so the ring sees the filter's slow tail and the
    // start-up kick as steps far smaller than one count.
    initial begin
        ib_ring    = 0.0;
        power_time = 0;
        forever begin
            #20000;
            if (!power) begin
                ib_ring    = 0.0;
                power_time = $realtime;
            end else begin
                real awake_us;
                awake_us = ($realtime - power_time) / 1e6 - rnm_pkg::bias_start_us;
                ib_ring  = (awake_us <= 0.0) ? 0.0 :
                           rnm_pkg::ib_ring_ua * (1.0 - $exp(-awake_us / rnm_pkg::tail_tau_us));
            end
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
