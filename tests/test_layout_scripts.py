import json
import os
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
NPN = {
    "name": "npn13g2_le0p9u_we0p07u",
    "pcell": "npn13G2",
    "params": {"le": "0.9u", "we": "0.07u", "Nx": 1},
}
LONG_NPN = dict(NPN, name="npn13g2_le1p8u_we0p07u", params={"le": "1.8u", "we": "0.07u", "Nx": 1})


def run(script, *arguments):
    command = [sys.executable, str(LAYOUT / script), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def write_record(path, variants):
    path.write_text(json.dumps({"cell": "bias_mirror", "variants": variants}))
    return path


def write_gds(path, name, children=(), drawn=(), strays=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 400, 400))
    for offset, child in enumerate(children, start=1):
        target = layout.create_cell(child)
        if child in drawn:
            target.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 200, 200))
        else:
            # A ghost cell is referenced but not written as a structure.
            target.ghost_cell = True
        cell.insert(db.CellInstArray(target.cell_index(), db.Trans(db.Vector(1000 * offset, 0))))
    for stray in strays:
        layout.create_cell(stray).shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 200, 200))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def strname(name):
    padded = name + b"\0" * (len(name) % 2)
    return struct.pack(">HBB", 4 + len(padded), 0x06, 0x06) + padded


def leftovers(folder):
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


# DEVICES

def test_devices_npn(tmp_path):
    record = write_record(tmp_path / "place.json", [NPN])
    out = tmp_path / "devices"
    result = run("devices.py", "--out", out, record)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(out / f"{NPN['name']}.gds"))
    assert layout.dbu == pytest.approx(0.001)
    assert [cell.name for cell in layout.each_cell()] == [NPN["name"]]

    summary = json.loads((out / f"{NPN['name']}.json").read_text())
    assert summary["name"] == NPN["name"]
    assert summary["pcell"] == "npn13G2"
    assert summary["bbox_nm"] == [-3350, -3330, 3350, 3780]
    pins = sorted((pin["name"], pin["layer"], pin["datatype"]) for pin in summary["pins"])
    assert pins == [("B", 8, 2), ("C", 8, 2), ("E", 10, 2)]

    # The Rust tests draw from a copy of this description
    copy = os.path.join(os.path.dirname(__file__), "cases", f"{NPN['name']}.json")
    with open(copy) as stream:
        assert json.load(stream) == summary


def devices_refusal(case, folder):
    unknown = {"name": "unknown_nokit_dev", "pcell": "nokit_dev", "params": {}}
    if case == "missing record":
        return [folder / "absent.json"], ["absent.json"]
    if case == "garbled record":
        path = folder / "garbled.json"
        path.write_text('{"variants": [')
        return [path], ["garbled.json"]
    if case == "no variants":
        path = folder / "bare.json"
        path.write_text(json.dumps({"cell": "bias_mirror"}))
        return [path], ["bare.json", "variants"]
    if case == "unknown pcell":
        return [write_record(folder / "unknown.json", [NPN, unknown])], ["unknown.json", "variants[1].pcell"]
    if case == "empty cell":
        broken = dict(NPN, name="npn13g2_broken", params={"le": "abc"})
        return [write_record(folder / "broken.json", [NPN, broken])], ["broken.json", "variants[1]", "empty"]
    if case == "conflicting params":
        other = dict(NPN, params={"le": "1.8u", "we": "0.07u", "Nx": 1})
        first = write_record(folder / "first.json", [NPN])
        second = write_record(folder / "second.json", [other])
        return [first, second], ["first.json", "second.json"]
    raise ValueError(case)


@pytest.mark.parametrize(
    "case",
    ["missing record", "garbled record", "no variants", "unknown pcell", "empty cell", "conflicting params"],
)
def test_devices_refuses(tmp_path, case):
    records, expected = devices_refusal(case, tmp_path)
    out = tmp_path / "devices"
    result = run("devices.py", "--out", out, *records)
    assert result.returncode != 0
    assert all(word in result.stderr for word in expected), result.stderr
    assert leftovers(out) == []


@pytest.mark.parametrize("blocked", [".json", ".gds"])
def test_devices_restores_earlier_outputs(tmp_path, blocked):
    record = write_record(tmp_path / "place.json", [NPN, LONG_NPN])
    out = tmp_path / "devices"
    assert run("devices.py", "--out", out, record).returncode == 0
    names = sorted(f"{variant['name']}{suffix}" for variant in (NPN, LONG_NPN) for suffix in (".gds", ".json"))
    before = {name: (out / name).read_bytes() for name in names}
    inodes = {name: (out / name).stat().st_ino for name in names}

    # A directory at a path of the second variant makes its rename fail after the first is in place
    target = out / f"{LONG_NPN['name']}{blocked}"
    target.unlink()
    target.mkdir()
    result = run("devices.py", "--out", out, record)
    assert result.returncode != 0
    assert str(target) in result.stderr, result.stderr

    for name in names:
        if out / name == target:
            assert target.is_dir()
            continue
        # A rewritten file would have a new inode even where its bytes match.
        assert (out / name).read_bytes() == before[name], name
        assert (out / name).stat().st_ino == inodes[name], name
    assert leftovers(out) == names


