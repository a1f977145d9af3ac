"""ngspice ASCII raw reader"""

from pathlib import Path

import pytest

from vilmar import raw

CASE = Path("tests/cases/two_plots.raw")


def test_two_plots_are_read_in_order():
    print("an op plot and a two-point ac plot")
    op, ac = raw.read(CASE)
    assert op.name == "Operating Point" and not op.complex
    assert op["v(a)"] == [1.5] and op["I(V1)"] == [-2e-3]
    assert ac.complex and ac.points == 2
    assert ac["v(a)"][1] == complex(0.4, -0.3)


def test_missing_vector_fails():
    print("a vector the plot does not hold")
    op = raw.read(CASE)[0]
    with pytest.raises(raw.RawError, match="no vector"):
        op["v(b)"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text[: text.rindex("\t")], "ends before point|garbled"),
    (lambda text: text.replace("-2.000000000000000e-03", "-2.0x-03"), "not a number"),
    (lambda text: text.replace("No. Points: 2", "No. Points: two"), "garbled variable or point count"),
    (lambda text: text.replace("Plotname: AC Analysis\n", ""), "no Plotname"),
    (lambda text: "", "holds no plot"),
    (lambda text: "Some other file\n" + text, "expected 'Title:'"),
])
def test_garbled_files_fail(change, message):
    print(f"garbled raw file: {message}")
    with pytest.raises(raw.RawError, match=message):
        raw.parse(change(CASE.read_text()))


def test_missing_file_fails(tmp_path):
    print("a raw file that was never written")
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "none.raw")


def test_blank_lines_between_points_are_skipped():
    print("ngspice's blank line between the points of a plot")
    text = CASE.read_text().replace(" 1\t2.0000", "\n 1\t2.0000")
    assert "\n\n 1\t" in text
    assert raw.parse(text)[1]["v(a)"][1] == complex(0.4, -0.3)
