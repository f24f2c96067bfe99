# ------------------------------------------------------------------------------
# settle.py  phase error at the detector and the lock criterion
# ------------------------------------------------------------------------------
import numpy as np

# ------------------------------------------------------------------------------
# lock criterion
# ------------------------------------------------------------------------------
SETTLE_EDGES     = 32          # edges in a row ...
SETTLE_BAND_S    = 25e-12      # ... within this of their mean
DRIFT_EDGES      = 8           # first and last edges of the row ...
DRIFT_S          = 10e-12      # ... whose means differ by at most this
OFFSET_BUDGET_S  = 50e-12      # static offset budget (architecture)


def phase_errors(t_refd, t_fb, after):
    """FB edge less REF_D edge, at each REF_D edge after `after`, paired
    with the nearest FB edge."""
    t_refd = np.asarray(t_refd)
    t_fb = np.asarray(t_fb)
    if len(t_fb) == 0:
        return np.empty(0), np.empty(0)
    t_refd = t_refd[t_refd > after]
    pair = np.abs(t_fb[None, :] - t_refd[:, None]).argmin(axis=1)
    return t_refd, t_fb[pair] - t_refd


def holds(window, band=SETTLE_BAND_S, drift=DRIFT_S, drift_edges=DRIFT_EDGES):
    """Every error within `band` of the window's mean, and the means of its
    first and last drift_edges errors within `drift` of each other, so that a
    slow tail of the zero does not pass for lock."""
    mean = window.mean()
    tail = abs(window[:drift_edges].mean() - window[-drift_edges:].mean())
    return bool(np.max(np.abs(window - mean)) <= band and tail <= drift)


def settled(errors, edges=SETTLE_EDGES, band=SETTLE_BAND_S, drift=DRIFT_S):
    """Index of the first edge of the first run of `edges` errors that holds,
    and that run's mean; (None, None) if none."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("phase errors must be a finite list")
    for start in range(len(errors) - edges + 1):
        window = errors[start:start + edges]
        if holds(window, band, drift):
            return start, float(window.mean())
    return None, None


def drift_of(errors, drift_edges=DRIFT_EDGES):
    """Mean of the last drift_edges errors less that of the first."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 * drift_edges or not np.all(np.isfinite(errors)):
        raise ValueError(f"need {2 * drift_edges} or more finite errors")
    return float(errors[-drift_edges:].mean() - errors[:drift_edges].mean())


def right_correction(err_first, err_last, offset):
    """The error's distance from the static offset at the last edge is less
    than half that at the first."""
    return abs(err_last - offset) < 0.5 * abs(err_first - offset)


def right_sign(dvctrl, err_first, offset, kvco):
    """An FB edge late against its offset must raise f: VCTRL moves by the
    sign of Kvco times that of the error."""
    want = np.sign(kvco) * np.sign(err_first - offset)
    return want != 0 and np.sign(dvctrl) == want


def counts_per_period(t_fb, t_div):
    """DIVCLK edges in each whole FB period."""
    t_div = np.asarray(t_div)
    return [int(np.count_nonzero((t_div >= a) & (t_div < b)))
            for a, b in zip(t_fb[:-1], t_fb[1:])]