def test_devices_removes_stale_variants(tmp_path):
    out = tmp_path / "devices"
    out.mkdir()
    (out / "notes.json").write_text(json.dumps({"cell": "x"}))
    (out / "keep.gds").write_bytes(b"not a stream\n")
    (out / "keep.json").write_text(json.dumps({"name": "keep", "pcell": "npn13G2"}))

    both = write_record(tmp_path / "both.json", [NPN, LONG_NPN])
    assert run("devices.py", "--out", out, both).returncode == 0
    # A summary under another file name belongs to no earlier run
    (out / "copy.json").write_text((out / f"{LONG_NPN['name']}.json").read_text())

    only = write_record(tmp_path / "only.json", [NPN])
    result = run("devices.py", "--out", out, only)
    assert result.returncode == 0, result.stderr
    removed = [line for line in result.stdout.splitlines() if "removed" in line]
    assert len(removed) == 1 and LONG_NPN["name"] in removed[0], result.stdout
    assert leftovers(out) == sorted(
        ["copy.json", "keep.gds", "keep.json", "notes.json", f"{NPN['name']}.gds", f"{NPN['name']}.json"]
    )


def test_devices_removes_a_lone_stale_summary(tmp_path):
    out = tmp_path / "devices"
    both = write_record(tmp_path / "both.json", [NPN, LONG_NPN])
    assert run("devices.py", "--out", out, both).returncode == 0
    (out / f"{LONG_NPN['name']}.gds").unlink()

    only = write_record(tmp_path / "only.json", [NPN])
    result = run("devices.py", "--out", out, only)
    assert result.returncode == 0, result.stderr
    assert leftovers(out) == [f"{NPN['name']}.gds", f"{NPN['name']}.json"]


# MERGE

def test_merge_two_levels(tmp_path):
    write_gds(tmp_path / "cells" / "ldo_top.gds", "ldo_top", ["pass_array"])
    write_gds(tmp_path / "cells" / "pass_array.gds", "pass_array", ["pass_unit"])
    write_gds(tmp_path / "devices" / "pass_unit.gds", "pass_unit")
    out = tmp_path / "gds" / "ldo_top.gds"
    result = run(
        "merge.py", "ldo_top", "--search", tmp_path / "cells", "--search", tmp_path / "devices", "--out", out
    )
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(out))
    assert sorted(cell.name for cell in layout.each_cell()) == ["ldo_top", "pass_array", "pass_unit"]
    assert [cell.name for cell in layout.top_cells()] == ["ldo_top"]
    assert not any(cell.is_ghost_cell() for cell in layout.each_cell())
    assert leftovers(out.parent) == ["ldo_top.gds"]


def merge_refusal(case, cells):
    if case == "defined in two files":
        write_gds(cells / "ldo_top.gds", "ldo_top", ["pass_array", "bias_mirror"])
        write_gds(cells / "pass_array.gds", "pass_array", ["shared"], drawn=["shared"])
        write_gds(cells / "bias_mirror.gds", "bias_mirror", ["shared"], drawn=["shared"])
        return ["shared", "pass_array.gds", "bias_mirror.gds"]
    if case == "defined twice in one file":
        write_gds(cells / "ldo_top.gds", "ldo_top", ["pass_array"])
        path = write_gds(cells / "pass_array.gds", "pass_array", strays=["unit_a", "unit_b"])
        data = path.read_bytes().replace(strname(b"unit_b"), strname(b"unit_a"))
        assert data.count(strname(b"unit_a")) == 2
        path.write_bytes(data)
        return ["unit_a", "twice", "pass_array.gds"]
    if case == "never defined":
        write_gds(cells / "ldo_top.gds", "ldo_top", ["pass_array"])
        write_gds(cells / "pass_array.gds", "pass_array", ["pass_unit"])
        return ["pass_unit", "pass_array.gds"]
    if case == "missing top file":
        cells.mkdir()
        return ["ldo_top"]
    if case == "garbled top file":
        cells.mkdir()
        (cells / "ldo_top.gds").write_text("not a stream\n")
        return ["ldo_top.gds"]
    if case == "two top cells":
        write_gds(cells / "ldo_top.gds", "ldo_top", strays=["spare"])
        return ["spare"]
    raise ValueError(case)


@pytest.mark.parametrize(
    "case",
    [
        "defined in two files",
        "defined twice in one file",
        "never defined",
        "missing top file",
        "garbled top file",
        "two top cells",
    ],
)
def test_merge_refuses(tmp_path, case):
    cells = tmp_path / "cells"
    expected = merge_refusal(case, cells)
    out = tmp_path / "gds" / "ldo_top.gds"
    result = run("merge.py", "ldo_top", "--search", cells, "--out", out)
    assert result.returncode != 0
    assert all(word in result.stderr for word in expected), result.stderr
    assert leftovers(out.parent) == []


def test_merge_refuses_a_name_in_two_folders(tmp_path):
    write_gds(tmp_path / "cells" / "ldo_top.gds", "ldo_top", ["pass_unit"])
    write_gds(tmp_path / "cells" / "pass_unit.gds", "pass_unit")
    write_gds(tmp_path / "devices" / "pass_unit.gds", "pass_unit")
    out = tmp_path / "gds" / "ldo_top.gds"
    result = run(
        "merge.py", "ldo_top", "--search", tmp_path / "cells", "--search", tmp_path / "devices", "--out", out
    )
    assert result.returncode != 0
    assert "pass_unit" in result.stderr and "twice" in result.stderr, result.stderr
    assert leftovers(out.parent) == []
