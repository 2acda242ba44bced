"""Crossing record helpers"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402


def test_cutoff_error_known_answers():
    print("cutoffs one percent either side of nominal")
    assert crossings.error_text("2.121e+06", 2.1e6) == "+1.00%"
    assert crossings.error_text("752.4e3", 760e3) == "-1.00%"


def test_cutoff_error_missing_and_garbled():
    assert crossings.error_text(None, 2.1e6) == "-"
    with pytest.raises(ValueError):
        crossings.error_text("2.1 MHz", 2.1e6)


def test_sections_split_at_second_level_headings():
    text = "# Title\n\nintro\n\n## A\n\nfirst\n\n### A.1\n\nsub\n\n## B\n\nsecond\n"
    found = crossings.sections(text)
    assert list(found) == ["## A", "## B"]
    assert found["## A"] == ["## A", "", "first", "", "### A.1", "", "sub", ""]
    assert found["## B"] == ["## B", "", "second"]


def test_absent_run_keeps_the_old_section(tmp_path):
    old = {"## Peak swing at the largest input": ["## Peak swing at the largest input", "", "old figures"]}
    lines = crossings.kept(crossings.swing_section, tmp_path / "absent", old)
    assert lines == ["## Peak swing at the largest input", "", "old figures", ""]


def test_present_run_replaces_the_old_section(tmp_path):
    old = {"## Peak swing at the largest input": ["## Peak swing at the largest input", "", "old figures"]}
    lines = crossings.kept(crossings.swing_section, tmp_path, old)
    assert "old figures" not in lines
    assert "`make swing` has not been run, or it printed no figure." in lines


def test_absent_run_without_an_old_section_says_so(tmp_path):
    lines = crossings.kept(crossings.opgrid_section, tmp_path / "absent", {})
    assert "`make opgrid` has not been run." in lines
