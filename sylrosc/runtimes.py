"""Bench run times of a sign-off run, in core-minutes."""
from __future__ import annotations

import sys
from collections import defaultdict
from pathlib import Path


def runtimes(top: Path) -> dict[str, dict[str, float]]:
    spec = top / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no run folders under {spec}")
    out: dict[str, dict[str, float]] = defaultdict(dict)
    # the run's own benches, then each planted fault's reruns (faults/NAME/run/spec/...)
    found = [("", c) for c in spec.glob("*/*/*.log.cmd")]
    found += [(f"fault {c.parts[-6]}: ", c) for c in top.glob("faults/*/run/spec/*/*/*.log.cmd")]
    for prefix, cmd in sorted(found):
        log = cmd.with_suffix("")            # run.log or command.log
        if not log.is_file():
            continue
        bench, run = prefix + cmd.parent.parent.name, cmd.parent.name
        out[bench][run] = (log.stat().st_mtime - cmd.stat().st_mtime) / 60.0
    if not out:
        raise FileNotFoundError(f"no finished runs under {spec}")
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m sylrosc.runtimes build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        table = runtimes(Path(argv[0]))
    except FileNotFoundError as e:
        print(f"runtimes: {e}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':<28} {'core-min':>9}  runs (core-minutes each)")
    for bench, runs in sorted(table.items()):
        s = sum(runs.values())
        total += s
        each = ", ".join(f"{r} {m:.1f}" for r, m in sorted(runs.items()))
        print(f"{bench:<28} {s:9.1f}  {each}")
    print(f"{'total':<28} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
