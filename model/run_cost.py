# ============================================================================
#  run_cost.py             simulator work of a transient run
# ============================================================================
"""Print the Newton iterations and time points that ngspice reports for a run.

The deck ends its control block with ``rusage traniter tranpoints``, and
ngspice writes the two counts to the run's log.  A count is repeatable for a
netlist and its options, whatever else the machine runs, so the CPU budget of
a bench is held as a count rather than as seconds.
"""

import os
import re
import sys
from pathlib import Path

COUNTS = {
    "newton_iterations": "Transient iterations",
    "time_points": "Transient timepoints",
}


class RunCostError(ValueError):
    """The log is missing or does not hold exactly one of each count."""


def read_counts(text):
    """Return the counts of a log's text, by their figure names."""
    counts = {}
    for name, label in COUNTS.items():
        pattern = re.compile(rf"^\s*{label}\s*=\s*(\S*)\s*$", re.MULTILINE)
        values = pattern.findall(text)
        if len(values) != 1:
            raise RunCostError(f"{len(values)} lines of '{label}' in the log, expected one")
        if not values[0].isdigit():
            raise RunCostError(f"'{label}' is not a count: '{values[0]}'")
        counts[name] = int(values[0])
    if counts["newton_iterations"] < counts["time_points"]:
        raise RunCostError("fewer Newton iterations than time points")
    return counts


def main(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise RunCostError(f"{log}: no such file")
    for name, value in read_counts(log.read_text(errors="replace")).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except RunCostError as error:
        sys.exit(f"run_cost: {error}")
