import json
import math
import sys
from pathlib import Path

ROUTE = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
         "detailedroute__route__net__unrouted")
# pins over the liberty's limits at either corner
DRIVE = {"max_slew_violations": "finish__timing__drv__max_slew",
         "max_capacitance_violations": "finish__timing__drv__max_cap",
         "max_fanout_violations": "finish__timing__drv__max_fanout"}


def metric(logs, stage, key):
    path = Path(logs) / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    except KeyError:
        raise ValueError(f"{path}: no metric {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is not a number: {value!r}")
    return value


def count(logs, stage, key):
    value = metric(logs, stage, key)
    if value < 0 or value != int(value):
        raise ValueError(f"{stage}.json: {key} is not a count: {value!r}")
    return int(value)


def figures(logs):
    values = {"violations": sum(count(logs, "5_2_route", key) for key in ROUTE),
              "setup_slack_ns": metric(logs, "6_report", "finish__timing__setup__ws"),
              "hold_slack_ns": metric(logs, "6_report", "finish__timing__hold__ws")}
    for name, key in DRIVE.items():
        values[name] = count(logs, "6_report", key)
    return values


def main():
    try:
        values = figures(sys.argv[1])
    except ValueError as error:
        raise SystemExit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")


if __name__ == "__main__":
    main()
