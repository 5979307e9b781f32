import argparse
import json
import sys
from pathlib import Path

CASE_KEYS = {"description", "generator", "runs"}
RUN_KEYS = {"corner", "staircases", "result"}


class ReplayError(Exception):
    pass


class ReplayTester:
    """Answers the procedure's staircases from a recorded run; a staircase that was not recorded is an error."""

    def __init__(self, staircases):
        self.answers = {}
        for index, entry in enumerate(staircases):
            try:
                key = (int(entry["code"]), tuple(round(float(value), 6) for value in entry["amplitudes_ua"]))
                readings = [int(value) for value in entry["readings"]]
            except (KeyError, TypeError, ValueError) as error:
                raise ReplayError(f"staircase {index} is unreadable: {error!r}") from None
            if key in self.answers and self.answers[key] != readings:
                raise ReplayError(f"staircase {index} repeats code {key[0]} with other readings")
            self.answers[key] = readings
        if not self.answers:
            raise ReplayError("the run recorded no staircase")
        self.asked = []
        self.entries = []

    def staircase(self, code, amplitudes):
        key = (int(code), tuple(round(float(value), 6) for value in amplitudes))
        self.asked.append(key)
        if key not in self.answers:
            raise ReplayError(f"staircase at code {code} from {amplitudes[0]:g} uA was not recorded")
        return list(self.answers[key])

    def log_result(self, entry):
        self.entries.append(entry)


# CASE FROM A RUN
def trim_phase(record_path):
    """Trim-phase staircases and the procedure's entry from one run's staircases.json."""
    try:
        record = json.loads(Path(record_path).read_text())
    except (OSError, ValueError) as error:
        raise ReplayError(f"{record_path}: {error}") from None
    if not isinstance(record, list):
        raise ReplayError(f"{record_path} is not a list of staircases")
    staircases = [entry for entry in record if entry.get("phase") == "trim" and "result" not in entry]
    results = [entry for entry in record if "result" in entry]
    if not staircases:
        raise ReplayError(f"{record_path} holds no trim staircase")
    if len(results) != 1:
        raise ReplayError(f"{record_path} holds {len(results)} results of the procedure, not one")
    result = {key: value for key, value in results[0].items() if key != "phase"}
    return [{key: entry[key] for key in ("code", "amplitudes_ua", "readings")} for entry in staircases], result


def load_case(path):
    try:
        case = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReplayError(f"{path}: {error}") from None
    if not isinstance(case, dict) or set(case) != CASE_KEYS:
        raise ReplayError(f"{path} needs exactly the keys {sorted(CASE_KEYS)}")
    if not isinstance(case["runs"], list) or not case["runs"]:
        raise ReplayError(f"{path} has no runs")
    for run in case["runs"]:
        if not isinstance(run, dict) or set(run) != RUN_KEYS:
            raise ReplayError(f"{path}: a run needs exactly the keys {sorted(RUN_KEYS)}")
    return case


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a known-answer case from trim bench runs.")
    parser.add_argument("runs", type=Path, help="folder of the bench's runs, one subfolder a corner")
    parser.add_argument("case", type=Path)
    parser.add_argument("--description", required=True)
    parser.add_argument("--generator", required=True)
    arguments = parser.parse_args(argv)
    folders = sorted(path for path in arguments.runs.iterdir() if path.is_dir()) if arguments.runs.is_dir() else []
    if not folders:
        print(f"replay: no runs under {arguments.runs}", file=sys.stderr)
        return 1
    runs = []
    try:
        for folder in folders:
            staircases, result = trim_phase(folder / "staircases.json")
            runs.append({"corner": folder.name, "staircases": staircases, "result": result})
    except ReplayError as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    case = {"description": arguments.description, "generator": arguments.generator, "runs": runs}
    arguments.case.write_text(json.dumps(case, indent=1) + "\n")
    for run in runs:
        print(f"{run['corner']}: {run['result'].get('refusal') or run['result'].get('code')}, "
              f"{len(run['staircases'])} staircases")
    return 0


if __name__ == "__main__":
    sys.exit(main())
