import argparse
import re
import sys
from pathlib import Path

FIGURES = ("untrimmed_mv", "wake_code", "search_code", "residual_signed_mv")


def read(log):
    text = log.read_text()
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if match:
            found[name] = float(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        errors = re.findall(r"^(?:error: .*|.*[Tt]imestep too small.*)$", text, re.MULTILINE)
        raise ValueError(f"{log}: no {', '.join(missing)}" + (f" ({errors[0].strip()})" if errors else ""))
    return found


def table(folders):
    rows = []
    failures = []
    for folder in folders:
        logs = sorted(Path(folder).glob("spec/offset/*sample*/run.log"))
        if not logs:
            failures.append(f"{folder}: no mismatch draws of the offset bench")
        for log in logs:
            try:
                rows.append((log.parent.name, read(log)))
            except ValueError as error:
                failures.append(str(error))
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake code against the code found by cal_req, from the offset bench's run folders")
    parser.add_argument("folders", nargs="+", help="signoff sim output folders of the offset bench")
    args = parser.parse_args(argv)
    rows, failures = table(args.folders)
    print(f"{'draw':<28} {'untrimmed mV':>12} {'wake':>5} {'cal_req':>7} {'residual mV':>11}  codes")
    for name, found in rows:
        same = "same" if found["wake_code"] == found["search_code"] else "differ"
        print(f"{name:<28} {found['untrimmed_mv']:12.2f} {found['wake_code']:5.0f} {found['search_code']:7.0f} "
              f"{found['residual_signed_mv']:11.2f}  {same}")
    differ = sum(found["wake_code"] != found["search_code"] for _, found in rows)
    print(f"codes_differ = {differ}")
    print(f"draws = {len(rows)}")
    for failure in failures:
        print(f"error: {failure}")
    return 1 if failures or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
