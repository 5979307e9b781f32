import csv
import sys
from pathlib import Path


def join(target, sources):
    if not sources:
        raise SystemExit("join_csv: no tables to join")
    header = None
    rows = []
    for source in sources:
        with open(source, newline="") as handle:
            reader = csv.reader(handle)
            first = next(reader, None)
            if first is None:
                raise SystemExit(f"join_csv: {source} is empty")
            if header is not None and first != header:
                raise SystemExit(f"join_csv: {source} has other columns")
            header = first
            rows += list(reader)
    with open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


if __name__ == "__main__":
    join(Path(sys.argv[1]), [Path(name) for name in sys.argv[2:]])
