// -----------------------------------------------------------------------------
// pll_regs.sv  register block with shadow settings and read-back
// -----------------------------------------------------------------------------

module pll_regs #(
    parameter int CW = 14
) (
    input  logic          clk_ref,
    input  logic          rst_n,

    // bus
    input  logic          write,
    input  logic [3:0]    address,
    input  logic [7:0]    write_data,
    output logic [7:0]    read_data,

    // sequencer
    input  logic          apply,
    input  logic [3:0]    state,
    input  logic          locked,
    input  logic          calibration_fail,
    input  logic          ref_lost,
    input  logic          vc_low,
    input  logic          vc_high,
    input  logic [3:0]    band,
    input  logic [6:0]    code,
    input  logic [CW-1:0] count_low,
    input  logic [CW-1:0] count_high,

    // settings in use
    output logic [1:0]    nsel,
    output logic          trim_enable,
    output logic          auto_relock,
    output logic          band_override,
    output logic [3:0]    band_setting,
    output logic          code_override,
    output logic [6:0]    code_setting,
    output logic          restart_full,
    output logic          restart_precharge
);

    // -------------------------------------------------------------------------
    // map
    // -------------------------------------------------------------------------
    localparam logic [3:0] CONTROL    = 4'h0,
                           NSEL_SET   = 4'h1,
                           BAND_SET   = 4'h2,
                           CODE_SET   = 4'h3,
                           STATUS     = 4'h4,
                           BAND_USED  = 4'h5,
                           CODE_USED  = 4'h6,
                           LOW_0      = 4'h7,
                           LOW_1      = 4'h8,
                           HIGH_0     = 4'h9,
                           HIGH_1     = 4'hA,
                           FLAGS      = 4'hB;

    // -------------------------------------------------------------------------
    // shadow registers
    // -------------------------------------------------------------------------
    logic [3:0] shadow_control;       // auto_relock, code override, band override, trim enable
    logic [1:0] shadow_nsel;
    logic [3:0] shadow_band;
    logic [6:0] shadow_code;
    logic       nsel_refused;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            shadow_control    <= 4'b1001;
            shadow_nsel       <= 2'd2;
            shadow_band       <= 4'd8;
            shadow_code       <= 7'd40;
            nsel_refused      <= 1'b0;
            restart_full      <= 1'b0;
            restart_precharge <= 1'b0;
        end else begin
            restart_full      <= 1'b0;
            restart_precharge <= 1'b0;
            if (write)
                case (address)
                    CONTROL: begin
                        shadow_control    <= write_data[3:0];
                        restart_full      <= write_data[7];
                        restart_precharge <= !write_data[7];
                    end
                    NSEL_SET:
                        if (write_data[1:0] == 2'd3) nsel_refused <= 1'b1;
                        else begin
                            shadow_nsel       <= write_data[1:0];
                            nsel_refused      <= 1'b0;
                            restart_precharge <= 1'b1;
                        end
                    BAND_SET: begin
                        shadow_band       <= write_data[3:0];
                        restart_precharge <= 1'b1;
                    end
                    CODE_SET: begin
                        shadow_code       <= write_data[6:0];
                        restart_precharge <= 1'b1;
                    end
                    default: ;
                endcase
        end

    // -------------------------------------------------------------------------
    // settings in use, taken at a restart
    // -------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            trim_enable   <= 1'b1;
            band_override <= 1'b0;
            code_override <= 1'b0;
            auto_relock   <= 1'b1;
            nsel          <= 2'd2;
            band_setting  <= 4'd8;
            code_setting  <= 7'd40;
        end else if (apply) begin
            trim_enable   <= shadow_control[0];
            band_override <= shadow_control[1];
            code_override <= shadow_control[2];
            auto_relock   <= shadow_control[3];
            nsel          <= shadow_nsel;
            band_setting  <= shadow_band;
            code_setting  <= shadow_code;
        end

    // -------------------------------------------------------------------------
    // read-back
    // -------------------------------------------------------------------------
    localparam int PAD = 16 - CW;

    logic [7:0] low_0, low_1, high_0, high_1;

    assign {low_1, low_0}   = {{PAD{1'b0}}, count_low};
    assign {high_1, high_0} = {{PAD{1'b0}}, count_high};

    always_comb
        case (address)
            CONTROL:   read_data = {4'b0, shadow_control};
            NSEL_SET:  read_data = {6'b0, shadow_nsel};
            BAND_SET:  read_data = {4'b0, shadow_band};
            CODE_SET:  read_data = {1'b0, shadow_code};
            STATUS:    read_data = {calibration_fail, ref_lost, locked, 1'b0, state};
            BAND_USED: read_data = {4'b0, band};
            CODE_USED: read_data = {1'b0, code};
            LOW_0:     read_data = low_0;
            LOW_1:     read_data = low_1;
            HIGH_0:    read_data = high_0;
            HIGH_1:    read_data = high_1;
            FLAGS:     read_data = {4'b0, nsel_refused, vc_high, vc_low, calibration_fail};
            default:   read_data = 8'h00;
        endcase

endmodule
