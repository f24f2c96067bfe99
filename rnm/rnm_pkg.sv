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
    localparam real REACH_V = 0.2;        // pump current falls to none this far past the window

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
        check_table(path);
        return 1'b1;
    endfunction

    // The models hold only for a table of this shape: a corner supply, positive
    // parts, ordered trip points inside the window, and every band falling with
    // VCTRL and slower than the one before it.
    function automatic void check_table(string path);
        assert (vdd >= 1.6 && vdd <= 2.0)
            else $error("table %s: supply %0.3f V", path, vdd);
        assert (c1_pf > 0.0 && c2_pf > 0.0 && csc_pf > 0.0 && icp_unit_ua > 0.0 && ib_ring_ua > 0.0)
            else $error("table %s: a capacitor or current not positive", path);
        assert (t_d_ns > 0.0 && t_d_ns < 20.0 && t_phase_ns > 0.0 && t_phase_ns < t_d_ns)
            else $error("table %s: REF_D %0.2f ns, phase on %0.2f ns", path, t_d_ns, t_phase_ns);
        assert (tail_tau_us > 0.0 && bias_start_us >= 0.0 && div_fmax_mhz > 0.0)
            else $error("table %s: tail pole, start-up or divider speed not positive", path);
        assert (vc_lo < mon_low_on && mon_low_on < mon_low_off && mon_low_off < vc_mid
                && vc_mid < mon_high_off && mon_high_off < mon_high_on && mon_high_on < vc_hi)
            else $error("table %s: window and trip points out of order", path);
        for (int b = 0; b < BANDS; b++) begin
            for (int k = 0; k < LEVELS - 1; k++)
                assert (band_mhz[b][k] > band_mhz[b][k + 1] && band_mhz[b][k + 1] > 0.0)
                    else $error("table %s: band %0d does not fall with VCTRL at %0.2f V",
                                path, b, LEVEL_V[k + 1]);
            if (b > 0)
                assert (band_mhz[b][2] < band_mhz[b - 1][2])
                    else $error("table %s: band %0d not slower than band %0d", path, b, b - 1);
        end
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
