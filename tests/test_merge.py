"""Finger merge of the extracted op-amp"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge.py"


def run_merge(flat, tmp_path):
    output = tmp_path / "opamp.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / flat),
                             str(CASES / "merge_schematic.spice"), str(output)],
                            capture_output=True, text=True)
    return result, output


def devices(output):
    lines = output.read_text().splitlines()
    return [line.split() for line in lines if line.startswith("XM")], lines


def params(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def gated(tmp_path, gate):
    """The merged devices of the test netlist whose gate is the given net."""
    result, output = run_merge("merge_flat.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    mos, _ = devices(output)
    return [fields for fields in mos if fields[2] == gate]


def test_parallel_fingers_become_one_device(tmp_path):
    pair = gated(tmp_path, "INP")
    assert len(pair) == 1
    values = params(pair[0])
    # Two fingers of 2 um, drawn with source and drain swapped, give 4 um in two fingers
    assert float(values["w"]) == pytest.approx(4e-6, rel=1e-6)
    assert values["ng"] == "2"
    assert sorted(pair[0][1:4:2]) == ["TAIL", "XP"]
    # Each net keeps the areas of the terminals on it: TAIL has 2p + 3p, XP has 1p + 5p
    area = {pair[0][1]: float(values["ad"]), pair[0][3]: float(values["as"])}
    perimeter = {pair[0][1]: float(values["pd"]), pair[0][3]: float(values["ps"])}
    assert area["TAIL"] == pytest.approx(5e-12, rel=1e-6)
    assert area["XP"] == pytest.approx(6e-12, rel=1e-6)
    assert perimeter["TAIL"] == pytest.approx(13e-6, rel=1e-6)
    assert perimeter["XP"] == pytest.approx(14e-6, rel=1e-6)


def test_other_gate_stays_apart(tmp_path):
    other = gated(tmp_path, "INN")
    assert len(other) == 1
    assert float(params(other[0])["w"]) == pytest.approx(2e-6, rel=1e-6)


def test_dummy_is_dropped_and_passives_kept(tmp_path):
    result, output = run_merge("merge_flat.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    mos, lines = devices(output)
    assert len(mos) == 2
    assert not any(fields[1] == fields[2] == fields[3] == "VDD" for fields in mos)
    assert any(line.split()[1:5] == ["XP", "OUTP", "VSS", "rppd"] for line in lines)
    assert any(line.split()[1:4] == ["XN", "OUTN", "cap_cmim"] for line in lines)
    assert lines[1] == ".subckt opamp VDD VSS INP INN OUTP OUTN"
    assert lines[-1] == ".ends opamp"


def test_capacitor_only_net_is_tied(tmp_path):
    result, output = run_merge("merge_flat.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    _, lines = devices(output)
    ties = [line for line in lines if line.startswith("Rfloat")]
    assert ties == ["Rfloat0 a_100_200# 0 1e15"]


def test_missing_port_fails(tmp_path):
    result, output = run_merge("merge_flat_no_inn.spice", tmp_path)
    assert result.returncode != 0
    assert "INN" in result.stderr
    assert not output.exists()


def test_garbled_width_fails(tmp_path):
    result, output = run_merge("merge_flat_garbled.spice", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not output.exists()


def test_missing_flat_netlist_fails(tmp_path):
    result, output = run_merge("no_such_netlist.spice", tmp_path)
    assert result.returncode != 0
    assert not output.exists()


def test_output_does_not_follow_the_input_order(tmp_path):
    lines = (CASES / "merge_flat.spice").read_text().splitlines()
    body = [line for line in lines if line and not line.startswith("*") and not line.startswith(".")]
    shuffled = tmp_path / "shuffled.spice"
    shuffled.write_text("\n".join(body[::-1]) + "\n")
    output = tmp_path / "reversed.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(shuffled), str(CASES / "merge_schematic.spice"),
                             str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    straight, straight_output = run_merge("merge_flat.spice", tmp_path)
    assert straight.returncode == 0, straight.stderr
    assert output.read_text() == straight_output.read_text()
