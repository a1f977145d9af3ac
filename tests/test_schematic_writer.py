"""Schematic size writer tests."""

import difflib
import glob
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vilmar.netlist import read_subckt
from vilmar.views.schematic import SchematicError, parse, read_instances, render, spice_text, write_sizes

CASES = Path(__file__).resolve().parent / "cases"
STAGE = CASES / "sizes_stage.sch"
VALUES = CASES / "sizes_values.sch"
XSCHEM_KIT = "ihp-sg13g2/libs.tech/xschem"

SIZES = {
    "M1": {"w": "7.5u", "ng": 4},
    "Ls": {"d": 95e-6, "nr_r": 3},
    "Rfb": {"l": "6.2e-6"},
    "Cfb": {"w": "12.5e-6", "l": 12.5e-6},
}
WRITTEN = {
    "M1": {"w": "7.5u", "ng": "4"},
    "Ls": {"d": "9.5e-05", "nr_r": "3"},
    "Rfb": {"l": "6.2e-6"},
    "Cfb": {"w": "12.5e-6", "l": "1.25e-05"},
}


@pytest.fixture
def stage(tmp_path):
    copy = tmp_path / "sizes_stage.sch"
    shutil.copyfile(STAGE, copy)
    return copy


def by_name(path):
    return {instance.name: instance for instance in read_instances(path)}


def leftovers(folder):
    return sorted(path.name for path in folder.iterdir() if path.name.endswith(".tmp"))


def outside(data, spans):
    """The bytes of DATA between and around SPANS."""
    pieces = []
    last = 0
    for start, end in sorted(spans):
        pieces.append(data[last:start])
        last = end
    pieces.append(data[last:])
    return pieces


def xschem(schematic, folder, *options, **variables):
    """Run xschem in batch on SCHEMATIC with a fresh HOME, as the build does."""
    rcfile = Path(os.environ["PDK_ROOT"]) / XSCHEM_KIT / "xschemrc"
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert rcfile.is_file(), f"no xschemrc at {rcfile}"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", PWD=str(folder), **variables)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set lvs_netlist 1",
               "-o", str(output), *options, str(schematic)]
    run = subprocess.run(command, env=environment, cwd=folder, capture_output=True, text=True, timeout=300)
    return run, output


def test_case_read_as_drawn():
    print(f"read {STAGE.name}: names, symbols, values and spans, with the braces of text, wire and note skipped")
    instances = read_instances(STAGE)
    data = STAGE.read_bytes()
    names = [instance.name for instance in instances]
    print(f"  instances {names}")
    assert names[:5] == ["M1", "Ls", "Rfb", "Cfb", "NOTE"]
    assert len(instances) == 15

    found = {instance.name: instance for instance in instances}
    assert found["M1"].symbol == "sg13g2_pr/sg13_lv_nmos.sym"
    assert found["Ls"].symbol == "sg13g2_pr/inductor.sym"
    assert found["Rfb"].symbol == "sg13g2_pr/rppd.sym"
    assert found["Cfb"].symbol == "sg13g2_pr/cap_cmim.sym"
    assert found["M1"].values() == {"name": "M1", "l": "0.13u", "w": "5u", "ng": "2", "m": "1",
                                    "model": "sg13_lv_nmos", "spiceprefix": "X"}
    assert found["Cfb"].values()["w"] == "7.0e-6"

    # check the note's w=1u stays text inside its quoted value
    note = found["NOTE"].values()
    print(f"  NOTE keys {sorted(note)}")
    assert sorted(note) == ["name", "only_toplevel", "value"]
    assert note["value"].startswith('"* \\"sizes\\" for M1') and note["value"].endswith(".param ratio={2*1}\"")

    # check every span holds exactly its value, where the value has no escapes
    for instance in instances:
        for attribute in instance.attributes.values():
            raw = data[attribute.start:attribute.end].decode()
            if "\\" not in raw:
                assert raw == attribute.value, f"{instance.name} {attribute.key}: span holds {raw!r}"


def test_write_then_read(stage):
    print(f"write {SIZES} into a copy of {STAGE.name} and read them back")
    assert write_sizes(stage, SIZES) is True
    found = by_name(stage)
    for name, values in WRITTEN.items():
        read = {key: found[name].values()[key] for key in values}
        print(f"  {name}: {read}")
        assert read == values

    # check everything else reads as before
    before = by_name(STAGE)
    for name, instance in found.items():
        unchanged = {key: value for key, value in instance.values().items() if key not in WRITTEN.get(name, {})}
        assert unchanged == {key: value for key, value in before[name].values().items() if key in unchanged}
    assert leftovers(stage.parent) == []


