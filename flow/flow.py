"""Stock OpenROAD flow of kr_ctrl, with its routing and timing figures read from the flow's own reports."""

import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
STAGE = Path("sky130hd") / "kr_ctrl" / "base"
AGREEMENT_NS = 0.01


class FlowError(Exception):
    pass


def folder_from_environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise FlowError(f"{name} ({value}) is not a folder")
    return path


def run_folder(folder):
    if folder:
        return Path(folder).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    raise FlowError("SIGNOFF_DIR is not set, so give the run folder")


def run_flow(flow_home, pdk_root, work, channels=1):
    work.mkdir(parents=True, exist_ok=True)
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part / STAGE, ignore_errors=True)

    # Yosys's abc hangs with a long TMPDIR or a dumb terminal.
    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "") in ("", "dumb"):
        environment["TERM"] = "xterm"
    environment["FLOW_HOME"] = str(flow_home)
    environment["PDK_ROOT"] = str(pdk_root)
    environment["KILNREAD_CHANNELS"] = str(channels)
    paths = environment.get("PATH", "").split(os.pathsep)
    for standard in ("/usr/local/bin", "/usr/bin", "/bin"):
        if standard not in paths:
            paths.append(standard)
    environment["PATH"] = os.pathsep.join(path for path in paths if path)

    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}"]
    log_path = work / "make.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"make stopped with code {result.returncode}, see {log_path}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    try:
        return float(metrics[key])
    except (TypeError, ValueError):
        raise FlowError(f"{key} in {path} is not a number: {metrics[key]!r}")


def agree(name, report_value, metric_value):
    if abs(report_value - metric_value) > AGREEMENT_NS:
        raise FlowError(f"{name}: the report gives {report_value} and the metrics {metric_value}")


def section(text, title, path):
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?=^=====|\Z)", text, re.M | re.S)
    if not match:
        raise FlowError(f"{path} has no section '{title}'")
    return match.group(1)


def route_violations(reports, logs):
    # Detailed-route DRC markers of the final routing, plus the antenna violations (nets) of the
    # check that follows the flow's last antenna repair.
    drc_path = reports / "5_route_drc.rpt"
    markers = len(re.findall(r"^\s*violation type:", read(drc_path), re.M))
    route_metrics = logs / "5_2_route.json"
    counted = metric(route_metrics, "detailedroute__route__drc_errors")
    if counted != markers:
        raise FlowError(f"{drc_path} holds {markers} violations, the route metrics {counted:g}")
    antenna_nets = metric(route_metrics, "detailedroute__antenna__violating__nets")
    return markers + int(antenna_nets)


def setup_slack(reports, logs):
    path = reports / "6_finish.rpt"
    found = re.findall(r"^worst slack max (\S+)$", read(path), re.M)
    if len(found) != 1:
        raise FlowError(f"{path} has {len(found)} 'worst slack max' lines")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowError(f"worst setup slack in {path} is not a number: {found[0]}")
    agree("setup slack", slack, metric(logs / "6_report.json", "finish__timing__setup__ws"))
    return slack


def hold_slack(reports, logs):
    # The final report prints no worst hold slack, only the worst path of each group; the metric is
    # the worst over both corners, and it must agree with those paths.
    slack = metric(logs / "6_report.json", "finish__timing__hold__ws")
    path = reports / "6_finish.rpt"
    paths = section(read(path), "report_checks -path_delay min", path)
    slacks = [float(value) for value in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", paths, re.M)]
    if not slacks:
        raise FlowError(f"{path} shows no hold path")
    agree("hold slack", min(slacks), slack)
    return slack


def sdc_commands(text):
    joined = re.sub(r"\\\n\s*", " ", text)
    return [line.split() for line in joined.splitlines() if line.startswith("set_timing_derate")]


def derate_percent(results, logs):
    # No report prints the derate, so it is read from the SDC that the final timing session loaded,
    # as OpenSTA wrote it back from its own state after routing.
    log_path = logs / "6_report.log"
    loaded = re.findall(r"^read_sdc (\S+)$", read(log_path), re.M)
    if len(loaded) != 1:
        raise FlowError(f"{log_path} shows {len(loaded)} read_sdc commands")
    sdc_path = Path(loaded[0])
    if sdc_path.parent != results:
        raise FlowError(f"the final report read {sdc_path}, outside {results}")

    factors = {}
    for words in sdc_commands(read(sdc_path)):
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue  # an instance or cell derate, not the global one
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"cannot read the derate in: {' '.join(words)}")
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if not kinds and "-cell_check" not in flags:
            kinds = ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        factors[side, kind, path, edge] = value

    needed = [(side, kind, path, edge) for side in ("early", "late") for kind in ("cell_delay", "net_delay")
              for path in ("clock", "data") for edge in ("rise", "fall")]
    missing = [" ".join(key) for key in needed if key not in factors]
    if missing:
        raise FlowError(f"{sdc_path} sets no derate for: {', '.join(missing)}")
    margins = [(1 - factors[key]) if key[0] == "early" else (factors[key] - 1) for key in needed]
    return 100 * min(margins)


