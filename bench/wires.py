#!/usr/bin/env python3
"""Transistor benches with doubled wire loads"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nenuphar import figures  # noqa: E402
from nenuphar.figures import RunError, number  # noqa: E402

CONFIG = "signoff/nenuphar.toml"
BENCHES = ("dco", "dac", "tdc", "tdc_offset", "cycles", "model", "loop")
CORNERS = ("tt", "ss_hot", "ff_cold")
# the loop bench's settling run on transistors is required at tt alone
SINGLE_CORNER = {"loop": "tt"}
DOUBLED_TEXT = "0.3e-15"
DOUBLED = float(DOUBLED_TEXT)
TOP_ROW = "dco_top"
# each run with doubled loads keeps its commit and command here, written when it ran
RECORD = "wires_run.json"
NOT_RECORDED = "not recorded"


def log(text):
    print(text, file=sys.stderr, flush=True)


def plan(benches, corners):
    return [(bench, corner) for bench in benches for corner in corners
            if SINGLE_CORNER.get(bench, corner) == corner]


def command(bench, corner, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"cwire={DOUBLED_TEXT}",
            "--out", str(out / f"{bench}_{corner}"), "-j", "1"]


def compare(runs, baseline, out, limits, corners):
    """Table rows for every figure of every run, the rows that fail, and the commit and command
    of each run."""
    rows, failures, sources = [], [], []
    for bench, corner in runs:
        normal = figures.find_run(baseline, bench, corner, {}, corners)
        folder = out / f"{bench}_{corner}"
        sources.append(source(bench, corner, "0.15 fF", normal.folder, {}))
        sources.append(source(bench, corner, "0.3 fF", folder, {"cwire": DOUBLED}))
        try:
            doubled = figures.find_run([folder], bench, corner, {"cwire": DOUBLED}, corners)
        except figures.NoFigures as error:
            rows.append([bench, corner, "none", "", "", "", "no figure", "", "", "bench stopped"])
            failures.append(("bench stopped", bench, corner, re.sub(r" \(log [^)]*\)$", "", error.last_line)))
            continue
        for run in (normal, doubled):
            figures.check_rows(run, limits)
        names = list(dict.fromkeys(list(normal.figures) + list(doubled.figures)))
        for name in names:
            before, after = normal.figures.get(name), doubled.figures.get(name)
            difference, percent = figures.change(before, after)
            rows_here = figures.limits_of(limits, bench, name) or [None]
            for limit in rows_here:
                verdicts = (figures.status(limit, before, corner), figures.status(limit, after, corner))
                mark = judgement(*verdicts)
                if verdicts[1] == "fails":
                    failures.append((limit.name, bench, corner, number(after)))
                limit_text = limit.text() if limit and limit.applies(corner) else ""
                rows.append([bench, corner, name, limit.name if limit else "", limit_text,
                             number(before) if before is not None else "not printed",
                             number(after) if after is not None else "not printed",
                             "" if difference is None else f"{difference:+.4g}",
                             "" if percent is None else f"{percent:+.2f}%", mark])
    return rows, failures, sources


def record(bench, corner, out, commit):
    """Keep the commit and command of a run with doubled loads in its folder."""
    folder = out / f"{bench}_{corner}"
    figures.record_run(folder, RECORD, bench, corner, commit,
                       figures.made_by(folder, CONFIG, bench, corner, {"cwire": DOUBLED}))


def recorded(folder, bench, corner):
    """(commit, command) that a run's folder recorded, or None without a record."""
    return figures.recorded_run(folder, RECORD, bench, corner)


def source(bench, corner, load, folder, at):
    """One run as bench, corner, wire load, commit and the signoff command that made it.

    A run's own record names it. Without one, the run is named by the commit of the work tree
    that holds its folder, and a folder outside a work tree is named as not recorded.
    """
    kept = recorded(folder, bench, corner)
    if kept is not None:
        commit, command = kept
        return [bench, corner, load, commit, f"``{command}``"]
    try:
        commit = figures.origin(folder)
    except RunError:
        return [bench, corner, load, NOT_RECORDED, NOT_RECORDED]
    return [bench, corner, load, commit, f"``{figures.made_by(folder, CONFIG, bench, corner, at)}``"]


def judgement(before, after):
    if not after:
        return ""
    if after == before or not before:
        return after
    return f"{after} (0.15 fF: {before})"


def top_ratio(out, limits, corners):
    """f_max at ss_hot with doubled loads against the dco_top row's limit, or None where the
    bench stopped."""
    limit = next(limit for limit in limits if limit.name == TOP_ROW)
    try:
        run = figures.find_run([out / "dco_ss_hot"], "dco", "ss_hot", {"cwire": DOUBLED}, corners)
    except figures.NoFigures:
        return None
    value = run.figures.get(limit.figure)
    return value, limit, figures.ratio(value, limit.minimum), run


