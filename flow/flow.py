"""Stock OpenROAD flow of kr_ctrl, with its routing and timing figures read from the flow's own reports."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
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


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    if len(sys.argv) == 2:
        return Path(sys.argv[1]).resolve()
    raise FlowError("SIGNOFF_DIR is not set, so give the run folder as the only argument")


def run_flow(flow_home, pdk_root, work):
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


def main():
    flow_home = folder_from_environment("FLOW_HOME")
    pdk_root = folder_from_environment("PDK_ROOT")
    work = run_folder()
    run_flow(flow_home, pdk_root, work)

    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE
    figures = {
        "route_violations": f"{route_violations(reports, logs)}",
        "setup_slack_ns": f"{setup_slack(reports, logs):.3f}",
        "hold_slack_ns": f"{hold_slack(reports, logs):.3f}",
        "derate_pct": f"{derate_percent(results, logs):.2f}",
    }
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
