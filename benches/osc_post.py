#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# osc_post.py  figures of the osc bench
# ------------------------------------------------------------------------------
"""Figures of the osc bench, from the raw numbers that benches/osc.sp writes to $SIGNOFF_DIR/osc_raw.txt.

The trip row holds the window monitor's trip points found in the same run (VCTRL where VC_LOW rises
on the way down and VC_HIGH rises on the way up), its release points, and the number of edges of both
outputs over the ramp (four without a glitch).

Each band row holds, for one VCTRL level, the times of the 1st, 3rd and (2n+1)th zero crossings of
O0P-O0N after the window's start (n cycles, from the line "# cycles n" ahead of the rows), the
window's start and its segment's end, the ring's mean supply current and IB_RING over those n cycles,
the start-up time (|O0P-O0N| first at 0.2 V) and V(VBNF) - V(IB_RING) over the window. The line
"# hold t" gives the time after which the first window opens (TAIL_HOLD high throughout): a ring
that has not started by a quarter of it fails its window.
The five levels are the window's low end, the low trip, 0.85 V, the high trip and the window's high end.

Each tau row holds a level's VCTRL, the control line's time constant there (VBNV's pole in an AC run)
and the settling that the window after the step into that level waits.

The band nearest 800 MHz is run again at 0.85 V with IB_RING +-1 uA (df/dIB_RING), and with +-10 mV on
every rail (dvdd), on the ring's rail alone (dvddr) and on the converters' rail alone (dvddc); VCTRL
moves with the ring's rail, as the filter holds it with its capacitors on that rail (W2).
supply_ratio is |df/dVDD| over |Kvco| of that band at 0.85 V (kvco_800_mhz_per_v), and
supply_ratio_ring and supply_ratio_conv the same for each rail alone.

Per band: f at the five levels and Kvco at 0.85 V (slope at 0.85 V of the least-squares parabola
through the five points, with its sign: f falls as VCTRL rises).
A band's range runs between the monitor's trip points for fmin_mhz, fmax_mhz and overlap_pct, and
between the window's ends for the *_win_ figures.
overlap: the least overlap of the adjacent pairs of which either band reaches into 600-800 MHz, in % of
the narrower band's range (a gap is negative).
"""
import os
import sys

import numpy as np

NAMES = ['f_window_lo', 'f_trip_lo', 'f085', 'f_trip_hi', 'f_window_hi']
END_LO, TRIP_LO, MID, TRIP_HI, END_HI = range(5)


def fig(name, value, fmt='%.4g'):
    print(('%s = ' + fmt) % (name, value))


def overlap(lo, hi):
    """Least overlap (% of the narrower range) of adjacent bands reaching into 600-800 MHz."""
    worst = None
    for b in range(len(lo) - 1):
        reach = any(lo[c] <= 800.0 and hi[c] >= 600.0 for c in (b, b + 1))
        if not reach:
            continue
        ov = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        pct = 100.0 * ov / min(hi[b] - lo[b], hi[b + 1] - lo[b + 1])
        worst = pct if worst is None else min(worst, pct)
    return worst


