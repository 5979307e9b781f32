#!/usr/bin/env python3
import argparse
import collections
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from test_trim import SPANS_UA, UNTRIMMED_SPREAD, CurveTester, MissedCounts, span_dac  # noqa: E402


def load_procedure(path):
    if path is None:
        from trim import procedure
        return procedure
    spec = importlib.util.spec_from_file_location("procedure_under_test", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description="Refusals of healthy synthetic parts that lose counts at random.")
    parser.add_argument("--procedure", type=Path, help="a copy of trim/procedure.py to judge instead of the tree's")
    parser.add_argument("--draws", type=int, default=20, help="parts a DAC and offset")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--rate", type=float, default=0.02, help="probability that a count is lost")
    arguments = parser.parse_args(argv)
    procedure = load_procedure(arguments.procedure)

    # both DAC shapes at the three spans
    dacs = [span_dac(span) for span in SPANS_UA] + \
           [{"gain_ua": 0.243 * span / 7.6, "sign_step_ua": 0.31 * span / 7.6} for span in SPANS_UA]
    part = 0
    refusals = collections.Counter()
    flagged = 0
    beyond = 0
    for dac in dacs:
        for raw in UNTRIMMED_SPREAD:
            for _ in range(arguments.draws):
                tester = CurveTester(raw, fault=MissedCounts(arguments.rate, arguments.seed, part), **dac)
                part += 1
                try:
                    result = procedure.trim(tester)
                except procedure.TrimError as error:
                    refusals[type(error).__name__] += 1
                    continue
                if result.flags:
                    flagged += 1
                elif abs(tester.trip(result.code) - procedure.TARGET_UA) > procedure.RESIDUAL_BOUND_UA + 1e-9:
                    beyond += 1

    refused = sum(refusals.values())
    print(f"parts {part}, refused {refused} ({100 * refused / part:.2f}%), flagged {flagged}, "
          f"written without a flag beyond the bound {beyond}")
    for name, count in sorted(refusals.items()):
        print(f"  {name} {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
