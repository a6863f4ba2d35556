# Cell lists for the Makefile

import tomllib

import pytest

from tutbrick.build import listed, main


def test_listed_names_each_cell_once_in_order(tmp_path):
    path = tmp_path / "list.toml"
    path.write_text('[[ring]]\ncell = "b"\n[[group]]\ncell = "a"\n[[group]]\ncell = "b"\n')
    print(f"reading {path}")
    assert listed(path) == ["b", "a"]


def test_listed_refuses_an_empty_list(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("# nothing\n")
    with pytest.raises(SystemExit, match="lists no cell"):
        listed(path)


def test_listed_refuses_garbled_and_missing_lists(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[group]\ncell = 'a'\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        listed(path)
    with pytest.raises(FileNotFoundError):
        listed(tmp_path / "absent.toml")


def test_design_lists_name_drawn_cells():
    from tutbrick.cells import all_cells
    drawn = {cell.name for cell in all_cells()}
    for path in ("design/layout_check.toml", "design/symmetry.toml"):
        assert set(listed(path)) <= drawn, path


def test_schematic_only_cells_are_listed_apart(capsys):
    print("listing the drawn and the schematic-only cells")
    main(["list"])
    drawn = capsys.readouterr().out.split()
    main(["schematics"])
    schematics = capsys.readouterr().out.split()
    assert schematics == []
    assert {"chopper", "ota", "chopamp", "chopamp_loops"} <= set(drawn)
