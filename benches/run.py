#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py  command benches of the PLL
# ------------------------------------------------------------------------------
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
sys.path.insert(0, HERE)


def lock():
    import lock_bench
    lock_bench.lock()


def lock_early():
    import lock_bench
    lock_bench.lock_early()


def lock_long():
    import lock_bench
    lock_bench.lock_long()


def mismatch_path():
    import mismatch_path
    mismatch_path.main()


def model():
    import model_bench
    model_bench.main()


def power_blocks():
    import power_blocks
    power_blocks.main()


def spur():
    import spur_bench
    spur_bench.main()


def spur_held():
    import spur_bench
    spur_bench.main(held=True)


def steps():
    import steps_bench
    steps_bench.main()


BENCHES = {"lock": lock, "lock_early": lock_early, "lock_long": lock_long,
           "mismatch_path": mismatch_path, "model": model, "power_blocks": power_blocks,
           "spur": spur, "spur_held": spur_held, "steps": steps}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: run.py {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()


if __name__ == "__main__":
    main()
