#!/usr/bin/env python3
# Stands in for signoff sim in the wire-load runner's tests: every row of the bench at the limit (met), written as
# signoff writes spec/table.md and spec/values.csv. STAND_IN_MISS=BENCH:CORNER:SCALE:ROW misses that row and
# STAND_IN_TIMEOUT=BENCH:CORNER:SCALE stops that job as a time-out, both with exit status 1.
import os
import sys
import tomllib
from pathlib import Path

arguments = sys.argv[1:]
if arguments[:1] != ["sim"] or "--corner" not in arguments or "--at" not in arguments:
    print(f"stand-in signoff: cannot read {arguments}", file=sys.stderr)
    sys.exit(2)
config, bench = arguments[1], arguments[2]
corner = arguments[arguments.index("--corner") + 1]
scale = float(arguments[arguments.index("--at") + 1].removeprefix("wire_scale="))
point = f"{bench}:{corner}:{scale:g}"

rows = [row for row in tomllib.loads(Path("signoff/soartx.limits.toml").read_text())["spec"]
        if row["figure"].startswith(bench + ".")]
timeout = os.environ.get("STAND_IN_TIMEOUT") == point
missed = os.environ.get("STAND_IN_MISS", "")

spec = Path("build/signoff") / f"soartx.sim.{bench}" / "spec"
spec.mkdir(parents=True, exist_ok=True)
where = f"{corner} wire_scale={scale}"
table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
values = ["row,where,value,unit,netlist"]
status = 0
for row in rows:
    about = row["about"].replace("|", r"\|")
    limit = row.get("min", row.get("max"))
    value = limit
    if missed == f"{point}:{row['name']}":
        value = limit - 1 if "min" in row else limit + 1
    stretch = " (stretch)" * bool(row.get("stretch"))
    words = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
    if timeout:
        table.append(f"| {about} | {words} |  | {row['unit']} |  |  |  | not measured{stretch} |")
        status = 1
        continue
    word = "met" if value == limit else "missed"
    status |= word == "missed" and not row.get("stretch")
    table.append(f"| {about} | {words} | {value:g} | {row['unit']} | {where} | {value:g} | {value:g} | {word}{stretch} |")
    values.append(f"{row['name']},{where},{value:g},{row['unit']},configured")
(spec / "table.md").write_text("\n".join(table) + "\n")
(spec / "values.csv").write_text("\n".join(values) + "\n")
if timeout:
    print(f"{bench} {corner} wire_scale={scale}: the command of bench {bench} had not finished after 75 minutes")
else:
    print(f"{bench} {corner} wire_scale={scale}: figures printed")
sys.exit(status)
