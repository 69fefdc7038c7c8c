"""Crossing and mismatch runs of each block's shortest bench, written to doc/crossings.rst.

Each job is one `signoff sim` of one bench at one corner; the table keeps
every row's status as signoff prints it and the bench's own figures. A job
that leaves no row or no figure is written down as failed, and one whose row
is missed as missed.
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

MACRO = "tools/crossings.toml"
ARRAY = "tools/crossings_array.toml"
CROSSINGS = ["ss_low_cold", "ff_low_hot", "ss_low_hot", "ss_passives_low", "ff_passives_high"]
DOWNCONV = ["downconv_" + case for case in ("wide_p", "wide_n", "1v0_p", "1v0_n", "zero", "cm081_p",
                                            "cm081_n", "cm087_p", "cm087_n", "cm095_p", "cm095_n")]

# figures kept for the table, by bench
FIGURES = {
    "array": ["gain_db"],
    "cta1_loop": ["pm_deg", "cm_pm_deg", "gain", "ocm_v", "rst_step_mv", "share_mn", "share_mp"],
    "bias_start": ["start_us", "ibias_na"],
    **{bench: ["frames_1pct", "line_err_pct", "line_err_rel_pct", "line_cm_mv"] for bench in DOWNCONV},
    "drivers": ["ileak_na", "rise_ns_max", "fall_ns_max"],
    "pdown": ["ipd_na"],
    "rin": ["rin_mohm", "dc_gain_db", "power_uw", "ripple_pct"],
    "wake": ["wake_us", "ready_error_pct"],
}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
TABLE_LINE = re.compile(r"^\|(.+)\|$")


def jobs():
    found = []
    for corner in CROSSINGS:
        found.append((ARRAY, "array", corner, 0))
        for bench in ["cta1_loop", "bias_start", *DOWNCONV, "drivers", "pdown", "rin", "wake"]:
            found.append((MACRO, bench, corner, 0))
    found += [(MACRO, "rin", "ss_cold", 5), (MACRO, "rin", "ff_hot", 5), (MACRO, "cta1_loop", "tt", 10)]
    return found


def run_folder(job, out_root):
    config, bench, corner, samples = job
    return out_root / f"{bench}.{corner}.{samples}"


def run(job, out_root):
    config, bench, corner, samples = job
    out = run_folder(job, out_root)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out),
               "--samples", str(samples)]
    result = subprocess.run(command, capture_output=True, text=True)
    return job, out, result


def figures_of(out, bench):
    """(run folder name, figure, value) from the deck's and the post's printed lines."""
    found = []
    for log in sorted((out / "spec" / bench).glob("*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in FIGURES[bench]:
                found.append((log.parent.name, match.group(1), match.group(2)))
    return found


def rows_of(out):
    """Each row of signoff's table: (row, limit, worst, unit, where, status)."""
    table = out / "spec" / "table.md"
    if not table.is_file():
        return []
    rows = []
    for line in table.read_text().splitlines()[2:]:
        match = TABLE_LINE.match(line)
        if match:
            cells = [cell.strip() for cell in match.group(1).split("|")]
            rows.append((cells[0], cells[1], cells[2], cells[3], cells[4], cells[7]))
    return rows


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6, help="signoff runs side by side")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--bench", action="append", help="run these benches alone (repeatable)")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the run folders of an earlier make crossings")
    args = parser.parse_args(argv)

    out_root = Path(args.out)
    selected = [job for job in jobs() if not args.bench or job[1] in args.bench]
    if args.table_only:
        results = [(job, run_folder(job, out_root), None) for job in selected]
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda job: run(job, out_root), selected))

    status_lines, figure_lines, failures, misses = [], [], 0, 0
    for (config, bench, corner, samples), out, result in results:
        label = f"{bench} at {corner}" + (f", {samples} samples" if samples else "")
        rows = rows_of(out)
        figures = figures_of(out, bench)
        if not rows or not figures:
            failures += 1
            output = (result.stdout + result.stderr) if result else ""
            last = output.strip().splitlines()[-1:] or ["no row or figure in " + str(out)]
            status_lines.append(f"   * - {label}\n     - run failed\n     - \n     - {last[0]}")
            continue
        if any(status.startswith("missed") and "stretch" not in status for *_, status in rows):
            misses += 1
        for row, limit, worst, unit, where, status in rows:
            status_lines.append(f"   * - {label}\n     - {row}\n     - {worst} {unit} ({limit}), "
                                f"{where}\n     - {status}")
        for run_name, name, value in figures:
            figure_lines.append(f"   * - {bench}\n     - {run_name}\n     - {name}\n     - {value}")

    text = [
        "Crossing and mismatch runs",
        "==========================",
        "",
        f"Generated by tools/crossings.py (make crossings) on {date.today().isoformat()}. Each bench ran",
        f"once a crossing. Of {len(results)} runs, {failures} failed and {misses} missed a row. The status is signoff's own: a row",
        "read on the drawn array alone says met or missed, and one that simulated schematic blocks says so.",
        "",
        "Rows",
        "----",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Run\n     - Row\n     - Worst (limit), where\n     - Status",
        *status_lines,
        "",
        "Figures",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench\n     - Run\n     - Figure\n     - Value",
        *figure_lines,
        "",
    ]
    Path(args.table).write_text("\n".join(text))
    print(f"{args.table}: {len(results)} runs, {failures} failed, {misses} missed a row")
    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
