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

    lock_detect detect (
        .clk_ref     (ref_d),
        .rst_n       (rst_n),
        .fb          (fb),
        .loop_closed (loop_closed),
        .locked      (locked)
    );

endmodule
