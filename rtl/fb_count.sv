// -----------------------------------------------------------------------------
// fb_count.sv  FB edge count handed to the REF domain
// -----------------------------------------------------------------------------
// The count is passed as Gray code through two REF flip-flops, so a sample
// taken while it changes is off by one count at most.

module fb_count #(
    parameter int WIDTH = 14
) (
    input  logic             clk_ref,
    input  logic             rst_n,       // released on REF
    input  logic             fb,
    input  logic             fb_rst_n,    // released on FB
    output logic [WIDTH-1:0] count
);

    // -------------------------------------------------------------------------
    // FB domain
    // -------------------------------------------------------------------------
    logic [WIDTH-1:0] fb_binary, fb_gray;

    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 1'b1;
            fb_gray   <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
        end

    // -------------------------------------------------------------------------
    // REF domain
    // -------------------------------------------------------------------------
    logic [WIDTH-1:0] gray_meta, gray_sync;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end

    for (genvar i = 0; i < WIDTH; i++) begin : g_binary
        assign count[i] = ^(gray_sync >> i);
    end

endmodule
