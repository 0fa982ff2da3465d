"""Layout sources"""
from pathlib import Path

LAYOUT = Path(__file__).resolve().parent.parent / "layout"


def test_layout_holds_only_magic_scripts():
    names = sorted(path.name for path in LAYOUT.iterdir() if path.is_file())
    print("layout files:", names)
    assert names, "layout/ holds no file"
    assert all(name.endswith(".tcl") for name in names), names


def test_no_layout_script_reads_a_netlist():
    for path in sorted(LAYOUT.glob("*.tcl")):
        text = path.read_text()
        print("checking", path.name)
        for word in (".spice", "cells/", "[open "):
            assert word not in text, f"{path.name} mentions '{word}'"
