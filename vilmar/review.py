"""Design-review table reader."""

import io
import re
from pathlib import Path

COLUMNS = ("Finding", "Failing case", "Severity", "Fix or reason for none", "Covered by", "State")
SEVERITIES = ("high", "medium", "low")


class ReviewError(Exception):
    """A review table that cannot be read or breaks its own form."""


def parse(text, source="<review>"):
    """The table's rows as dictionaries keyed by column, in file order."""
    from docutils import nodes
    from docutils.core import publish_doctree
    from docutils.utils import SystemMessage

    # stop on the first warning, so a malformed table never reads as a short one
    settings = {"halt_level": 2, "report_level": 5, "warning_stream": io.StringIO(), "input_encoding": "utf-8"}
    try:
        tree = publish_doctree(text, source_path=source, settings_overrides=settings)
    except SystemMessage as error:
        raise ReviewError(f"{source} does not parse ({str(error).strip()})") from None

    tables = list(tree.findall(nodes.table))
    if len(tables) != 1:
        raise ReviewError(f"{source} holds {len(tables)} tables where one is expected")

    rows = []
    for row in tables[0].findall(nodes.row):
        rows.append([entry.astext().strip() for entry in row.findall(nodes.entry)])
    if not rows or tuple(rows[0]) != COLUMNS:
        header = ", ".join(rows[0]) if rows else "nothing"
        raise ReviewError(f"{source} has the header {header}, not {', '.join(COLUMNS)}")

    findings = []
    for number, cells in enumerate(rows[1:], start=1):
        label = cells[0] or f"row {number}"
        for column, cell in zip(COLUMNS, cells):
            if not cell:
                raise ReviewError(f"{source}: {label} has an empty cell under {column}")
        finding = dict(zip(COLUMNS, cells))

        # check the numbering
        expected = f"R{number}"
        if not re.fullmatch(r"R[0-9]+", finding["Finding"]):
            raise ReviewError(f"{source}: row {number} is named {finding['Finding']!r}, not R and a number")
        if finding["Finding"] != expected:
            raise ReviewError(f"{source}: row {number} is {finding['Finding']} where {expected} is expected")
        if finding["Severity"] not in SEVERITIES:
            raise ReviewError(f"{source}: {expected} has severity {finding['Severity']!r}, not {', '.join(SEVERITIES)}")
        findings.append(finding)
    if not findings:
        raise ReviewError(f"{source} has a header and no findings")
    return findings


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ReviewError(f"cannot read {path} ({error})") from None
    return parse(text, str(path))
