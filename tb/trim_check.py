#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_check.py  the logic's trims against the model's
# ------------------------------------------------------------------------------
"""Reads the trim_pass and trim_done lines of the logic bench's log, runs model/pll.py's trim
on the same counts (first code_test, passes, rounding) with the target the RTL reads, and
prints one line a trim, then trim_mismatches and trim_compared. Each corner table (tt, ss_hot,
ff_cold) must give at least one finished trim. A missing or garbled log, a target that can't
be read, or a target file other than what make trim-target writes exits 2."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import pll          # noqa: E402
import trim_target  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def fail(why):
    print(f"# trim check: {why}")
    sys.exit(2)


def read_trims(path):
    """Finished trims: (scenario, corner, passes [(pass, code_test, c1, c2, quotient)],
    code, failed). A trim cut short (reset, REF lost) has passes and no trim_done line."""
    trims, passes = [], []
    with open(path) as log:
        for number, line in enumerate(log, 1):
            words = line.split()
            if not words or words[0] not in ("trim_pass", "trim_done"):
                continue
            try:
                if words[0] == "trim_pass" and len(words) == 8:
                    record = tuple(int(w) for w in words[3:])
                    if record[0] == 0:
                        passes = []
                    passes.append(record)
                elif words[0] == "trim_done" and len(words) == 5:
                    code, failed = int(words[3]), int(words[4])
                    if not passes or failed not in (0, 1):
                        raise ValueError("a finished trim without its passes")
                    trims.append((words[1], words[2], passes, code, failed))
                    passes = []
                else:
                    raise ValueError("wrong number of fields")
            except ValueError as why:
                fail(f"{path}:{number}: garbled line ({why}): {line.strip()}")
    return trims


def main():
    if len(sys.argv) != 2:
        fail("usage: trim_check.py BENCH_LOG")
    try:
        target = pll.rtl_dc_target()
        with open(pll.RTL_TARGET) as committed:
            if committed.read() != trim_target.render()[0]:
                fail(f"{os.path.relpath(pll.RTL_TARGET, ROOT)} is not what make trim-target "
                     "writes from the tt measurements")
        trims = read_trims(sys.argv[1])
    except (OSError, ValueError) as why:
        fail(str(why))
    print(f"# trim target {target} counts ({os.path.relpath(pll.RTL_TARGET, ROOT)})")

    mismatches, settled = 0, {corner: [] for corner in CORNERS}
    for scenario, corner, passes, code, failed in trims:
        if corner not in settled:
            fail(f"trim on an unknown table {corner!r}")
        if [p[0] for p in passes] != list(range(len(passes))):
            fail(f"{scenario}: passes out of order {[p[0] for p in passes]}")
        counts = [(c1, c2) for _, _, c1, c2, _ in passes]
        model_code, model_ok, records = pll.trim_on_counts(passes[0][1], counts, target)

        # pass by pass: the same code_test, and the same quotient (-1 where it fails);
        # a trim that succeeds runs the model's number of passes
        agree = (len(records) == len(passes) and (failed or len(passes) == pll.PASSES)
                 and all(r["code_test"] == p[1] and (r["code"] if r["ok"] else -1) == p[4]
                         for r, p in zip(records, passes))
                 and model_code == code and model_ok == (failed == 0))
        if not agree:
            mismatches += 1
        steps = "; ".join(f"{p[1]}: c1 {p[2]} c2 {p[3]} -> {p[4]}" for p in passes)
        print(f"# trim {corner} {scenario}: {steps}; RTL {code}{' failed' if failed else ''}, "
              f"model {model_code}{'' if model_ok else ' failed'}"
              f"{'' if agree else '  MISMATCH'}")
        if not failed:
            settled[corner].append((code, model_code))

    for corner in CORNERS:
        if not settled[corner]:
            print(f"# trim check: no finished trim on the {corner} table")
            mismatches += 1
        else:
            codes = sorted({c for c, _ in settled[corner]})
            models = sorted({m for _, m in settled[corner]})
            print(f"# trim {corner}: {len(settled[corner])} trims, RTL codes {codes}, "
                  f"model codes {models}")
    print(f"trim_mismatches = {mismatches}")
    print(f"trim_compared = {len(trims)}")


if __name__ == "__main__":
    main()
