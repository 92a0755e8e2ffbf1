# ----------------------------------------------------------------------------
# cpu_time.py: CPU time of one wake and of the whole sign-off run
# ----------------------------------------------------------------------------

import argparse
import datetime
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "runs" / "r6_cpu_time.txt"


def start(command, log):
    handle = open(log, "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT), handle, time.time()


def finish(process, handle, started):
    """Exit status, wall minutes and CPU minutes of one command and its children."""
    _, status, usage = os.wait4(process.pid, 0)
    handle.close()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (time.time() - started) / 60, (usage.ru_utime + usage.ru_stime) / 60


def last_line(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    return lines[-1] if lines else "(no output)"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=7)
    args = parser.parse_args()

    logs = ROOT / "build" / "records"
    logs.mkdir(parents=True, exist_ok=True)
    wake = ["signoff", "sim", "signoff/bawosc.toml", "wake", "--corner", "typ"]
    whole = ["signoff", "run", "signoff/bawosc.toml", "-j", str(args.jobs)]

    # The single wake runs beside the whole run, on a core of its own.
    runs = {"wake": (wake, start(wake, logs / "wake_typ.log")),
            "whole": (whole, start(whole, logs / "signoff_run.log"))}
    results = {name: finish(*started) for name, (_, started) in runs.items()}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = ["r6_cpu_time: CPU time of one wake and of the whole sign-off run", "",
             f"date      {datetime.date.today().isoformat()}",
             f"circuit   schematic at commit {commit}",
             f"machine   {os.cpu_count()} cores, one thread a ngspice run", ""]
    for name, (command, _) in runs.items():
        code, wall, cpu = results[name]
        lines.append(f"command   {' '.join(command)}")
        lines.append(f"          exit {code}, {wall:.1f} min wall, {cpu:.1f} min CPU")
    lines += ["", f"one wake at typ        {results['wake'][2]:.1f} min CPU",
              f"whole signoff run      {results['whole'][1]:.1f} min wall, {results['whole'][2]:.1f} min CPU "
              f"on -j {args.jobs}",
              f"verdict                {last_line(logs / 'signoff_run.log')}"]
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text())
    return 0 if all(result[0] == 0 for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