def read(path):
    """The raw file as a dict; raises ValueError where the trip points are missing or not used."""
    raw = {'vdd': None, 'trip': None, 'cycles': None, 'hold': None, 'band': {}, 'level': {},
           'dib': {}, 'dvdd': {}, 'dvddr': {}, 'dvddc': {}, 'tau': {},
           'startup': [], 'kick': [], 'first': {}, 'unclean': []}
    with open(path) as fh:
        for line in fh:
            f = line.split()
            if not f:
                continue
            if f[0] == '#':
                if len(f) >= 3 and f[1] == 'vdd':
                    raw['vdd'] = float(f[2])
                if len(f) >= 3 and f[1] == 'cycles':
                    raw['cycles'] = int(float(f[2]))
                if len(f) >= 3 and f[1] == 'hold':
                    raw['hold'] = float(f[2])
                continue
            if f[0] == 'trip':
                raw['trip'] = tuple(map(float, f[1:5]))
                raw['edges'] = int(float(f[5]))
                continue
            if f[0] == 'tau':
                tau, settle = float(f[3]), float(f[4])
                if not (tau > 0 and settle >= 0):
                    raise ValueError('no control-line pole at level %s in %s' % (f[1], path))
                raw['tau'][int(float(f[1]))] = (tau, settle)
                continue
            cycles = raw['cycles']
            if cycles is None or cycles < 1:
                raise ValueError('no "# cycles" line ahead of the rows in %s' % path)
            if f[0] == 'dib':
                t1, t2, tn = map(float, f[4:7])
                raw['dib'][float(f[2])] = (int(float(f[1])), cycles / (tn - t1) / 1e6)
                continue
            if f[0] in ('dvdd', 'dvddr', 'dvddc'):
                t1, t2, tn = map(float, f[4:7])
                raw[f[0]][float(f[2])] = cycles / (tn - t1) / 1e6
                continue
            b, k = int(float(f[0])), int(float(f[1]))
            vctrl = float(f[2])
            t1, t2, tn, tds, tse, ir, ib, tst = map(float, f[3:11])
            if len(f) < 12:
                raise ValueError('no V(VBNF) - V(IB_RING) in row %r of %s' % (line.strip(), path))
            raw['kick'].append(float(f[11]))
            first = raw['first'].get(b)
            if first is None or tds < first[0]:
                raw['first'][b] = (tds, float(f[11]))
            per = (tn - t1) / cycles
            # the window must end inside its segment, and its first cycle be settled (0.5 %);
            # the ring must have started with margin before the hold opened
            late = raw['hold'] is None or tst > 0.25 * raw['hold']
            if tn > tse or t1 < tds or abs((t2 - t1) - per) > 0.005 * per or late:
                raw['unclean'].append((b, vctrl, tn, tse))
            raw['band'].setdefault(b, {})[k] = (1e-6 / per, ir, ib)
            raw['level'].setdefault(k, set()).add(vctrl)
            raw['startup'].append(tst)

    # the kick over each band's first window after the hold opens
    raw['kick_open'] = [kick for _, kick in raw['first'].values()]
    if raw['hold'] is None:
        raise ValueError('no "# hold" line in %s' % path)
    if sorted(raw['tau']) != list(range(5)):
        raise ValueError('control-line settling missing at levels %s in %s'
                         % (sorted(set(range(5)) - set(raw['tau'])), path))
    trip = raw['trip']
    if trip is None:
        raise ValueError('no trip points in %s' % path)
    trip_lo, trip_hi, release_lo, release_hi = trip
    if not trip_lo < release_lo < release_hi < trip_hi:
        raise ValueError('trip points out of order: %g %g %g %g' % trip)
    levels = []
    for k in range(5):
        used = raw['level'].get(k, set())
        if len(used) != 1:
            raise ValueError('level %d not the same in every band: %s' % (k, sorted(used)))
        levels.append(used.pop())
    # the bands must have run at the trip points found, inside the window's ends
    if abs(levels[TRIP_LO] - trip_lo) > 1e-4 or abs(levels[TRIP_HI] - trip_hi) > 1e-4:
        raise ValueError('bands ran at %g and %g V, not at the trip points %g and %g V'
                         % (levels[TRIP_LO], levels[TRIP_HI], trip_lo, trip_hi))
    if not levels[END_LO] < trip_lo < levels[MID] < trip_hi < levels[END_HI]:
        raise ValueError('trip points %g and %g V outside the window %g to %g V'
                         % (trip_lo, trip_hi, levels[END_LO], levels[END_HI]))
    raw['levels'] = levels
    return raw


def ranges(f, bands, low, high):
    """Per band, the lowest and highest frequency between two levels (f falls as VCTRL rises)."""
    return [f[b][high] for b in bands], [f[b][low] for b in bands]


