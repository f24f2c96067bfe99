#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_target.py  the trim's count target for the RTL
# ------------------------------------------------------------------------------
"""Writes rtl/icp_trim_target.svh from the tt measurements (tests/cases/trim_tt.txt) through
model/pll.py, the one place where the target is computed. Run by make trim-target."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pll  # noqa: E402


def render(path=pll.TT_POINT):
    """Text of the generated include, and the unrounded target."""
    values, run = pll.tt_point(path)
    exact = pll.dc_target_for(**values)
    target = int(math.floor(exact + 0.5))
    alpha = pll.Loop(icp=1.0, kvco=pll.KVCO, n=32,
                     **{k: v for k, v in values.items() if k != "c_trim"}).alpha
    source = os.path.relpath(path, pll.ROOT)
    lines = [
        f"{pll.RTL_MARK} (make trim-target) from {source}: do not edit.",
        "// " + "-" * 77,
        "// icp_trim_target.svh  count target of the pump trim",
        "// " + "-" * 77,
        f"// {exact:.2f} counts put the sampled loop's unity gain at {pll.FC / 1e3:.0f} kHz with",
        f"// C1 {values['c1'] * 1e12:.3f} pF, C2 {values['c2'] * 1e12:.3f} pF, "
        f"Csc {values['csc'] * 1e12:.3f} pF, C_trim {values['c_trim'] * 1e12:.3f} pF, "
        f"alpha {alpha:.3f}",
        f"// measured by {run}",
        "`ifndef ICP_TRIM_TARGET_SVH",
        "`define ICP_TRIM_TARGET_SVH",
        f"`define ICP_TRIM_DC_TARGET {target}",
        "`endif",
        "",
    ]
    return "\n".join(lines), exact


def main():
    text, exact = render()
    with open(pll.RTL_TARGET, "w") as out:
        out.write(text)
    print(f"{os.path.relpath(pll.RTL_TARGET, pll.ROOT)}: ICP_TRIM_DC_TARGET "
          f"{pll.rtl_dc_target()} ({exact:.3f} counts)")


if __name__ == "__main__":
    main()
