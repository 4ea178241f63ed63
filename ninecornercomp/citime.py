"""CI's time: the test command's wall and CPU time, signoff's time for each check and each bench's simulation time."""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CPU_LIMIT_S = 9000.0

# /usr/bin/time -v labels: key in the record
TIME_LABELS = {
    "Command being timed": "command",
    "User time (seconds)": "user",
    "System time (seconds)": "system",
    "Elapsed (wall clock) time (h:mm:ss or m:ss)": "wall",
    "Exit status": "exit",
}

SECONDS = re.compile(r"\d+(\.\d+)?")
CLOCK = re.compile(r"\d+(:\d\d){1,2}(\.\d+)?")

# ngspice's `rusage totalcputime`, which builds with OpenMP print as elapsed time and others as CPU time
SIMULATION_LABEL = re.compile(r"Total (elapsed|CPU) time")
SIMULATION_LINE = re.compile(r"Total (elapsed|CPU) time \(seconds\) = (\d+(\.\d+)?)")
CIRCUIT_LINE = re.compile(r"^Circuit: ", re.MULTILINE)

OVER = 1
UNREADABLE = 2


class CITimeError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CITimeError(f"{path}: cannot read ({error.strerror})") from None


def clock_seconds(text):
    """Seconds of h:mm:ss or m:ss.ss."""
    seconds = 0.0
    for part in text.split(":"):
        seconds = 60 * seconds + float(part)
    return seconds


def read_ci_time(path):
    """The record of /usr/bin/time -v: command, exit status, wall, user and system seconds."""
    record = {}
    for line in read_text(path).splitlines():
        label, _, value = line.strip().partition(": ")
        if label not in TIME_LABELS:
            continue
        key = TIME_LABELS[label]
        if key in record:
            raise CITimeError(f"{path}: two '{label}' lines")
        record[key] = value.strip()
    missing = [label for label, key in TIME_LABELS.items() if key not in record]
    if missing:
        raise CITimeError(f"{path}: no '{missing[0]}' line")

    for key in ("user", "system"):
        if not SECONDS.fullmatch(record[key]):
            raise CITimeError(f"{path}: {key} time is not a number of seconds ({record[key]!r})")
        record[key] = float(record[key])
    if not CLOCK.fullmatch(record["wall"]):
        raise CITimeError(f"{path}: wall time is not h:mm:ss or m:ss ({record['wall']!r})")
    record["wall"] = clock_seconds(record["wall"])
    if not record["exit"].isdigit():
        raise CITimeError(f"{path}: exit status is not a number ({record['exit']!r})")
    record["exit"] = int(record["exit"])
    record["command"] = record["command"].strip('"')
    return record


