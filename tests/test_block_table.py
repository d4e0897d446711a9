# Block table, its staleness checks and its generator

import copy
import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import make_block_table  # noqa: E402
from tline import band_table, block_table  # noqa: E402

HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param qline=11\n"


def corner_of(tmp_path, header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    return SimpleNamespace(name="tt", vdd=1.2, header=tmp_path / "header.spice")


def committed_band(corner="tt", code=4):
    return block_table.band_table_row(band_table.read(corner), code, [0.3, 0.6, 0.9])


def entry(committed=True):
    """One corner's figures, near those of band 4 at tt."""
    record = {
        "code": 4,
        "controls": [0.3, 0.6, 0.9],
        "lock_band_hz": [4.08e9, 3.99e9, 3.89e9],
        "divider_delay_s": 0.856e-9,
        "pfd": {"overlap_s": 0.419e-9, "delay_s": 0.289e-9, "charge_c": 0.303e-15, "harmonic_a": [2.1e-6, -0.4e-6]},
        "hold": {"tau_s": 0.102e-6, "settle_s": 0.334e-6, "vmid_v": 0.6},
        "isf": {
            "frequency_hz": 4.0e9,
            "steps_rad": [1e-3 * math.sin(index) for index in range(16)],
            "phases_rad": [2 * math.pi * index / 16 for index in range(16)],
            "earlier_rad": [1.03e-3 * math.sin(index) for index in range(16)],
            "capacitance_f": 1.5e-12,
            "amplitude_v": 0.6,
            "tap_shift_s_per_c": [19e-3, 19.2e-3, 18.9e-3, 19.1e-3],
            "bias_points_v": [[0.9, 0.3], [0.3, 0.9]],
            "point_phases_rad": [0.0, math.pi],
            "common_mode_v": 0.6,
            "ring_slew_v_per_s": 1.6e10,
        },
    }
    if committed:
        record.update(band_table_hz=committed_band(), temp_c=27.0, vdd_v=1.2)
    return record


def write_table(path, corners=("tt",), value=None):
    table = {"generated": "test table", "sources": {name: f"bench loop, corner {name}" for name in corners},
             "corners": {name: value or entry() for name in corners}}
    path.write_text(json.dumps(table))
    return path


def test_read_gives_the_entry_with_its_source(tmp_path):
    print("reading a whole table", flush=True)
    read = block_table.read("tt", write_table(tmp_path / "table.json"))
    assert read["divider_delay_s"] == 0.856e-9
    assert read["isf"]["steps_rad"] == entry()["isf"]["steps_rad"]
    assert "corner tt" in read["source"]


@pytest.mark.parametrize("garble", [
    lambda table: table["corners"].pop("tt"),
    lambda table: table["sources"].pop("tt"),
    lambda table: table["corners"]["tt"].pop("band_table_hz"),
    lambda table: table["corners"]["tt"].pop("temp_c"),
    lambda table: table["corners"]["tt"].update(code=16),
    lambda table: table["corners"]["tt"].update(lock_band_hz=[4.08e9, 3.99e9]),
    lambda table: table["corners"]["tt"].update(divider_delay_s="0.86n"),
    lambda table: table["corners"]["tt"]["pfd"].update(harmonic_a=[2.1e-6]),
    lambda table: table["corners"]["tt"]["hold"].pop("vmid_v"),
    lambda table: table["corners"]["tt"]["isf"].update(frequency_hz=float("nan")),
    lambda table: table["corners"]["tt"]["isf"]["phases_rad"].pop(),
    lambda table: table["corners"]["tt"]["isf"]["bias_points_v"].pop(),
    lambda table: table["corners"]["tt"].update(isf=[]),
])
def test_read_rejects_a_garbled_table(tmp_path, garble):
    path = write_table(tmp_path / "table.json")
    table = json.loads(path.read_text())
    garble(table)
    path.write_text(json.dumps(table))
    with pytest.raises(ValueError):
        block_table.read("tt", path)


def test_read_rejects_a_missing_or_unparsed_file(tmp_path):
    with pytest.raises(ValueError):
        block_table.read("tt", tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(ValueError):
        block_table.read("tt", tmp_path / "bad.json")


def test_committed_table_holds_every_corner_against_the_committed_bands():
    for corner, code in (("tt", 4), ("ss_hot", 3), ("ff_cold", 2)):
        read = block_table.read(corner)
        print(f"{corner}: {read['source']}", flush=True)
        assert read["code"] == code
        assert "bench loop" in read["source"]
        assert block_table.band_table_changes(read, band_table.read(corner)) == []


def test_band_table_changes_name_a_stale_value():
    bands = band_table.read("tt")
    assert block_table.band_table_changes(entry(), bands) == []
    stale = entry()
    stale["band_table_hz"][2] += 1.0
    changes = block_table.band_table_changes(stale, bands)
    assert len(changes) == 1 and "0.900 V" in changes[0]
    moved = entry()
    moved["controls"][1] = 0.65
    assert "no control at 0.65" in block_table.band_table_changes(moved, bands)[0]


def test_departure_is_zero_against_the_same_figures():
    figures = entry()
    measured = {group: figures[group] for group in ("divider_delay_s", "pfd", "hold", "isf")}
    assert block_table.largest_departure_ppm(figures, measured)[1] == 0.0


@pytest.mark.parametrize("order", ["divider first", "isf first"])
def test_departure_picks_the_largest_in_either_order_with_its_sign(order):
    figures = entry()
    measured = copy.deepcopy({group: figures[group] for group in ("divider_delay_s", "pfd", "hold", "isf")})
    moves = [("divider", lambda: measured.update(divider_delay_s=figures["divider_delay_s"] * (1 + 5e-6))),
             ("isf", lambda: measured["isf"]["steps_rad"].__setitem__(
                 3, measured["isf"]["steps_rad"][3] - 30e-6 * max(map(abs, figures["isf"]["steps_rad"]))))]
    for _, move in (moves if order == "divider first" else moves[::-1]):
        move()
    name, ppm = block_table.largest_departure_ppm(figures, measured)
    assert name == "isf.steps_rad[3]"
    assert ppm == pytest.approx(-30, abs=1e-6)


def test_departure_catches_a_doubled_figure_and_a_bias_point():
    figures = entry()
    assert block_table.largest_departure_ppm(figures, {"divider_delay_s": 2 * 0.856e-9}) == (
        "divider_delay_s", pytest.approx(1e6))
    points = copy.deepcopy(figures["isf"])
    points["bias_points_v"][1][0] = 0.31
    assert block_table.largest_departure_ppm(figures, {"isf": points}) == (
        "isf.bias_points_v[1][0]", pytest.approx(1e6 * 0.01 / 0.9))


@pytest.mark.parametrize("measured", [
    {},
    {"pfd": {"overlap_s": 0.4e-9, "jitter_s": 1e-12}},
    {"isf": {"steps_rad": [1e-3] * 15}},
    {"hold": {"tau_s": float("inf")}},
])
def test_departure_rejects_missing_or_garbled_figures(measured):
    with pytest.raises(ValueError):
        block_table.largest_departure_ppm(entry(), measured)


def test_bench_fails_naming_the_target_on_a_stale_or_missing_table(tmp_path, monkeypatch):
    print("reading the block table as the benches do", flush=True)
    corner = corner_of(tmp_path)
    monkeypatch.setattr(block_table, "TABLE", write_table(tmp_path / "table.json"))
    assert loop.table_entry(corner, 4)["code"] == 4
    stale = entry()
    stale["band_table_hz"][0] *= 1 + 1e-9
    monkeypatch.setattr(block_table, "TABLE", write_table(tmp_path / "stale.json", value=stale))
    with pytest.raises(SystemExit, match="make block-table"):
        loop.table_entry(corner, 4)
    with pytest.raises(SystemExit, match="make block-table"):
        loop.table_entry(corner, 5)
    monkeypatch.setattr(block_table, "TABLE", write_table(tmp_path / "other.json", corners=("ss_hot",)))
    with pytest.raises(SystemExit, match="make block-table"):
        loop.table_entry(corner, 4)


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27", ".temp -40"), HEADER.replace("vdd=1.2", "vdd=1.14"),
                                    HEADER.replace(".temp 27\n", "")])
