"""README results and run times from whole sign-off runs."""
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


def _cell(values: list[str]) -> str:
    """A corner's values; mismatch samples as their range."""
    if len(values) <= 3:
        return "; ".join(values)
    numbers = sorted(float(v.split()[0]) for v in values)
    return f"{numbers[0]:.4g} to {numbers[-1]:.4g} ({len(values)} samples)"


def _minutes(runs: list[float]) -> str:
    """A corner's run times; many runs (mismatch samples) as their sum."""
    if not runs:
        return "-"
    if len(runs) <= 3:
        return " + ".join(f"{m:.1f}" for m in runs)
    return f"{sum(runs):.1f} ({len(runs)} runs)"


NETLIST = {"layout": "extracted", "schematic": "schematic", "model": "model"}


def results(run: Path, commit: str) -> str:
    """One configuration's rows, each figure marked by the netlist it was simulated on."""
    report = json.loads((run / "report.json").read_text())
    when = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    table = (run / "spec" / "table.md").read_text().strip()
    corners: list[str] = []
    cells: dict[str, dict[str, list[str]]] = defaultdict(lambda: defaultdict(list))
    units: dict[str, str] = {}
    netlists: dict[str, set[str]] = defaultdict(set)
    with (run / "spec" / "values.csv").open() as fh:
        for row in csv.DictReader(fh):
            where = row["where"].split()
            if where and where[0] not in corners and not row["row"].endswith("_area"):
                corners.append(where[0])
            extra = " ".join(w for w in where[1:] if w.startswith(("code=", "sample=")))
            cells[row["row"]][where[0] if where else "-"].append(
                f"{float(row['value']):.4g}" + (f" ({extra})" if extra else ""))
            units[row["row"]] = row["unit"]
            netlists[row["row"]].add(NETLIST.get(row.get("netlist", ""), row.get("netlist", "") or "unknown"))
    # The tool marks a figure "schematic" when any block of its netlist is one; the run's netlists
    # folder tells which blocks were extracted (NAME.spice) and which not (NAME.schematic.spice).
    folder = run / "netlists"
    drawn = sorted(f.name[:-len(".spice")] for f in folder.glob("*.spice")
                   if not f.name.endswith(".schematic.spice")) if folder.is_dir() else []
    mixed = f"extracted {' and '.join(drawn)}, the rest schematic" if drawn else ""
    for name in netlists:
        if mixed and "schematic" in netlists[name]:
            netlists[name] = (netlists[name] - {"schematic"}) | {mixed}
    per_corner = ["| row | netlist | unit | " + " | ".join(corners) + " |",
                  "|---|---|---|" + "---|" * len(corners)]
    for name, by in cells.items():
        per_corner.append(f"| {name} | {', '.join(sorted(netlists[name]))} | {units[name]} | "
                          + " | ".join(_cell(by.get(c, ["-"])) for c in corners) + " |")
    config = report.get("name", run.name)
    return "\n".join([
        f"### {config}",
        "",
        f"`signoff run signoff/{config}.toml` of commit {commit}, finished {when:%Y-%m-%d %H:%M} UTC: "
        f"verdict {report['verdict']}.",
        "",
        table,
        "",
        *([f"The tool's status reads \"on the schematic\" when any block is a schematic: here "
           f"{' and '.join(drawn)} ran as extracted and the other blocks as schematics.", ""]
          if mixed and "on the schematic" in table else []),
        "Each corner's figures, with the netlist each was simulated on:",
        "",
        *per_corner,
    ])


def runtime_table(run: Path) -> str:
    """Core-minutes of each bench run of one configuration, per corner."""
    table = runtimes.runtimes(run)
    corners: list[str] = []
    for runs in table.values():
        for r in runs:
            c = r.split("_temp_")[0].split("_code_")[0].split("_sample_")[0]
            if c not in corners:
                corners.append(c)
    config = json.loads((run / "report.json").read_text()).get("name", run.name)
    lines = [f"### {config}", "",
             "Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's "
             "folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own "
             "parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.", "",
             "| bench | " + " | ".join(corners) + " | total |", "|---|" + "---|" * (len(corners) + 1)]
    total = 0.0
    for bench, runs in sorted(table.items()):
        by = defaultdict(list)
        for r, m in runs.items():
            by[r.split("_temp_")[0].split("_code_")[0].split("_sample_")[0]].append(m)
        s = sum(runs.values())
        total += s
        lines.append(f"| {bench} | " + " | ".join(_minutes(by.get(c, [])) for c in corners) + f" | {s:.1f} |")
    lines.append("| all | " + " | ".join("" for _ in corners) + f" | {total:.1f} |")
    return "\n".join(lines)


def replace(text: str, tag: str, body: str) -> str:
    pat = re.compile(rf"<!-- {tag} -->.*?<!-- /{tag} -->|<!-- {tag} -->", re.DOTALL)
    if not pat.search(text):
        raise spice.InputError(f"the README has no <!-- {tag} --> marker")
    return pat.sub(lambda _: f"<!-- {tag} -->\n{body}\n<!-- /{tag} -->", text, count=1)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.readme", description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", help="the runs' folders, build/signoff/NAME, one a configuration")
    ap.add_argument("--commit", required=True, help="the commit that was run")
    ap.add_argument("--readme", default=str(spice.ROOT / "README.md"))

    def work() -> list[str]:
        runs, readme = [Path(r) for r in a.runs], Path(a.readme)
        for run in runs:
            for f in (run / "report.json", run / "spec" / "table.md", run / "spec" / "values.csv"):
                if not f.is_file():
                    raise spice.InputError(f"{f} is missing: give the folder of a whole sign-off run")
        intro = ("## Results\n\nFrom the whole sign-off runs of every configuration in `signoff/`, on a "
                 "clean clone (CI). The tool's last line decides each verdict. \"extracted\" marks a "
                 "figure simulated on the drawn ring and level shifter as Magic extracts them (with the "
                 "LDO, the ladder and the power-on reset as schematics carrying estimated wire loads), "
                 "\"schematic\" one on "
                 "schematics alone. Written by `python3 -m sylrosc.readme` from each run's "
                 "`spec/table.md`, `spec/values.csv` and `report.json`.")
        try:
            body = "\n\n".join([intro] + [results(run, a.commit) for run in runs])
            text = replace(readme.read_text(), "RESULTS", body)
            text = replace(text, "RUNTIMES", "\n\n".join(
                ["## Bench run times"] + [runtime_table(run) for run in runs]))
        except FileNotFoundError as e:
            raise spice.InputError(str(e))
        readme.write_text(text)
        return [f"wrote {readme}"]

    a = ap.parse_args(argv)
    return spice.cli("readme", work)


if __name__ == "__main__":
    sys.exit(main())