def write_doc(path, table, failures, top, jobs_text, skipped=(), sources=()):
    headers = ["Bench", "Corner", "Figure", "Row", "Limit", "0.15 fF", "0.3 fF", "Change", "Change (%)",
               "Status at 0.3 fF"]
    lines = [
        ".. Generated by bench/wires.py (make wires) from the runs named in the table. Do not edit.",
        "",
        "Every local net of the schematics carries a wire load of 0.15 fF at each corner. This page",
        "shows how each transistor bench's printed figures move when every wire load is doubled to",
        "0.3 fF, at the corner's process, supply, temperature and passives otherwise. All figures are",
        "from the schematic. The 0.15 fF column comes from a normal run of the bench, and the 0.3 fF",
        "column from",
        "",
        f"   ``signoff sim {CONFIG} BENCH --corner CORNER --at cwire={DOUBLED_TEXT}``",
        "",
        "The figures are read from each bench's log (``spec/BENCH/CORNER*/command.log`` in the run's",
        "output folder), and the runs are named by commit and command at the end of this page. The",
        "row and limit are the specification's where a row judges the figure, and the status judges",
        "the 0.3 fF figure against that limit.",
        "",
        figures.rst_table(headers, table),
        "",
    ]
    if top is not None:
        lines += ["DCO top frequency", "-----------------", ""]
        if top == "stopped":
            lines += ["The DCO bench stopped at ss_hot with doubled wire loads, so its top frequency is not known."]
        else:
            value, limit, share, run = top
            _, _, _, commit, command = source("dco", "ss_hot", "0.3 fF", run.folder, run.at)
            lines += [
                "With doubled wire loads at ss_hot, the fastest band at the greatest fine code runs at",
                f"{number(value)} GHz, {share:.3f} times the {number(limit.minimum)} GHz that the {limit.name} row",
                f"requires (schematic, {command} at commit {commit}).",
            ]
        lines += [""]
    lines += ["Rows that fail", "--------------", ""]
    if failures:
        lines += ["These rows fail with doubled wire loads:", ""]
        lines += [f"* {what}: {bench} at {corner}, {detail}" for what, bench, corner, detail in failures]
    else:
        lines += ["No row of the specification fails with doubled wire loads in these runs."]
    lines += ["", "Runs", "----", "", f"Runs in this table: {jobs_text}.", ""]
    if skipped:
        lines += ["Not in this table, because no run with doubled loads finished: "
                  + ", ".join(f"{bench} at {corner}" for bench, corner in skipped) + ".", ""]
    if sources:
        lines += ["Each figure above was made by one of these runs, at the commit named, from the",
                  "project's root.", "",
                  figures.rst_table(["Bench", "Corner", "Wire load", "Commit", "Command"], sources), ""]
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="every transistor bench with doubled wire loads")
    parser.add_argument("baseline", nargs="+", help="output folders of runs at the normal 0.15 fF")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim processes at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wires")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "wire_loads.rst")
    parser.add_argument("--table-only", action="store_true", help="rebuild the page from existing folders")
    parser.add_argument("--skip", action="append", default=[], metavar="BENCH:CORNER",
                        help="leave out a run that did not finish, and name it on the page")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    skipped = [tuple(item.split(":", 1)) for item in args.skip]
    unknown = [item for item, pair in zip(args.skip, skipped) if pair not in plan(BENCHES, CORNERS)]
    if unknown:
        parser.error(f"--skip takes BENCH:CORNER of a planned run, not {unknown[0]}")
    runs = [run for run in plan(args.benches, args.corners) if run not in skipped]
    if not runs:
        parser.error("no bench runs at these corners")
    limits = figures.load_limits(ROOT / CONFIG, ROOT)
    corners = CORNERS

    # run the benches
    if not args.table_only:
        log(f"{len(runs)} runs with doubled wire loads, {args.jobs} at a time")
        commit = figures.origin(ROOT)
        figures.simulate(runs, lambda *job: command(*job, args.out), ROOT, args.jobs, log)
        for bench, corner in runs:
            record(bench, corner, args.out, commit)

    # compare with the baseline
    log("reading the runs")
    table, failures, sources = compare(runs, args.baseline, args.out, limits, corners)
    top = None
    if ("dco", "ss_hot") in runs:
        top = top_ratio(args.out, limits, corners) or "stopped"
    jobs_text = ", ".join(f"{bench} at {corner}" for bench, corner in runs)
    write_doc(args.doc, table, failures, top, jobs_text, skipped, sources)
    log(f"wrote {figures.relative(args.doc, ROOT)}: {len(table)} rows, {len(failures)} failing at 0.3 fF")
    for what, bench, corner, detail in failures:
        log(f"  {what}: {bench} at {corner}, {detail}")
    stopped = any(what == "bench stopped" for what, _, _, _ in failures)
    return 1 if stopped else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, OSError) as error:
        log(f"wires: {error}")
        sys.exit(1)
