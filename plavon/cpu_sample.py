"""CPU time of every process working below a folder, sampled: python3 -m plavon.cpu_sample FOLDER OUT UNTIL

For a signoff run whose decks print no CPU time of their own. Every two seconds each process whose
working folder lies below FOLDER is read from /proc, and OUT is rewritten with one line a process:
its id and start, its command name, its working folder and its CPU seconds at the last sample. The
sampler stops once the file UNTIL exists. A process that ends between two samples loses at most
two seconds, and one that starts and ends between them is not seen.
"""

import os
import sys
import time

INTERVAL = 2.0


def sample(folder, seen, ticks):
    for pid in filter(str.isdigit, os.listdir("/proc")):
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
            if not cwd.startswith(folder):
                continue
            with open(f"/proc/{pid}/stat") as handle:
                stat = handle.read()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        # utime, stime and the start time, counted from the state field
        seconds = (int(fields[11]) + int(fields[12])) / ticks
        seen[f"{pid}:{fields[19]}"] = (name, cwd, seconds)


def write(path, seen):
    temporary = f"{path}.tmp"
    with open(temporary, "w") as handle:
        for key, (name, cwd, seconds) in seen.items():
            handle.write(f"{key}\t{name}\t{cwd}\t{seconds:.2f}\n")
    os.replace(temporary, path)


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    folder, out, until = os.path.realpath(argv[0]) + os.sep, argv[1], argv[2]
    ticks, seen = os.sysconf("SC_CLK_TCK"), {}
    while True:
        sample(folder, seen, ticks)
        write(out, seen)
        if os.path.exists(until):
            return 0
        time.sleep(INTERVAL)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
