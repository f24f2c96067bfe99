// -----------------------------------------------------------------------------
// lock_cosim.sv  lock detection inside the ngspice lock bench
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module lock_cosim (
    input  wire ref_d,
    input  wire fb,
    input  wire rst_n,
    input  wire loop_closed,
    output wire locked
);

    logic [7:0] fb_seen;

    fb_count #(.WIDTH(8)) counter (
        .clk_ref  (ref_d),
        .rst_n    (rst_n),
        .fb       (fb),
        .fb_rst_n (rst_n),
        .count    (fb_seen)
    );

    lock_detect #(.CW(8)) detect (
        .clk_ref     (ref_d),
        .rst_n       (rst_n),
        .fb_seen     (fb_seen),
        .loop_closed (loop_closed),
        .locked      (locked)
    );

endmodule