def main():
    path = os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'osc_raw.txt')
    raw = read(path)
    levels = raw['levels']
    band = raw['band']
    ok = True
    for b, vctrl, tn, tse in raw['unclean']:
        ok = False
        print('# band %d level %.3f V: window not clean (tn %.3g > end %.3g, first cycle off, '
              'or the ring not started by a quarter of the hold)'
              % (b, vctrl, tn, tse))
    vdd = raw['vdd']
    if vdd is None:
        vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    bands = sorted(band)
    if len(bands) != 16 or any(len(band[b]) != 5 for b in bands):
        print('# missing rows in %s' % path)
        ok = False

    trip_lo, trip_hi, release_lo, release_hi = raw['trip']
    fig('trip_lo_v', trip_lo, '%.4f')
    fig('trip_hi_v', trip_hi, '%.4f')
    fig('release_lo_v', release_lo, '%.4f')
    fig('release_hi_v', release_hi, '%.4f')
    fig('window_lo_v', levels[END_LO], '%.4f')
    fig('window_hi_v', levels[END_HI], '%.4f')
    fig('monitor_edges', raw['edges'], '%d')

    f = {b: [band[b][k][0] for k in range(5)] for b in bands}
    for b in bands:
        for k, nm in enumerate(NAMES):
            fig('b%02d_%s_mhz' % (b, nm), f[b][k], '%.2f')
        c = np.polyfit(levels, f[b], 2)
        fig('b%02d_kvco_mhz_per_v' % b, 2 * c[0] * 0.85 + c[1], '%.1f')

    lo, hi = ranges(f, bands, TRIP_LO, TRIP_HI)
    fig('fmin_mhz', min(lo), '%.2f')
    fig('fmax_mhz', max(hi), '%.2f')
    fig('overlap_pct', overlap(lo, hi), '%.2f')
    lo_w, hi_w = ranges(f, bands, END_LO, END_HI)
    fig('fmin_win_mhz', min(lo_w), '%.2f')
    fig('fmax_win_mhz', max(hi_w), '%.2f')
    fig('overlap_win_pct', overlap(lo_w, hi_w), '%.2f')

    # per-band tuning over the window, in % of f at 0.85 V; largest step between adjacent bands
    fig('tune_min_pct', min(100 * (f[b][END_LO] - f[b][END_HI]) / f[b][MID] for b in bands), '%.2f')
    fig('tune_max_pct', max(100 * (f[b][END_LO] - f[b][END_HI]) / f[b][MID] for b in bands), '%.2f')
    fig('step_max_pct', max(100 * (f[b][MID] / f[b + 1][MID] - 1) for b in bands[:-1]), '%.2f')
    fig('startup_max_ns', 1e9 * max(raw['startup']), '%.2f')
    # V(VBNF) - V(IB_RING), largest over the windows, and over the first window after the hold
    # opens (the start's kick left); later windows add the kicks of VCTRL's steps
    fig('vbnf_kick_max_mv', 1e3 * max(raw['kick'], key=abs), '%.3f')
    fig('vbnf_open_max_mv', 1e3 * max(raw['kick_open'], key=abs), '%.3f')
    fig('hold_ns', 1e9 * raw['hold'], '%.1f')
    # the control line's slowest time constant and the longest wait after a step
    fig('vbnv_tau_max_ns', 1e9 * max(t for t, _ in raw['tau'].values()), '%.2f')
    fig('vbnv_pole_min_mhz', 1e-6 / (2 * np.pi * max(t for t, _ in raw['tau'].values())), '%.2f')
    fig('settle_max_ns', 1e9 * max(st for _, st in raw['tau'].values()), '%.2f')

    # the band nearest 800 MHz at 0.85 V: its Kvco, df/dVDD, df/dIB_RING, and the ring's power at 800 MHz
    bs = min(bands, key=lambda b: abs(f[b][MID] - 800.0))
    fig('band_800', bs, '%d')
    c = np.polyfit(levels, f[bs], 2)
    fig('kvco_800_mhz_per_v', 2 * c[0] * 0.85 + c[1], '%.1f')
    kvco = abs(2 * c[0] * 0.85 + c[1])
    # every rail, the ring's alone, the converters' alone; VCTRL held as the filter holds it
    for key, suffix in (('dvdd', ''), ('dvddr', '_ring'), ('dvddc', '_conv')):
        runs = raw[key]
        if 10e-3 in runs and -10e-3 in runs:
            dfdvdd = (runs[10e-3] - runs[-10e-3]) / 20e-3
            fig('dfdvdd%s_mhz_per_v' % suffix, dfdvdd, '%.1f')
            fig('supply_ratio%s' % suffix, abs(dfdvdd) / kvco, '%.4f')
        else:
            print('# %s runs missing in %s' % (key, path))
            ok = False
    dib = raw['dib']
    if 1e-6 in dib and -1e-6 in dib:
        fig('dfdib_mhz_per_ua', (dib[1e-6][1] - dib[-1e-6][1]) / 2.0, '%.3f')
    else:
        ok = False
    p = [1e3 * vdd * (band[bs][k][1] + band[bs][k][2]) for k in range(5)]
    # f falls with VCTRL: interpolate the power at 800 MHz along the band's five points
    order = np.argsort(f[bs])
    pw = float(np.interp(800.0, np.array(f[bs])[order], np.array(p)[order]))
    fig('ring_power_mw', pw, '%.3f')
    fig('ring_power_085_mw', p[MID], '%.3f')
    fig('ib_ring_ua', 1e6 * band[bs][MID][2], '%.2f')
    fig('osc_windows_ok', 1 if ok else 0, '%d')
    # a band read from an unclean window is no measurement
    if not ok:
        print('# windows not clean: the band figures above are not a measurement')
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
