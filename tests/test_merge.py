"""Finger merge of the extracted op-amp"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge.py"


def run_merge(flat, tmp_path, wells="merge_wells.txt", ext="merge_flat.ext"):
    output = tmp_path / "opamp.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / flat),
                             str(CASES / "merge_schematic.spice"), str(output),
                             "--wells", str(CASES / wells), "--ext", str(CASES / ext)],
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
                             str(output), "--wells", str(CASES / "merge_wells.txt"),
                             "--ext", str(CASES / "merge_flat.ext")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    straight, straight_output = run_merge("merge_flat.spice", tmp_path)
    assert straight.returncode == 0, straight.stderr
    assert output.read_text() == straight_output.read_text()


def junction_lines(output):
    return {fields[1]: fields for fields in (line.split() for line in output.read_text().splitlines())
            if fields[0].startswith("Cwell")}


def farad(fields):
    assert fields[3].endswith("f")
    return float(fields[3][:-1]) * 1e-15


def test_each_well_gets_its_junction_on_its_own_net(tmp_path):
    result, output = run_merge("merge_flat.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    wells = junction_lines(output)
    # A 10 by 20 um well, an L of 500 um2, and a 16 um square in the notch of the L
    assert sorted(wells) == ["OUTP", "TAIL", "VDD"]
    assert all(fields[2] == "VSS" for fields in wells.values())
    assert farad(wells["VDD"]) > farad(wells["OUTP"]) > farad(wells["TAIL"])


def test_junction_capacitance_from_the_kit_figures(tmp_path):
    result, output = run_merge("merge_flat.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    wells = junction_lines(output)
    # At 0.75 V reverse: 200 um2 at 70.13 aF/um2, 60 um at 471.3 aF/um and the corner term,
    # each graded by the kit's coefficients
    area = 200 * 70.13e-18 / (1 + 0.75 / 0.3357) ** 0.3874
    side = 60 * 471.3e-18 / (1 + 0.75 / 0.6372) ** 0.2843
    corner = 14.4 * 389.8e-18 / (1 + 0.75 / 0.51) ** 0.3029
    assert farad(wells["TAIL"]) == pytest.approx(area + side + corner, rel=1e-4)
    assert farad(wells["TAIL"]) == pytest.approx(35.84e-15, rel=1e-3)
    # The L: 500 um2 and 120 um
    assert farad(wells["VDD"]) == pytest.approx(500 / 200 * area + 2 * side + corner, rel=1e-4)


@pytest.mark.parametrize("wells, message", [
    ("merge_wells_garbled.txt", "not an n-well line"),
    ("merge_wells_empty_well.txt", "holds no pMOS"),
    ("merge_wells_two_nets.txt", "holds OUTP, VDD"),
    ("no_such_wells.txt", "No such file"),
])
def test_bad_well_input_fails(tmp_path, wells, message):
    result, output = run_merge("merge_flat.spice", tmp_path, wells=wells)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_pmos_outside_every_well_fails(tmp_path):
    wells = tmp_path / "one_well.txt"
    wells.write_text((CASES / "merge_wells.txt").read_text().splitlines()[0] + "\n")
    result, output = run_merge("merge_flat.spice", tmp_path, wells=str(wells))
    assert result.returncode != 0
    assert "lies in no n-well" in result.stderr


def test_missing_extraction_file_fails(tmp_path):
    result, output = run_merge("merge_flat.spice", tmp_path, ext="no_such_file.ext")
    assert result.returncode != 0
    assert not output.exists()
