#!/usr/bin/env python3
"""Time each bench of a signoff run spent, from its run folders."""

import sys
from pathlib import Path


def main(spec):
    spec = Path(spec)
    if not spec.is_dir():
        print(f"bench_times: {spec} is not a folder", file=sys.stderr)
        return 1
    print("| Bench | Runs | Run time, summed (min) | Longest run (min) |")
    print("|---|---|---|---|")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = []
        for run in (path for path in bench.iterdir() if path.is_dir()):
            # a run's span is from its deck to the last file that it wrote
            times = [item.stat().st_mtime for item in run.iterdir() if item.is_file()]
            if times:
                spans.append(max(times) - min(times))
        if spans:
            print(f"| {bench.name} | {len(spans)} | {sum(spans) / 60:.1f} | {max(spans) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mast_quiet/spec"))
