import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "size"
SIZE = ROOT / "schematics" / "size.py"
MIN_SC = CASES / "min_sc.json"
MIN = CASES / "min.json"

DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) L=(\S+) W=(\S+)", re.M)

BUF = {
    "XMP1": ("Y", "Y_N", "PC", "VDD", "sky130_fd_pr__pfet_01v8"),
    "XMP2": ("Y_N", "Y", "PC", "VDD", "sky130_fd_pr__pfet_01v8"),
    "XMN1": ("Y", "Y_N", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN2": ("Y_N", "Y", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN3": ("Y_N", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN4": ("Y", "A_N", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
}
PFAL_AND2 = {
    "XMP1": ("Y", "Y_N", "PC", "VDD", "sky130_fd_pr__pfet_01v8"),
    "XMP2": ("Y_N", "Y", "PC", "VDD", "sky130_fd_pr__pfet_01v8"),
    "XMN1": ("Y", "Y_N", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN2": ("Y_N", "Y", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN3": ("mid", "A", "PC", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN4": ("Y", "B", "mid", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN5": ("Y_N", "A_N", "PC", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN6": ("Y_N", "B_N", "PC", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN7": ("Y", "B_N", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN8": ("Y", "A_N", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN9": ("Y_N", "A", "dmid", "VSS", "sky130_fd_pr__nfet_01v8"),
    "XMN10": ("dmid", "B", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"),
}
SLICES = {
    "buf": ("A A_N Y Y_N PC VDD VSS", BUF),
    "pfal_and2": ("A A_N B B_N Y Y_N PC VDD VSS", PFAL_AND2),
}


def run_size(netlist, table, output, cell="buf__source"):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    command = [sys.executable, str(SIZE), str(netlist), "--rules", str(table), "--cell", cell, "-o", str(output)]
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)


def sizes(text):
    return {match[1]: (match[7], match[8]) for match in DEVICE.finditer(text)}


def sized(tmp_path, name, table, cell="cell"):
    output = tmp_path / f"{name}.{Path(table).stem}.spice"
    result = run_size(CASES / f"{name}.spice", table, output, cell)
    assert result.returncode == 0, result.stderr
    return output.read_text()


# sizing

def test_source_table_changes_only_the_name(tmp_path):
    source = (CASES / "buf.spice").read_text()
    text = sized(tmp_path, "buf", MIN_SC, "buf__source")
    assert text == source.replace(".subckt buf ", ".subckt buf__source ")


def test_min_table_raises_standard_cell_nfets(tmp_path):
    source = (CASES / "buf.spice").read_text()
    text = sized(tmp_path, "buf", MIN, "buf__tight")
    assert text.startswith(source.splitlines()[0])
    assert ".subckt buf__tight A A_N Y Y_N PC VDD VSS\n" in text
    assert sizes(text) == {
        "XMP1": ("0.15", "0.42"), "XMP2": ("0.15", "0.42"),
        "XMN1": ("0.15", "0.42"), "XMN2": ("0.15", "0.42"),
        "XMN3": ("0.15", "0.42"), "XMN4": ("0.15", "0.42"),
    }
    expected = source.replace(".subckt buf ", ".subckt buf__tight ").replace("W=0.36 ", "W=0.42 ")
    assert text == expected


def test_min_table_keeps_wider_devices(tmp_path):
    text = sized(tmp_path, "edges", MIN)
    assert sizes(text) == {
        "XMN1": ("0.15", "0.42"), "XMN2": ("0.15", "0.42"), "XMN3": ("0.15", "0.42"),
        "XMN4": ("0.15", "0.42"), "XMN5": ("0.5", "0.5"), "XMN6": ("0.15", "0.5"),
        "XMP1": ("0.15", "0.42"), "XMP2": ("0.5", "0.5"), "XMP3": ("0.15", "0.42"),
    }


def test_width_just_below_minimum_is_raised(tmp_path):
    text = sized(tmp_path, "edges", MIN_SC)
    found = sizes(text)
    assert found["XMN1"] == ("0.15", "0.36")
    assert found["XMP3"] == ("0.15", "0.36")
    assert found["XMN2"] == ("0.15", "0.36")
    assert found["XMN3"] == ("0.15", "0.415")
    assert found["XMN6"] == ("0.15", "0.5")
    source = (CASES / "edges.spice").read_text()
    changed = [line for line, new in zip(source.splitlines(), text.splitlines()) if line != new]
    assert [line.split()[0] for line in changed] == [".subckt", "XMN1", "XMN6", "XMP3"]


def test_changes_are_listed(tmp_path):
    result = run_size(CASES / "edges.spice", MIN, tmp_path / "out.spice", "edges__tight")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "edges__tight: XMN1 W 0.355 -> 0.42 (diff/tap.2)",
        "edges__tight: XMN2 W 0.36 -> 0.42 (diff/tap.2)",
        "edges__tight: XMN3 W 0.415 -> 0.42 (diff/tap.2)",
        "edges__tight: XMN6 L 0.145 -> 0.15 (poly.1a)",
        "edges__tight: XMP3 W 0.355 -> 0.42 (diff/tap.2)",
    ]


def test_continuation_lines_are_kept(tmp_path):
    source = (CASES / "continued.spice").read_text()
    text = sized(tmp_path, "continued", MIN, "continued__tight")
    source_lines = source.splitlines()
    lines = text.splitlines()
    assert len(lines) == len(source_lines)
    assert lines[1] == source_lines[1].replace("continued", "continued__tight")
    assert lines[2] == source_lines[2].replace("W=0.36 ", "W=0.42 ")
    assert lines[3:] == source_lines[3:]


# failures

def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = run_size(tmp_path / "nothere.spice", MIN_SC, output)
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
    assert not output.exists()


def test_missing_table_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = run_size(CASES / "buf.spice", tmp_path / "nothere.json", output)
    assert result.returncode != 0
    assert "no rule table" in result.stderr
    assert not output.exists()


def table_without(key):
    data = json.loads(MIN_SC.read_text())
    del data["device"][key]
    return data


@pytest.mark.parametrize("data, message", [
    ({key: value for key, value in json.loads(MIN_SC.read_text()).items() if key != "device"}, "no 'device' block"),
    (table_without("poly.1a"), "poly.1a"),
    (table_without("diff/tap.2"), "diff/tap.2"),
    ({**json.loads(MIN_SC.read_text()), "device": {"diff/tap.2": {"nfet": 0.36, "pfet": 360}, "poly.1a": 150}},
     "diff/tap.2 nfet"),
], ids=["no-device", "no-poly.1a", "no-diff-tap.2", "width-in-um"])
def test_garbled_table_fails(tmp_path, data, message):
    table = tmp_path / "table.json"
    table.write_text(json.dumps(data))
    output = tmp_path / "out.spice"
    result = run_size(CASES / "buf.spice", table, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


GOOD = "XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 nf=1 m=1"


@pytest.mark.parametrize("line, message", [
    ("XMN1 Y Y_N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 nf=1 m=1", "needs 4 terminals"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 nf=1 m=1", "has no W"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.36 nf=1 m=1", "has no L"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W= nf=1 m=1", "cannot parse parameter"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.3.6 nf=1 m=1", "not a plain number"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36u nf=1 m=1", "not a plain number"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 W=0.5 m=1", "twice"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 nf=1 m=1 VSS", "after parameters"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W='0.36 nf=1 m=1", "unterminated quote"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.72 nf=2 m=1", "single-finger"),
    ("XMN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.36 nf=1 m=1", "no device minimum"),
    ("XMN1", "cannot parse"),
    ("%MN1 Y Y_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 nf=1 m=1", "cannot parse"),
    (".measure tran delay", "cannot parse"),
], ids=["three-terminals", "no-w", "no-l", "empty-w", "bad-number", "unit-suffix", "double-w",
        "node-after-parameters", "open-quote", "two-fingers", "unknown-model", "name-only", "bad-prefix",
        "unknown-card"])
def test_garbled_device_line_fails(tmp_path, line, message):
    source = (CASES / "buf.spice").read_text()
    assert GOOD in source
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(source.replace(GOOD, line))
    output = tmp_path / "out.spice"
    result = run_size(netlist, MIN_SC, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert "line 6" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("drop, message", [
    ((".subckt", ".ends"), "no .subckt"),
    ((".subckt",), ".ends without .subckt"),
    ((".ends",), "has no .ends"),
], ids=["no-subckt", "no-subckt-line", "no-ends"])
def test_netlist_without_subckt_fails(tmp_path, drop, message):
    source = (CASES / "buf.spice").read_text()
    netlist = tmp_path / "broken.spice"
    netlist.write_text("".join(line for line in source.splitlines(True) if not line.startswith(drop)))
    output = tmp_path / "out.spice"
    result = run_size(netlist, MIN_SC, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_failed_run_keeps_no_partial_file(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text((CASES / "buf.spice").read_text() + "XMN9 Y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.36\n")
    result = run_size(netlist, MIN_SC, tmp_path / "out.spice")
    assert result.returncode != 0
    assert [path.name for path in tmp_path.iterdir()] == ["garbled.spice"]


# xschem netlisting

def netlist(slice_name, out, home, **variables):
    environment = dict(os.environ, HOME=str(home))
    command = ["make", "--no-print-directory", "-f", "schematics/netlist.mk", f"SLICE={slice_name}", f"OUT={out}"]
    command += [f"{key}={value}" for key, value in variables.items()]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=120)


def test_xschem_netlists_slow(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    out = tmp_path / "xschem"

    for slice_name, (ports, devices) in SLICES.items():
        result = netlist(slice_name, out, home)
        assert result.returncode == 0, result.stdout + result.stderr
        text = (out / f"{slice_name}.spice").read_text()

        subckts = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
        assert subckts == [[".subckt", slice_name, *ports.split()]]
        found = {match[1]: (match[2], match[3], match[4], match[5], match[6]) for match in DEVICE.finditer(text)}
        assert found == devices
        assert len(found) == {"buf": 6, "pfal_and2": 12}[slice_name]
        instances = [line for line in text.splitlines() if line[:1].upper() in ("X", "M")]
        assert len(instances) == len(devices)

        sized_netlist = tmp_path / f"{slice_name}__source.spice"
        result = run_size(out / f"{slice_name}.spice", MIN_SC, sized_netlist, f"{slice_name}__source")
        assert result.returncode == 0, result.stderr
        assert sized_netlist.read_text() == text.replace(f".subckt {slice_name} ", f".subckt {slice_name}__source ")


def test_netlist_fails_when_xschem_writes_nothing(tmp_path):
    result = netlist("buf", tmp_path / "xschem", tmp_path, XSCHEM="true")
    assert result.returncode != 0
    assert "wrote no netlist" in result.stderr
    assert not (tmp_path / "xschem" / "buf.spice").exists()


def test_netlist_fails_on_wrong_pin_order(tmp_path):
    result = netlist("pfal_and2", tmp_path / "xschem", tmp_path, PORTS_pfal_and2="A B A_N B_N Y Y_N PC VDD VSS")
    assert result.returncode != 0
    assert "subckt line" in result.stderr
    assert not (tmp_path / "xschem" / "pfal_and2.spice").exists()