@pytest.mark.parametrize("newline", ["\n", "\r\n"])
def test_only_asked_values_change(tmp_path, newline):
    print(f"bytes outside the {sum(map(len, SIZES.values()))} asked values stay, with {newline!r} line ends")
    path = tmp_path / "stage.sch"
    path.write_bytes(STAGE.read_bytes().replace(b"\n", newline.encode()))
    old = path.read_bytes()
    old_spans = [(found.attributes[key].start, found.attributes[key].end)
                 for name, found in by_name(path).items() for key in SIZES.get(name, {})]
    write_sizes(path, SIZES)
    new = path.read_bytes()
    new_spans = [(found.attributes[key].start, found.attributes[key].end)
                 for name, found in by_name(path).items() for key in SIZES.get(name, {})]

    # show the diff, then compare every byte around the values
    diff = list(difflib.unified_diff(old.decode().splitlines(), new.decode().splitlines(), lineterm="", n=0))
    for line in diff:
        print(f"  {line!r}")
    assert len(old_spans) == len(new_spans) == 7
    assert outside(old, old_spans) == outside(new, new_spans)
    assert sum(line.startswith("-") and not line.startswith("---") for line in diff) == 6
    assert new.count(b"\r\n") == old.count(b"\r\n")


def test_render_leaves_disk_alone(stage):
    print("render returns the new text as str or bytes, writes nothing, and equals what write_sizes writes")
    old = stage.read_bytes()
    os.utime(stage, ns=(1_000_000_000, 1_000_000_000))
    text = stage.read_text()
    rendered = render(text, SIZES)
    assert isinstance(rendered, str) and rendered != text
    assert render(old, SIZES) == rendered.encode()
    assert render(text, {}) == text
    assert stage.read_bytes() == old and stage.stat().st_mtime_ns == 1_000_000_000

    # compare with the file that write_sizes leaves
    write_sizes(stage, SIZES)
    assert stage.read_bytes() == rendered.encode()


WRONG = {
    "missing instance": ({"M9": {"w": "5u"}}, ["instance M9", "not in the schematic"]),
    "instance named in another case": ({"m1": {"w": "5u"}}, ["instance m1", "it has M1"]),
    "missing attribute": ({"M1": {"nf": 2}}, ["instance M1, attribute nf", "no such attribute"]),
    "attribute only in the note's text": ({"NOTE": {"w": "2u"}}, ["instance NOTE, attribute w", "no such attribute"]),
    "non-numeric attribute": ({"Rfb": {"model": "5"}},
                              ["instance Rfb, attribute model", "'rppd' is not a SPICE number"]),
    "non-numeric new value": ({"M1": {"w": "wide"}}, ["instance M1, attribute w", "'wide' is not a SPICE number"]),
    "new value with a space": ({"M1": {"w": "5 u"}}, ["instance M1, attribute w", "'5 u' is not a SPICE number"]),
    "new value not a number": ({"M1": {"w": None}}, ["instance M1, attribute w", "None is not a SPICE number"]),
    "one bad among good sizes": ({"M1": {"w": "6u"}, "Cfb": {"w": "8e-6", "l": "8e-6x)"}},
                                 ["instance Cfb, attribute l", "'8e-6x)' is not a SPICE number"]),
}


@pytest.mark.parametrize("case", WRONG)
def test_wrong_request_fails_and_writes_nothing(stage, case):
    sizes, words = WRONG[case]
    print(f"{case}: {sizes} fails and the file keeps its bytes")
    old = stage.read_bytes()
    os.utime(stage, ns=(1_000_000_000, 1_000_000_000))
    with pytest.raises(SchematicError) as error:
        write_sizes(stage, sizes)
    message = str(error.value)
    print(f"  {message}")
    for word in [str(stage), *words]:
        assert word in message
    assert stage.read_bytes() == old
    assert stage.stat().st_mtime_ns == 1_000_000_000
    assert leftovers(stage.parent) == []


def test_every_wrong_request_named_at_once(stage):
    print("one error lists every wrong request")
    sizes = {"M9": {"w": "5u"}, "M1": {"nf": 2, "model": "5u", "w": "x"}, "Ls": {"d": "80u"}}
    with pytest.raises(SchematicError) as error:
        render(stage.read_text(), sizes, source=str(stage))
    lines = str(error.value).splitlines()
    for line in lines:
        print(f"  {line}")
    assert len(lines) == 4
    assert all(line.startswith(f"{stage}: instance ") for line in lines)


