// -----------------------------------------------------------------------------
// rnm_pkg.sv  corner tables and limit reporting of the models
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

package rnm_pkg;

    // -------------------------------------------------------------------------
    // corner table
    // -------------------------------------------------------------------------
    localparam int  BANDS  = 16;
    localparam int  LEVELS = 5;
    localparam real LEVEL_V [LEVELS] = '{0.55, 0.60, 0.85, 1.10, 1.15};

    string corner;
    real   vdd, t_d_ns, t_phase_ns, dfdib_mhz_per_ua, tail_tau_us;
    real   c1_pf, c2_pf, csc_pf, icp_unit_ua, ib_ring_ua, bias_start_us;
    real   mon_low_on, mon_low_off, mon_high_on, mon_high_off;
    real   vc_lo, vc_mid, vc_hi, div_fmax_mhz;
    real   band_mhz [BANDS][LEVELS];

    // -------------------------------------------------------------------------
    // faults the bench injects
    // -------------------------------------------------------------------------
    real   kvco_scale;        // 1 normal, 0 a ring deaf to VCTRL, -1 a reversed gain
    real   drift;             // relative frequency offset, as from temperature
    bit    fb_stuck;          // divider output stuck low
    bit    excused;           // a fault injected and not yet answered

    int    limit_breaks;
    int    excused_breaks;

    function automatic void defaults();
        kvco_scale   = 1.0;
        drift        = 0.0;
        fb_stuck     = 1'b0;
        excused      = 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // table reader
    // -------------------------------------------------------------------------
    function automatic bit set_key(string key, real value);
        case (key)
            "corner_vdd":       vdd              = value;
            "t_d_ns":           t_d_ns           = value;
            "t_phase_ns":       t_phase_ns       = value;
            "dfdib_mhz_per_ua": dfdib_mhz_per_ua = value;
            "tail_tau_us":      tail_tau_us      = value;
            "c1_pf":            c1_pf            = value;
            "c2_pf":            c2_pf            = value;
            "csc_pf":           csc_pf           = value;
            "icp_unit_ua":      icp_unit_ua      = value;
            "ib_ring_ua":       ib_ring_ua       = value;
            "bias_start_us":    bias_start_us    = value;
            "mon_low_on":       mon_low_on       = value;
            "mon_low_off":      mon_low_off      = value;
            "mon_high_on":      mon_high_on      = value;
            "mon_high_off":     mon_high_off     = value;
            "vc_lo":            vc_lo            = value;
            "vc_mid":           vc_mid           = value;
            "vc_hi":            vc_hi            = value;
            "div_fmax_mhz":     div_fmax_mhz     = value;
            default:            return 1'b0;
        endcase
        return 1'b1;
    endfunction

    // Every key and every band row must be read, else the table is refused.
    function automatic bit load(string path, string name);
        int    fd, band, keys, rows;
        string line, key;
        real   value, f0, f1, f2, f3, f4;

        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("# table %s cannot be opened", path);
            return 1'b0;
        end
        keys = 0;
        rows = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "band %d %f %f %f %f %f", band, f0, f1, f2, f3, f4) == 6) begin
                if (band < 0 || band >= BANDS) continue;
                band_mhz[band] = '{f0, f1, f2, f3, f4};
                rows++;
            end else if ($sscanf(line, "%s %f", key, value) == 2 && set_key(key, value))
                keys++;
        end
        $fclose(fd);
        corner = name;
        if (keys != 19 || rows != BANDS) begin
            $display("# table %s: %0d of 19 keys, %0d of 16 bands", path, keys, rows);
            return 1'b0;
        end
        return 1'b1;
    endfunction

    // -------------------------------------------------------------------------
    // helpers
    // -------------------------------------------------------------------------
    // Levels given at 1.8 V follow the supply (dividers of VDD).
    function automatic real at_supply(real volts);
        return volts * vdd / 1.8;
    endfunction

    // Band frequency in MHz, interpolated in VCTRL and extended from the end segments.
    function automatic real band_frequency(int band, real vctrl);
        int  k;
        real slope, mid;
        k = 0;
        while (k < LEVELS - 2 && vctrl > LEVEL_V[k + 1]) k++;
        slope = (band_mhz[band][k + 1] - band_mhz[band][k]) / (LEVEL_V[k + 1] - LEVEL_V[k]);
        mid   = band_mhz[band][2];
        return mid + kvco_scale * (band_mhz[band][k] + slope * (vctrl - LEVEL_V[k]) - mid);
    endfunction

    // Between a fault the bench injects and the logic's answer, which the bench
    // bounds itself, a broken limit is counted apart and not failed.
    function automatic void limit_broken(string model, string what);
        if (excused) begin
            excused_breaks++;
            return;
        end
        limit_breaks++;
        if (limit_breaks <= 20)
            $display("# limit %s at %0.3f us: %s", model, $realtime / 1e6, what);
    endfunction

endpackage
