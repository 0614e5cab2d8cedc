"""Parallel signoff runs that the machine can hold: the cores this process may use, and one per 3 GiB available."""

import os
import sys

RUN_BYTES = 3 * 2**30


def available_bytes(meminfo="/proc/meminfo"):
    with open(meminfo) as file:
        for line in file:
            fields = line.split()
            if fields and fields[0] == "MemAvailable:":
                if len(fields) != 3 or fields[2] != "kB":
                    raise ValueError(f"{meminfo}: garbled line {line.strip()!r}")
                return int(fields[1]) * 1024
    raise ValueError(f"{meminfo}: no MemAvailable line")


def jobs(cores, memory):
    if cores < 1:
        raise ValueError(f"no cores to run on ({cores})")
    by_memory = memory // RUN_BYTES
    if by_memory < 1:
        raise ValueError(f"{memory / 2**30:.1f} GiB available holds no run of 3 GiB")
    return min(cores, by_memory)


def main(argv=None):
    try:
        print(jobs(len(os.sched_getaffinity(0)), available_bytes()))
    except (OSError, ValueError) as error:
        print(f"jobs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
