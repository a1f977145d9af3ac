"""Design-review table."""

from pathlib import Path

import pytest

from vilmar.review import COLUMNS, ReviewError, parse, read

ROOT = Path(__file__).resolve().parents[1]
SMALL = (ROOT / "tests/cases/review_small.rst").read_text()


def test_project_table_reads_whole():
    findings = read(ROOT / "doc/design_review.rst")
    print(f"doc/design_review.rst: R1 to R{len(findings)}")
    assert len(findings) >= 28
    assert all(finding[column] for finding in findings for column in COLUMNS)


def test_small_case_reads():
    findings = parse(SMALL)
    assert [finding["Finding"] for finding in findings] == ["R1", "R2", "R3"]
    assert findings[2]["Severity"] == "low"


@pytest.mark.parametrize(
    "old, new, says",
    [
        ("     - the FFT leaks\n", "     -\n", "R2 has an empty cell under Failing case"),
        ("     - copies under two names\n", "     - \n", "R3 has an empty cell under Fix"),
        ("   * - R2\n", "   * - R4\n", "row 2 is R4 where R2 is expected"),
        ("   * - R1\n", "   * - R0\n", "row 1 is R0 where R1 is expected"),
        ("   * - R3\n", "   * - Rx\n", "not R and a number"),
        ("     - medium\n", "     - severe\n", "severity 'severe'"),
        ("     - Covered by\n", "     - Test\n", "has the header"),
        ("     - lvs of a lone spiral\n", "", "does not parse"),
        ("   :header-rows: 1\n", "   :header-rows: one\n", "does not parse"),
    ],
)
def test_broken_table_fails(old, new, says):
    assert old in SMALL
    with pytest.raises(ReviewError, match=says):
        parse(SMALL.replace(old, new, 1))


def test_rows_out_of_order_fail_either_way():
    first, second = "   * - R1\n", "   * - R2\n"
    swapped = SMALL.replace(first, "@@").replace(second, first).replace("@@", second)
    with pytest.raises(ReviewError, match="row 1 is R2 where R1 is expected"):
        parse(swapped)
    gap = SMALL.replace("   * - R3\n", "   * - R5\n")
    with pytest.raises(ReviewError, match="row 3 is R5 where R3 is expected"):
        parse(gap)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ReviewError, match="cannot read"):
        read(tmp_path / "absent.rst")
    garbled = tmp_path / "garbled.rst"
    garbled.write_bytes(b"\xff\xfe\x00broken")
    with pytest.raises(ReviewError):
        read(garbled)
    plain = tmp_path / "plain.rst"
    plain.write_text("Findings\n========\n\nNo table here.\n")
    with pytest.raises(ReviewError, match="0 tables"):
        read(plain)
    header_only = tmp_path / "header.rst"
    header_only.write_text(SMALL.split("   * - R1")[0].replace(":header-rows: 1", ":header-rows: 0"))
    with pytest.raises(ReviewError, match="no findings"):
        read(header_only)
