"""Command line"""

import argparse
import sys
from pathlib import Path

from . import checks, report, study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aver", description="Characterise sky130 sequential cells.")
    parser.add_argument("command", choices=["study", "sample", "check", "report"],
                        help="study: characterise every cell and corner built so far; sample: the CI sample; "
                             "check: own checks on the written libraries; report: the reports of the last study")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--study", action="store_true", help="check: every built library, not only the CI sample")
    options = parser.parse_args(argv)
    root = Path(options.root).resolve()
    if options.command == "study":
        study.run(study.BUILT, root)
    elif options.command == "sample":
        study.run(study.SAMPLE, root)
    elif options.command == "check":
        return 1 if checks.run(root, study.BUILT if options.study else study.SAMPLE) else 0
    else:
        report.write(root, study.BUILT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