def test_bench_fails_at_a_moved_corner(tmp_path, monkeypatch, header):
    monkeypatch.setattr(block_table, "TABLE", write_table(tmp_path / "table.json"))
    with pytest.raises(SystemExit):
        loop.table_entry(corner_of(tmp_path, header), 4)


def test_conditions_of_a_header():
    assert block_table.conditions(HEADER) == {"temp_c": 27.0, "vdd_v": 1.2}
    assert block_table.conditions(".TEMP -40\n.param vdd=1.14\n") == {"temp_c": -40.0, "vdd_v": 1.14}
    with pytest.raises(ValueError):
        block_table.conditions(".temp 27\n")
    with pytest.raises(ValueError):
        block_table.conditions(".temp hot\n.param vdd=1.2\n")


def loop_run(root, corner, named=None, committed=False, header=HEADER):
    """A loop run folder as signoff sim leaves it with TLINE_BLOCK_TABLE set."""
    (root / "netlists").mkdir(parents=True, exist_ok=True)
    (root / "netlists/varactor.schematic.spice").write_text("* varactor\n")
    folder = root / "spec/loop" / corner
    folder.mkdir(parents=True, exist_ok=True)
    record = {"corner": named or corner, "entry": entry(committed)}
    (folder / "blocks.json").write_text(json.dumps(record))
    if header:
        (folder / "header.spice").write_text(header)
    return root


