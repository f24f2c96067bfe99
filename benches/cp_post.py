#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cp_post.py  pump charge per ps of UP and DN pulse
# ------------------------------------------------------------------------------
"""Figures of the cp bench's part E, from the rows benches/cp.sp writes to $SIGNOFF_DIR/cp_slope.txt.

"dc IUP IDN" holds the DC currents (uA) at the same code and VCTRL. Each "period K ERR Q TAIL" row holds
one REF period: the phase error FB less REF_D at the detector's inputs (ps), the charge into VCTRL over
the period's window (fC) and the part of it in the window's last 10 ns (fC).

A straight line is fitted to each leg's side, UP over 0 to +1 ns and DN over -1 to 0 ns, 11 periods
each. On both sides the charge falls as the error rises (DN sources into VCTRL, UP sinks from it).
A period whose last 10 ns carry more than 0.5 % of the DC current has not settled, and a slope
outside 1/4 to 4 times the DC current's charge per ps is no pulse of this pump (a detector that
never fires reads zero): either way the slopes are no measurement and the run fails.
"""
import math
import os
import sys

import numpy as np

GRID_PS = [100.0 * k for k in range(-10, 11)]
GRID_TOL_PS = 10.0
TAIL_SHARE = 0.005
TAIL_WINDOW_NS = 10.0
PLAUSIBLE = (0.25, 4.0)


def fig(name, value, fmt='%.5g'):
    print(('%s = ' + fmt) % (name, value))


def read(path):
    """(iup_ua, idn_ua, rows of (error_ps, charge_fc, tail_fc)); ValueError where garbled or missing."""
    dc = None
    rows = []
    with open(path) as fh:
        for line in fh:
            f = line.split()
            if not f or f[0].startswith('#'):
                continue
            if f[0] == 'dc':
                if dc is not None or len(f) != 3:
                    raise ValueError('dc line repeated or malformed in %s' % path)
                dc = (float(f[1]), float(f[2]))
            elif f[0] == 'period':
                if len(f) != 5:
                    raise ValueError('malformed period row in %s: %s' % (path, line.strip()))
                rows.append(tuple(float(x) for x in f[2:5]))
            else:
                raise ValueError('unknown row in %s: %s' % (path, line.strip()))
    if dc is None:
        raise ValueError('no dc line in %s' % path)
    values = list(dc) + [x for r in rows for x in r]
    if not all(math.isfinite(x) for x in values):
        raise ValueError('a value in %s is not a number' % path)
    if dc[0] <= 0 or dc[1] <= 0:
        raise ValueError('DC currents %g and %g uA are not both positive' % dc)
    return dc[0], dc[1], rows


def on_grid(rows):
    """The rows at -1000 to +1000 ps in 100 ps steps, one each, in order of error."""
    picked = []
    for target in GRID_PS:
        near = [r for r in rows if abs(r[0] - target) <= GRID_TOL_PS]
        if len(near) != 1:
            raise ValueError('%d periods at %+.0f ps (one needed)' % (len(near), target))
        picked.append(near[0])
    return picked


def slopes(errors_ps, charges_fc):
    """Charge per ps of the UP and DN sides (magnitudes, fC/ps); ValueError on a wrong sign."""
    e = np.asarray(errors_ps, dtype=float)
    q = np.asarray(charges_fc, dtype=float)
    up_side = e >= -GRID_TOL_PS
    dn_side = e <= GRID_TOL_PS
    if up_side.sum() < 11 or dn_side.sum() < 11:
        raise ValueError('fewer than 11 periods on a side')
    up = np.polyfit(e[up_side], q[up_side], 1)[0]
    dn = np.polyfit(e[dn_side], q[dn_side], 1)[0]
    if up >= 0 or dn >= 0:
        raise ValueError('charge rises with the error (UP %+.4g, DN %+.4g fC/ps): '
                         'a leg or an edge swapped' % (up, dn))
    return -up, -dn


def mismatch_pct(up, dn):
    return 100.0 * abs(up - dn) / (0.5 * (up + dn))


def unsettled(picked, i_dc_ua):
    """The rows whose window's last 10 ns carry more than TAIL_SHARE of the DC current."""
    limit_fc = TAIL_SHARE * i_dc_ua * TAIL_WINDOW_NS
    return [r for r in picked if abs(r[2]) > limit_fc], limit_fc


def main():
    path = os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'cp_slope.txt')
    try:
        iup, idn, rows = read(path)
        picked = on_grid(rows)
        up, dn = slopes([r[0] for r in picked], [r[1] for r in picked])
    except (OSError, ValueError) as err:
        print('# cp_slope: %s' % err)
        return 1
    i_dc = 0.5 * (iup + idn)
    late, limit = unsettled(picked, i_dc)
    if late:
        print('# cp_slope: %d periods not settled (last 10 ns over %.3g fC), worst %.3g fC at %+.0f ps'
              % (len(late), limit, max(abs(r[2]) for r in late),
                 max(late, key=lambda r: abs(r[2]))[0]))
        print('# not a measurement: UP %.5g, DN %.5g fC/ps, %.2f %% apart'
              % (up, dn, mismatch_pct(up, dn)))
        return 1
    # uA times 1 ps is 1e-3 fC
    dc = 1e-3 * i_dc
    for leg, slope in (('UP', up), ('DN', dn)):
        if not PLAUSIBLE[0] * dc <= slope <= PLAUSIBLE[1] * dc:
            print('# cp_slope: %s moves %.4g fC a ps against %.4g from the DC current: '
                  'no pulse of the pump' % (leg, slope, dc))
            return 1
    fig('up_slope_fc_per_ps', up)
    fig('dn_slope_fc_per_ps', dn)
    fig('slope_mismatch_pct', mismatch_pct(up, dn), '%.3f')
    fig('dc_fc_per_ps', dc)
    fig('slope_tail_max_fc', max(abs(r[2]) for r in picked), '%.3g')
    return 0


if __name__ == '__main__':
    sys.exit(main())