def configuration_names(folder):
    """Names of the sign-off configurations in a folder, leaving out the included limits files."""
    paths = sorted(path for path in Path(folder).glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise CITimeError(f"{folder}: no configuration")
    names = []
    for path in paths:
        try:
            name = tomllib.loads(read_text(path)).get("name", path.stem)
        except tomllib.TOMLDecodeError as error:
            raise CITimeError(f"{path}: not TOML ({error})") from None
        if "$" in name:
            raise CITimeError(f"{path}: the name {name!r} holds a variable, so its report cannot be found")
        names.append(name)
    return names


def read_checks(path):
    """Each check of a signoff report with its status and signoff's seconds, in the report's order."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise CITimeError(f"{path}: not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise CITimeError(f"{path}: no checks section")
    rows = []
    for name, check in checks.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        status = check.get("status") if isinstance(check, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds):
            raise CITimeError(f"{path}: check {name} has no seconds")
        if not isinstance(status, str):
            raise CITimeError(f"{path}: check {name} has no status")
        rows.append((name, status, float(seconds)))
    return rows


def log_seconds(path):
    """The last simulation time line of an ngspice log, or None when it has none."""
    seconds = None
    for line in read_text(path).splitlines():
        line = line.strip()
        if not SIMULATION_LABEL.match(line):
            continue
        match = SIMULATION_LINE.fullmatch(line)
        if not match:
            raise CITimeError(f"{path}: unreadable time line {line!r}")
        seconds = float(match.group(2))
    return seconds


def run_seconds(folder):
    """Simulation seconds of one run folder, summed over every ngspice log in it. A command bench
    such as the model bench leaves one log for each deck it runs, beside its own run.log."""
    total = 0.0
    simulations = 0
    for log in sorted(Path(folder).glob("*.log")):
        if not CIRCUIT_LINE.search(read_text(log)):
            continue
        seconds = log_seconds(log)
        if seconds is None:
            raise CITimeError(f"{log}: ngspice log without a time line")
        total += seconds
        simulations += 1
    if not simulations:
        raise CITimeError(f"{folder}: no ngspice log")
    return total


def bench_folders(spec):
    """Run folders of each bench under a spec/ folder."""
    benches = {}
    if not spec.is_dir():
        return benches
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise CITimeError(f"{bench}: no run folder")
        benches[bench.name] = runs
    return benches


def bench_times(folder):
    """Run count and simulation seconds of each bench, for the spec check and the faults check apart."""
    groups = {"spec": bench_folders(folder / "spec")}
    faults = {}
    for fault in sorted((folder / "faults").glob("*/run/spec")):
        for bench, runs in bench_folders(fault).items():
            faults.setdefault(bench, []).extend(runs)
    groups["faults"] = faults

    times = []
    for check, benches in groups.items():
        for bench, runs in sorted(benches.items()):
            times.append((check, bench, len(runs), sum(run_seconds(run) for run in runs)))
    return times


def configuration_times(build, name):
    folder = Path(build) / "signoff" / name
    checks = read_checks(folder / "report.json")
    benches = bench_times(folder)
    ran = {check for check, status, _ in checks if status != "n/a"}
    if "spec" in ran and not any(check == "spec" for check, *_ in benches):
        raise CITimeError(f"{folder}: the spec check ran but left no run folder")
    return checks, benches


def table(ci, configurations):
    """The markdown table, and whether the CPU total is over the limit."""
    cpu = ci["user"] + ci["system"]
    over = cpu > CPU_LIMIT_S
    verdict = "over" if over else "within"
    lines = [
        "| Scope | Item | Runs | Seconds | Note |",
        "|---|---|---|---|---|",
        f"| CI | `{ci['command']}` wall | | {ci['wall']:.1f} | exit status {ci['exit']} |",
        f"| CI | user CPU | | {ci['user']:.1f} | |",
        f"| CI | system CPU | | {ci['system']:.1f} | |",
        f"| CI | user + system CPU | | {cpu:.1f} | {verdict} the limit of {CPU_LIMIT_S:.0f} s |",
    ]
    for name, (checks, benches) in configurations:
        for check, status, seconds in checks:
            if status != "n/a":
                lines.append(f"| {name} | check {check} | | {seconds:.1f} | {status}, signoff's time |")
        for check, bench, runs, seconds in benches:
            lines.append(f"| {name} | bench {bench}, {check} runs | {runs} | {seconds:.1f} | simulation time |")
    return "\n".join(lines), over


def pending_ci_time(path):
    """Whether the pending list has a row keyed ci_time. A missing list is an error."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CITimeError(f"{path}: cannot read ({error})") from None
    return any(line.split()[:1] == ["ci_time"] for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ninecornercomp.citime",
        description="Prints CI's time as one markdown table. Exits with 1 when the CPU total is over "
                    f"{CPU_LIMIT_S:.0f} s and the pending list has no ci_time row, and with 2 when a record "
                    "cannot be read.")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--time", type=Path, default=Path("build/ci_time.txt"),
                        help="the record of /usr/bin/time -v")
    parser.add_argument("--signoff", type=Path, default=Path("signoff"), help="the configurations' folder")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"),
                        help="the pending list, whose ci_time row lists an unmet CPU total")
    options = parser.parse_args(argv)
    try:
        listed = pending_ci_time(options.pending)
        ci = read_ci_time(options.time)
        configurations = [(name, configuration_times(options.build, name))
                          for name in configuration_names(options.signoff)]
    except CITimeError as error:
        print(f"citime: {error}", file=sys.stderr)
        return UNREADABLE

    text, over = table(ci, configurations)
    print(text)
    if over:
        cpu = ci["user"] + ci["system"]
        print(f"citime: CI took {cpu:.1f} CPU seconds, over the limit of {CPU_LIMIT_S:.0f} s", file=sys.stderr)
        if listed:
            print("citime: unmet and listed as ci_time in the pending list", file=sys.stderr)
            return 0
        return OVER
    return 0


if __name__ == "__main__":
    sys.exit(main())