GARBLED = {
    "sizes_missing_brace.sch": "line 15: instance of sg13g2_pr/rppd.sym holds an unescaped {",
    "sizes_extra_brace.sch": "line 10: cannot parse 'ng=1', an attribute outside its block",
    "sizes_unclosed_end.sch": "line 8: instance of sg13g2_pr/sg13_lv_nmos.sym opens a brace that is never closed",
    "sizes_no_block.sch": "line 7: instance of sg13g2_pr/sg13_lv_nmos.sym has no attribute block",
    "sizes_twin_names.sch": "instances at lines 7 and 15 are both named M1",
    "sizes_twin_case.sch": "instances at lines 7 and 15 are named M1 and m1",
    "sizes_open_quote.sch": "line 7: the value of attribute value never ends",
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_schematic_refused(tmp_path, name):
    print(f"{name} is refused when read and when written, and keeps its bytes")
    path = tmp_path / name
    shutil.copyfile(CASES / name, path)
    old = path.read_bytes()
    with pytest.raises(SchematicError) as error:
        read_instances(path)
    print(f"  {error.value}")
    assert str(error.value).startswith(str(path)) and GARBLED[name] in str(error.value)
    with pytest.raises(SchematicError):
        write_sizes(path, {"M1": {"w": "6u"}})
    assert path.read_bytes() == old
    assert leftovers(tmp_path) == []


@pytest.mark.parametrize("text, reason", [("", "no xschem version record"),
                                           ("* a SPICE deck\nR1 a b 1k\n", "cannot parse '* a SPICE deck'")])
def test_not_a_schematic_refused(tmp_path, text, reason):
    print(f"a file holding {text[:14]!r} is no schematic")
    path = tmp_path / "other.sch"
    path.write_text(text)
    with pytest.raises(SchematicError, match=re.escape(reason)):
        read_instances(path)


def test_missing_file_refused(tmp_path):
    print("a missing schematic fails on read and on write")
    path = tmp_path / "absent.sch"
    with pytest.raises(SchematicError, match="cannot read schematic .*absent.sch"):
        read_instances(path)
    with pytest.raises(SchematicError, match="cannot read schematic .*absent.sch"):
        write_sizes(path, {"M1": {"w": "5u"}})
    assert not path.exists()


def test_same_sizes_twice(stage):
    print("the same sizes written twice give the same bytes, and the second write leaves the file alone")
    assert write_sizes(stage, SIZES) is True
    first = stage.read_bytes()
    os.utime(stage, ns=(2_000_000_000, 2_000_000_000))
    inode = stage.stat().st_ino
    assert write_sizes(stage, SIZES) is False
    assert stage.read_bytes() == first
    assert stage.stat().st_mtime_ns == 2_000_000_000
    assert stage.stat().st_ino == inode

    # write back a drawn value, which leaves the file alone too
    assert write_sizes(stage, {"M1": {"l": "0.13u"}}) is False
    assert stage.stat().st_mtime_ns == 2_000_000_000


def test_write_replaces_the_file(stage):
    print("a write renames a new file over the schematic and keeps its mode")
    stage.chmod(0o640)
    inode = stage.stat().st_ino
    write_sizes(stage, {"M1": {"w": "6u"}})
    print(f"  inode {inode} -> {stage.stat().st_ino}, mode {stage.stat().st_mode & 0o777:o}")
    assert stage.stat().st_ino != inode
    assert stage.stat().st_mode & 0o777 == 0o640
    assert leftovers(stage.parent) == []


@pytest.mark.parametrize("key, current", [("w", "5u"), ("l", "0.13u"), ("ng", "60"), ("big", "1.5MEG"),
                                          ("small", ".5n"), ("unit", "3.3uF"), ("negative", "-2e-6"),
                                          ("semicolon", "4u"), ("spaced", "7u")])
def test_numeric_value_replaced(key, current):
    print(f"{key}={current} is a SPICE number and takes 2.6e-6, touching only its own bytes")
    text = VALUES.read_text()
    new = render(text, {"M1": {key: 2.6e-6}})
    old_values = parse(text)[0].values()
    new_values = parse(new)[0].values()
    assert new_values[key] == "2.6e-06"
    assert new_values | {key: current} == old_values
    assert len(new) == len(text) - len(current) + len("2.6e-06")


@pytest.mark.parametrize("key, current", [("model", "sg13_lv_nmos"), ("spiceprefix", "X"), ("quoted", '"5u"'),
                                          ("expression", "{2*wm}")])
def test_non_numeric_value_kept(key, current):
    print(f"{key}={current} is not a SPICE number and is never changed")
    with pytest.raises(SchematicError, match=f"attribute {key}: current value .* is not a SPICE number"):
        render(VALUES.read_text(), {"M1": {key: "5u"}})


@pytest.mark.parametrize("value, text", [("5u", "5u"), ("2.6e-6", "2.6e-6"), ("3", "3"), (3, "3"),
                                         (2.6e-6, "2.6e-06"), (1234567, "1234567"), (0.1 + 0.2, "0.3"),
                                         ("1.5meg", "1.5meg"), ("-2E-6", "-2E-6"), (".5n", ".5n")])
def test_new_value_taken(value, text):
    print(f"new value {value!r} is written as {text}")
    assert spice_text(value) == text


@pytest.mark.parametrize("value", ["wide", "u5", "5 u", "5u ", " 5u", "5u\n", "", "{wm}", "\\{wm\\}", "1e-6)", "nan",
                                   True, float("nan"), float("inf"), None, [5e-6]])
def test_new_value_refused(value):
    print(f"new value {value!r} is refused")
    with pytest.raises(SchematicError, match="is not a SPICE number"):
        spice_text(value)


def test_kit_schematics_read_back_unchanged():
    root = Path(os.environ["PDK_ROOT"]) / XSCHEM_KIT
    files = sorted(glob.glob(f"{root}/**/*.sch", recursive=True) + glob.glob(f"{root}/**/*.sym", recursive=True))
    print(f"the kit's {len(files)} schematics and symbols read and render back unchanged, twin names aside")
    assert len(files) > 100
    refused = []
    instances = 0
    for name in files:
        data = Path(name).read_bytes()
        try:
            instances += len(read_instances(name))
        except SchematicError as error:
            refused.append(str(error))
            continue
        assert render(data, {}) == data

    # accept twin names as the only refusals, which xschem loads with a warning
    print(f"  {instances} instances read, {len(refused)} files refused")
    for message in refused:
        print(f"  {message}")
    assert all("are both named" in message for message in refused)


DUMP = """\
set out [open $env(DUMP) w]
fconfigure $out -translation binary
set count [xschem get instances]
for {set i 0} {$i < $count} {incr i} {
  set prop [xschem getprop instance $i]
  foreach key [xschem list_tokens $prop 0] {
    set value [string map {"\\\\" "\\\\\\\\" "\\n" "\\\\n"} [xschem getprop instance $i $key]]
    puts $out "[xschem getprop instance $i name]\\t$key\\t$value"
  }
}
close $out
"""


def test_xschem_reads_the_same(tmp_path):
    print(f"xschem's own reading of {STAGE.name} gives the same names, keys and values")
    script = tmp_path / "dump.tcl"
    script.write_text(DUMP)
    dump = tmp_path / "dump.txt"
    run, _ = xschem(STAGE, tmp_path, "--script", str(script), DUMP=str(dump))
    assert dump.is_file(), f"xschem wrote no dump: {run.stderr}"
    theirs = {}
    for line in dump.read_text().splitlines():
        name, key, value = line.split("\t")
        theirs.setdefault(name, {})[key] = re.sub(r"\\(.)", lambda match: "\n" if match[1] == "n" else match[1], value)

    # drop the quotes and backslashes that are not escaped, as xschem's getprop does
    ours = {}
    for instance in read_instances(STAGE):
        ours[instance.name] = {key: re.sub(r'\\(.)|"', lambda match: match[1] or "", value, flags=re.DOTALL)
                               for key, value in instance.values().items()}
    print(f"  NOTE value as xschem reads it: {theirs['NOTE']['value']!r}")
    assert ours == theirs


def test_xschem_netlists_written_sizes(stage, tmp_path):
    print(f"xschem netlists the written {stage.name} and the netlist carries the new sizes")
    write_sizes(stage, SIZES)
    run, output = xschem(stage, tmp_path)
    netlist = output / "sizes_stage.spice"
    assert run.returncode == 0, run.stderr
    assert netlist.is_file() and netlist.stat().st_size > 0, f"xschem wrote no netlist: {run.stderr}"
    print(netlist.read_text())
    block = read_subckt(netlist, "sizes_stage")
    for name, values in WRITTEN.items():
        params = block.instance(name).params
        for key, value in values.items():
            assert params[key] == value, f"{name} {key}: netlist has {params[key]}, expected {value}"
    assert block.instance("M1").params["l"] == "0.13u"
    assert ".param ratio={2*1}" in netlist.read_text()
