#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# config_test.py  core configuration against the locked corners
# ------------------------------------------------------------------------------
# signoff/core.toml repeats the locked limits' corners and the loop's cells,
# since including the limits would bring their rows; signoff lock does not see
# that copy, so a change to either side fails here.
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    with open(os.path.join(ROOT, "signoff", name), "rb") as f:
        return tomllib.load(f)


def main():
    limits, loop, core = load("pll.limits.toml"), load("pll.toml"), load("core.toml")
    checks = [
        ("corners", limits["corner"], core["corner"]),
        ("kind and kit", (limits["kind"], limits["kit"]), (core["kind"], core["kit"])),
        ("library", loop["library"], core["library"]),
        ("drawn cells", loop.get("cell", []), core.get("cell", [])),
        ("spice settings", loop.get("spice"), core.get("spice")),
    ]
    failures = 0
    for name, want, got in checks:
        ok = want == got
        failures += not ok
        print(f"{'pass' if ok else 'FAIL'}  core.toml {name}")
    print(f"{len(checks) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