def test_generator_writes_the_band_table_values_and_the_source(tmp_path, monkeypatch):
    print("generating a table from one run", flush=True)
    table = tmp_path / "block_table.json"
    monkeypatch.setattr(make_block_table, "TABLE", table)
    monkeypatch.setattr(sys, "argv", ["make_block_table.py", str(loop_run(tmp_path / "a", "tt"))])
    make_block_table.main()
    written = json.loads(table.read_text())
    assert list(written["corners"]) == ["tt"]
    assert written["generated"].startswith("by benches/make_block_table.py from loop runs")
    assert written["sources"]["tt"].startswith("bench loop with TLINE_BLOCK_TABLE, corner tt, run ")
    assert "table written at revision " in written["sources"]["tt"]
    assert written["corners"]["tt"]["band_table_hz"] == committed_band()
    assert (written["corners"]["tt"]["temp_c"], written["corners"]["tt"]["vdd_v"]) == (27.0, 1.2)
    assert block_table.read("tt", table)["divider_delay_s"] == 0.856e-9


@pytest.mark.parametrize("run", [
    lambda root: loop_run(root, "tt", named="ff_cold"),
    lambda root: loop_run(root, "nominal"),
    lambda root: loop_run(root, "tt", committed=True),
    lambda root: loop_run(root, "tt", header=None),
    lambda root: loop_run(root, "tt", header=HEADER.replace(".temp 27", "")),
])
def test_generator_rejects_mislabelled_runs(tmp_path, monkeypatch, run):
    monkeypatch.setattr(make_block_table, "TABLE", tmp_path / "block_table.json")
    monkeypatch.setattr(sys, "argv", ["make_block_table.py", str(run(tmp_path / "run"))])
    with pytest.raises(ValueError):
        make_block_table.main()
    assert not (tmp_path / "block_table.json").exists()


def test_generator_fails_on_a_folder_with_no_run_or_one_corner_twice(tmp_path, monkeypatch):
    monkeypatch.setattr(make_block_table, "TABLE", tmp_path / "block_table.json")
    monkeypatch.setattr(sys, "argv", ["make_block_table.py", str(tmp_path / "empty")])
    with pytest.raises(SystemExit):
        make_block_table.main()
    monkeypatch.setattr(sys, "argv", ["make_block_table.py", str(loop_run(tmp_path / "a", "tt")),
                                      str(loop_run(tmp_path / "b", "tt"))])
    with pytest.raises(SystemExit):
        make_block_table.main()
    assert not (tmp_path / "block_table.json").exists()
