"""Writes the README's results and run-time sections from one whole sign-off run's own files.

    python3 -m sylrosc.readme RUN_FOLDER --commit HASH [--readme README.md]

RUN_FOLDER is the run's build/signoff/sylrosc (spec/table.md, spec/values.csv, report.json and the
run folders' logs). The sections between the markers <!-- RESULTS --> ... <!-- /RESULTS --> and
<!-- RUNTIMES --> ... <!-- /RUNTIMES --> are replaced; everything else is kept as it is.
"""
from __future__ import annotations

import argparse
import csv
import datetime
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import runtimes, spice


def results(run: Path, commit: str) -> str:
    report = json.loads((run / "report.json").read_text())
    when = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    table = (run / "spec" / "table.md").read_text().strip()
    corners = list(spice.corners())
    cells: dict[str, dict[str, list[str]]] = defaultdict(lambda: defaultdict(list))
    units: dict[str, str] = {}
    with (run / "spec" / "values.csv").open() as fh:
        for row in csv.DictReader(fh):
            where = row["where"].split()
            extra = " ".join(w for w in where[1:] if w.startswith("code="))
            cells[row["row"]][where[0]].append(f"{float(row['value']):.4g}" + (f" ({extra})" if extra else ""))
            units[row["row"]] = row["unit"]
    per_corner = ["| row | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name, by in cells.items():
        per_corner.append(f"| {name} | {units[name]} | " + " | ".join("; ".join(by.get(c, ["-"])) for c in corners) + " |")
    return "\n".join([
        "## Results",
        "",
        f"From the whole sign-off run `signoff run signoff/sylrosc.toml` of commit {commit}, finished "
        f"{when:%Y-%m-%d %H:%M} UTC (CI on a clean clone): verdict {report['verdict']} (the tool's last line "
        "decides). Every figure is from the schematic netlists: no block is drawn yet. This section is "
        "written by `python3 -m sylrosc.readme` from that run's `spec/table.md`, `spec/values.csv` and "
        "`report.json`.",
        "",
        table,
        "",
        "Each corner's figures (trim and hold at 27 C and 1.8 V set by the bench; loop and startup at the "
        "corner's own temperature and supply, codes 0 and 63):",
        "",
        *per_corner,
    ])


def runtime_table(run: Path) -> str:
    table = runtimes.runtimes(run)
    corners = list(spice.corners())
    lines = ["## Bench run times", "",
             "Core-minutes a run (one single-threaded ngspice at a time), per corner, from the same run's "
             "folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own "
             "parallel load, not a timed test. Codes 0 and 63 are two runs.", "",
             "| bench | " + " | ".join(corners) + " | total |", "|---|" + "---|" * (len(corners) + 1)]
    total = 0.0
    for bench, runs in sorted(table.items()):
        by = defaultdict(list)
        for r, m in runs.items():
            by[r.split("_temp_")[0].split("_code_")[0]].append(m)
        s = sum(runs.values())
        total += s
        lines.append(f"| {bench} | " + " | ".join(" + ".join(f"{m:.1f}" for m in by.get(c, [])) or "-" for c in corners)
                     + f" | {s:.1f} |")
    lines.append(f"| all | " + " | ".join("" for _ in corners) + f" | {total:.1f} |")
    return "\n".join(lines)


def replace(text: str, tag: str, body: str) -> str:
    pat = re.compile(rf"<!-- {tag} -->.*?<!-- /{tag} -->|<!-- {tag} -->", re.DOTALL)
    if not pat.search(text):
        raise spice.InputError(f"the README has no <!-- {tag} --> marker")
    return pat.sub(lambda _: f"<!-- {tag} -->\n{body}\n<!-- /{tag} -->", text, count=1)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.readme", description=__doc__.splitlines()[0])
    ap.add_argument("run", help="the run's folder, build/signoff/sylrosc")
    ap.add_argument("--commit", required=True, help="the commit that was run")
    ap.add_argument("--readme", default=str(spice.ROOT / "README.md"))

    def work() -> list[str]:
        run, readme = Path(a.run), Path(a.readme)
        for f in (run / "report.json", run / "spec" / "table.md", run / "spec" / "values.csv"):
            if not f.is_file():
                raise spice.InputError(f"{f} is missing: give the folder of a whole sign-off run")
        try:
            text = replace(readme.read_text(), "RESULTS", results(run, a.commit))
            text = replace(text, "RUNTIMES", runtime_table(run))
        except FileNotFoundError as e:
            raise spice.InputError(str(e))
        readme.write_text(text)
        return [f"wrote {readme}"]

    a = ap.parse_args(argv)
    return spice.cli("readme", work)


if __name__ == "__main__":
    sys.exit(main())
