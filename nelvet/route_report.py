"""Stops the block build when the detailed router's last report holds a violation."""

import argparse
import re
import sys
from pathlib import Path

VIOLATION = re.compile(r"^violation type: (.+)$")
DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) on Layer \S+|comment: .*|cuts? .*)$")


class ReportError(ValueError):
    pass


def violations(text: str, source: str) -> list[str]:
    """One line per violation (its type and the lines under it); any other line is an error."""
    found: list[list[str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        head = VIOLATION.match(line)
        if head:
            found.append([head.group(1)])
        elif DETAIL.match(line) and found:
            found[-1].append(line.strip())
        else:
            raise ReportError(f"{source}:{number}: cannot read {line!r}")
    return [", ".join(parts) for parts in found]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="the detailed router's DRC report (5_route_drc.rpt)")
    arguments = parser.parse_args(argv)
    try:
        found = violations(arguments.report.read_text(), str(arguments.report))
    except OSError as error:
        print(f"route_report: cannot read {arguments.report}: {error.strerror or error}", file=sys.stderr)
        return 1
    except ReportError as error:
        print(f"route_report: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"route_report: {line}")
    print(f"route_report: {len(found)} violations left by the detailed router in {arguments.report}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
