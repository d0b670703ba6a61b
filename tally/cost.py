import argparse
import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


class CostError(ValueError):
    pass


# PROCESS TABLE

def parse_stat(text):
    """Return (command, cpu seconds) from one /proc/PID/stat line."""
    # The command sits in parentheses and may hold spaces or parentheses itself,
    # so the fields are split after its last closing parenthesis.
    start = text.find("(")
    end = text.rfind(")")
    if start < 0 or end < start:
        raise CostError(f"not a stat line: {text[:60]!r}")
    fields = text[end + 2:].split()
    if len(fields) < 13:
        raise CostError(f"short stat line: {text[:60]!r}")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError as error:
        raise CostError(f"garbled stat line: {text[:60]!r}") from error
    return text[start + 1:end], (user + system) / TICKS


def run_of(argv, under="/"):
    """The (bench, corner) of an ngspice command line whose deck lies in a
    signoff run folder (.../spec/BENCH/CORNER/run.sp) below the folder
    under, else None."""
    if not argv or not os.path.basename(argv[0]).startswith("ngspice"):
        return None
    for word in argv[1:]:
        parts = Path(word).parts
        if word.endswith(".sp") and len(parts) >= 4 and parts[-4] == "spec":
            if not Path(os.path.abspath(word)).is_relative_to(os.path.abspath(under)):
                return None
            return parts[-3], parts[-2]
    return None


def snapshot(proc="/proc", under="/"):
    """CPU seconds so far of every ngspice run below the folder under, by
    process id."""
    runs = {}
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            argv = Path(entry.path, "cmdline").read_bytes().split(b"\0")
            stat = Path(entry.path, "stat").read_text()
        except OSError:
            continue
        key = run_of([word.decode(errors="replace") for word in argv if word], under)
        if key is not None:
            runs[int(entry.name)] = (key, parse_stat(stat)[1])
    return runs


# RECORD

def watch(record, interval, proc="/proc", under="/"):
    """Append 'pid bench corner seconds' lines until SIGTERM or SIGINT."""
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(1))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(1))
    with open(record, "a") as out:
        while not stopping:
            for pid, ((bench, corner), seconds) in snapshot(proc, under).items():
                out.write(f"{pid} {bench} {corner} {seconds:.2f}\n")
            out.flush()
            time.sleep(interval)


def read_record(path):
    """Largest CPU seconds seen for each process, with its bench and corner."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no CPU record at {path}")
    runs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 4:
            raise CostError(f"{path}:{number}: expected 'pid bench corner seconds'")
        try:
            pid, seconds = int(words[0]), float(words[3])
        except ValueError as error:
            raise CostError(f"{path}:{number}: garbled line") from error
        bench, corner = words[1], words[2]
        if pid in runs and runs[pid][0] != (bench, corner):
            raise CostError(f"{path}:{number}: process {pid} names two runs")
        previous = runs.get(pid, ((bench, corner), 0.0))[1]
        runs[pid] = ((bench, corner), max(previous, seconds))
    return runs


def by_bench(runs):
    """{bench: (run count, total CPU minutes, longest run in minutes)}."""
    table = {}
    for (bench, _), seconds in runs.values():
        count, total, longest = table.get(bench, (0, 0.0, 0.0))
        table[bench] = (count + 1, total + seconds / 60, max(longest, seconds / 60))
    return table


def report(runs):
    table = by_bench(runs)
    if not table:
        raise CostError("the record holds no ngspice run")
    lines = [f"{'bench':<24}{'runs':>6}{'CPU min':>10}{'longest':>10}"]
    for bench in sorted(table, key=lambda name: -table[name][1]):
        count, total, longest = table[bench]
        lines.append(f"{bench:<24}{count:>6}{total:>10.1f}{longest:>10.1f}")
    lines.append(f"{'all ngspice runs':<24}{len(runs):>6}{sum(row[1] for row in table.values()):>10.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the ngspice runs of a signoff run.")
    parser.add_argument("record")
    parser.add_argument("--watch", action="store_true", help="sample /proc until stopped")
    parser.add_argument("--interval", type=float, default=5.0)
    parser.add_argument("--under", default=".", help="count only runs whose deck lies below this folder")
    args = parser.parse_args(argv)
    try:
        if args.watch:
            watch(args.record, args.interval, under=args.under)
        else:
            print(report(read_record(args.record)))
    except CostError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