def size(logs):
    """Standard-cell area in um2 and cell count of the final design."""
    path = logs / "6_report.json"
    area = metric(path, "finish__design__instance__area__stdcell")
    cells = metric(path, "finish__design__instance__count__stdcell")
    if area <= 0 or cells <= 0 or cells != int(cells):
        raise FlowError(f"{path} gives an area of {area:g} um2 and {cells:g} cells")
    return area, int(cells)


def git_commit():
    """Short hash of HEAD, marked when the tree has local changes."""
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise FlowError(f"git cannot name the commit: {head.stderr.strip()}")
    changes = git("status", "--porcelain", "--untracked-files=no")
    return head.stdout.strip() + (" with local changes" if changes.stdout.strip() else "")


RECORD_FIGURES = {
    "area_um2": "Standard-cell area, taps included (um2)",
    "cells": "Standard cells, taps included and fill left out",
    "die_um2": "Die area (um2)",
    "utilisation_pct": "Core utilisation (%)",
    "setup_slack_ns": "Worst setup slack at the slow and fast Liberty, 5% derate (ns)",
    "hold_slack_ns": "Worst hold slack at the slow and fast Liberty, 5% derate (ns)",
    "route_violations": "Routing DRC markers and antenna nets",
    "derate_pct": "Derate, early and late (%)",
}


def write_record(path, channels, figures, commit, started, command):
    lines = [
        f"Generated by flow/flow.py from `make flow-column` on commit {commit}, started {started}. "
        "Do not edit by hand.",
        "",
        f"# kr_ctrl for a column of {channels} channels",
        "",
        f"The run was `{command}`. It is the kit's stock OpenROAD flow (ORFS, platform sky130hd) with "
        f"flow/config.mk, as the flow bench runs it on the single channel, with kr_ctrl's CHANNELS set to "
        f"{channels} and the column's larger die. The clock is 10 MHz, the corners are the kit's slow and fast "
        "Liberty, and the SDC derates early and late paths by 5%. The slacks are the worst over both corners, "
        "read from the final report and checked against the flow's metrics. No row of the specification "
        "judges the column's flow, so the figures are printed only.",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    lines += [f"| {RECORD_FIGURES[name]} | {figures[name]} |" for name in RECORD_FIGURES]
    Path(path).write_text("\n".join(lines) + "\n")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, SIGNOFF_DIR when not given")
    parser.add_argument("--channels", type=int, default=1, help="kr_ctrl's CHANNELS (1 unless given)")
    parser.add_argument("--record", help="also write the figures to this record")
    options = parser.parse_args(argv)
    if options.channels < 1:
        parser.error("--channels must be at least 1")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    flow_home = folder_from_environment("FLOW_HOME")
    pdk_root = folder_from_environment("PDK_ROOT")
    work = run_folder(options.folder)
    commit = git_commit() if options.record else None
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run_flow(flow_home, pdk_root, work, options.channels)

    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE
    area, cells = size(logs)
    figures = {
        "route_violations": f"{route_violations(reports, logs)}",
        "setup_slack_ns": f"{setup_slack(reports, logs):.3f}",
        "hold_slack_ns": f"{hold_slack(reports, logs):.3f}",
        "derate_pct": f"{derate_percent(results, logs):.2f}",
        "area_um2": f"{area:.1f}",
        "cells": f"{cells}",
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    if options.record:
        command = " ".join(["python3", "flow/flow.py", *(sys.argv[1:] if argv is None else argv)])
        floor = {
            "die_um2": f"{metric(logs / '6_report.json', 'finish__design__die__area'):.0f}",
            "utilisation_pct": f"{100 * metric(logs / '6_report.json', 'finish__design__instance__utilization'):.1f}",
        }
        write_record(options.record, options.channels, {**figures, **floor}, commit, started, command)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
