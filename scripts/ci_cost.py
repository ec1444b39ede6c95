"""CPU time and peak memory of a CI run, by sign-off bench, from polling /proc.

Run beside a CI run of a clone: python3 scripts/ci_cost.py --root CLONE --pid PID --out FILE.
Each process whose working folder or SIGNOFF_DIR lies in the clone is charged to the bench
folder below build/signoff/CONFIG/, and everything else in the clone to "build and tests".
A process is seen at each poll, so up to one poll interval of its CPU time before it exits is
missed, and a process shorter than that may be missed whole; the run's own total comes from
the shell's time of the whole run.
"""

import argparse
import json
import os
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def process_folder(pid):
    """The folder a process works for: its SIGNOFF_DIR if it has one, else its working folder."""
    try:
        environ = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        for entry in environ:
            if entry.startswith(b"SIGNOFF_DIR="):
                return entry.split(b"=", 1)[1].decode(errors="replace")
        return os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None


def cpu_seconds(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / TICK


def peak_rss_kb(pid):
    try:
        for line in Path(f"/proc/{pid}/status").read_text().splitlines():
            if line.startswith("VmHWM:"):
                return int(line.split()[1])
    except OSError:
        pass
    return 0


def bench_key(folder, root):
    """CONFIG/BENCH for a folder below build/signoff, else the bucket of the rest of the clone."""
    path = Path(folder)
    try:
        parts = path.relative_to(root / "build/signoff").parts
    except ValueError:
        return "build and tests" if path == root or root in path.parents else None
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{parts[0]}/{parts[2]}"
    return "/".join(parts[:2]) if parts else "signoff"


def poll(root, watched, interval):
    seen = {}
    while Path(f"/proc/{watched}").exists():
        for entry in os.scandir("/proc"):
            if not entry.name.isdigit():
                continue
            pid = int(entry.name)
            folder = process_folder(pid)
            key = bench_key(folder, root) if folder else None
            cpu = cpu_seconds(pid)
            if key is None or cpu is None:
                continue
            record = seen.setdefault(pid, {"key": key, "cpu": 0.0, "rss_kb": 0})
            record["cpu"] = max(record["cpu"], cpu)
            record["rss_kb"] = max(record["rss_kb"], peak_rss_kb(pid))
        time.sleep(interval)
    return seen


def summary(seen):
    benches = {}
    for record in seen.values():
        bench = benches.setdefault(record["key"], {"cpu_min": 0.0, "peak_rss_mb": 0.0, "processes": 0})
        bench["cpu_min"] += record["cpu"] / 60
        bench["peak_rss_mb"] = max(bench["peak_rss_mb"], record["rss_kb"] / 1024)
        bench["processes"] += 1
    return dict(sorted(benches.items(), key=lambda item: -item[1]["cpu_min"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, required=True, help="the clone that CI runs in")
    parser.add_argument("--pid", type=int, required=True, help="the CI run's process; polling ends with it")
    parser.add_argument("--out", type=Path, required=True, help="JSON file of the table")
    parser.add_argument("--interval", type=float, default=0.5, help="seconds between polls")
    args = parser.parse_args()

    benches = summary(poll(args.root.resolve(), args.pid, args.interval))
    args.out.write_text(json.dumps(benches, indent=2) + "\n")
    total = sum(bench["cpu_min"] for bench in benches.values())
    print(f"{'bench':40s} {'CPU min':>8s} {'share':>6s} {'peak MB':>8s}")
    for key, bench in benches.items():
        print(f"{key:40s} {bench['cpu_min']:8.1f} {100 * bench['cpu_min'] / total:5.1f}% {bench['peak_rss_mb']:8.0f}")
    print(f"{'seen in all':40s} {total:8.1f}")


if __name__ == "__main__":
    main()
