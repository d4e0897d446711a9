# Band table and its generator tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import make_bands  # noqa: E402
from tline import band_table  # noqa: E402

CONTROLS = [0.3, 0.6, 0.9]
ENDS = {"low": 0.3, "mid": 0.6, "high": 0.9}


def rows():
    """A falling tuning curve a code, each code 60 MHz below the last."""
    return [[4.4e9 - 60e6 * code - 100e6 * index for index in range(3)] for code in range(16)]


def write_table(path, corners=("tt",), frequencies=None):
    entry = {"codes": list(range(16)), "controls": CONTROLS, "frequencies": frequencies or rows()}
    table = {"generated": "test table", "sources": {name: f"bench osc, corner {name}" for name in corners},
             "corners": {name: entry for name in corners}}
    path.write_text(json.dumps(table))
    return path


def measured(frequencies=None):
    frequencies = frequencies or rows()
    return {(code, end): frequencies[code][index] for code in range(16) for index, end in enumerate(ENDS)}


def test_read_gives_every_code_with_its_source(tmp_path):
    print("reading a whole table", flush=True)
    bands = band_table.read("tt", write_table(tmp_path / "table.json"))
    assert bands.codes == tuple(range(16))
    assert bands.frequency(15, 0.9) == pytest.approx(4.4e9 - 900e6 - 200e6)
    assert "corner tt" in bands.source


@pytest.mark.parametrize("garble", [
    lambda table: table["corners"].pop("tt"),
    lambda table: table["sources"].pop("tt"),
    lambda table: table["corners"]["tt"].update(codes=[0, 4, 15]),
    lambda table: table["corners"]["tt"].update(frequencies=rows()[:15]),
    lambda table: table["corners"]["tt"].update(frequencies="4e9"),
    lambda table: table["corners"]["tt"].update(controls=[0.9, 0.6, 0.3]),
    lambda table: table["corners"]["tt"]["frequencies"][3].__setitem__(1, -1.0),
])
def test_read_rejects_a_garbled_table(tmp_path, garble):
    path = write_table(tmp_path / "table.json")
    table = json.loads(path.read_text())
    garble(table)
    path.write_text(json.dumps(table))
    with pytest.raises(ValueError):
        band_table.read("tt", path)


def test_read_rejects_a_missing_or_unparsed_file(tmp_path):
    with pytest.raises(ValueError):
        band_table.read("tt", tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(ValueError):
        band_table.read("tt", tmp_path / "bad.json")


def test_committed_table_holds_every_corner():
    for corner in ("tt", "ss_hot", "ff_cold"):
        bands = band_table.read(corner)
        print(f"{corner}: {bands.source}", flush=True)
        assert len(bands.controls) == 3
        assert "bench osc" in bands.source


def test_difference_is_zero_against_the_same_runs(tmp_path):
    bands = band_table.read("tt", write_table(tmp_path / "table.json"))
    name, ppm = band_table.largest_difference_ppm(bands, ENDS, measured())
    assert ppm == 0.0


@pytest.mark.parametrize("moves", [
    {(2, "mid"): 1 + 30e-6, (9, "high"): 1 - 80e-6},
    {(9, "high"): 1 - 80e-6, (2, "mid"): 1 + 30e-6},
])
def test_difference_picks_the_largest_in_either_order_with_its_sign(tmp_path, moves):
    bands = band_table.read("tt", write_table(tmp_path / "table.json"))
    frequencies = measured()
    for key, factor in moves.items():
        frequencies[key] *= factor
    name, ppm = band_table.largest_difference_ppm(bands, ENDS, frequencies)
    assert name == "c09_high"
    assert ppm == pytest.approx(-80, abs=1e-6)


def test_difference_catches_a_doubled_frequency(tmp_path):
    bands = band_table.read("tt", write_table(tmp_path / "table.json"))
    frequencies = measured()
    frequencies[0, "low"] *= 2
    assert band_table.largest_difference_ppm(bands, ENDS, frequencies) == ("c00_low", pytest.approx(1e6))


@pytest.mark.parametrize("garble", [
    lambda frequencies, ends: frequencies.pop((7, "mid")),
    lambda frequencies, ends: frequencies.__setitem__((7, "mid"), float("nan")),
    lambda frequencies, ends: frequencies.__setitem__((7, "mid"), 0.0),
    lambda frequencies, ends: frequencies.__setitem__((16, "mid"), 4e9),
    lambda frequencies, ends: ends.__setitem__("mid", 0.65),
])
def test_difference_rejects_missing_or_garbled_runs(tmp_path, garble):
    bands = band_table.read("tt", write_table(tmp_path / "table.json"))
    frequencies, ends = measured(), dict(ENDS)
    garble(frequencies, ends)
    with pytest.raises(ValueError):
        band_table.largest_difference_ppm(bands, ends, frequencies)


def osc_run(root, corner, codes=16, gates_corner=None):
    """An osc run folder as signoff sim leaves it: netlists, bands.json and gates.json."""
    (root / "netlists").mkdir(parents=True, exist_ok=True)
    (root / "netlists/varactor.schematic.spice").write_text("* varactor\n")
    folder = root / "spec/osc" / corner
    folder.mkdir(parents=True, exist_ok=True)
    record = {"codes": list(range(codes)), "controls": CONTROLS, "frequencies": rows()[:codes]}
    (folder / "bands.json").write_text(json.dumps(record))
    (folder / "gates.json").write_text(json.dumps({"corner": gates_corner or corner}))
    return root


def test_generator_writes_each_corner_and_says_so(tmp_path, monkeypatch):
    print("generating a table from two runs", flush=True)
    table = tmp_path / "band_table.json"
    monkeypatch.setattr(make_bands, "TABLE", table)
    monkeypatch.setattr(sys, "argv", ["make_bands.py", str(osc_run(tmp_path / "a", "ss_hot")),
                                      str(osc_run(tmp_path / "b", "tt"))])
    make_bands.main()
    written = json.loads(table.read_text())
    assert list(written["corners"]) == ["tt", "ss_hot"]
    assert written["generated"].startswith("by benches/make_bands.py from osc runs")
    assert written["sources"]["tt"] == "bench osc, corner tt, schematic"
    assert band_table.read("ss_hot", table).frequency(0, 0.3) == pytest.approx(4.4e9)


@pytest.mark.parametrize("run", [
    lambda root: osc_run(root, "tt", codes=3),
    lambda root: osc_run(root, "tt", gates_corner="ff_cold"),
    lambda root: osc_run(root, "nominal"),
])
def test_generator_rejects_partial_or_mislabelled_runs(tmp_path, monkeypatch, run):
    monkeypatch.setattr(make_bands, "TABLE", tmp_path / "band_table.json")
    monkeypatch.setattr(sys, "argv", ["make_bands.py", str(run(tmp_path / "run"))])
    with pytest.raises(ValueError):
        make_bands.main()
    assert not (tmp_path / "band_table.json").exists()


def test_generator_fails_on_a_folder_with_no_osc_run(tmp_path, monkeypatch):
    monkeypatch.setattr(make_bands, "TABLE", tmp_path / "band_table.json")
    monkeypatch.setattr(sys, "argv", ["make_bands.py", str(tmp_path)])
    with pytest.raises(SystemExit):
        make_bands.main()


def test_generator_fails_on_one_corner_twice(tmp_path, monkeypatch):
    monkeypatch.setattr(make_bands, "TABLE", tmp_path / "band_table.json")
    monkeypatch.setattr(sys, "argv", ["make_bands.py", str(osc_run(tmp_path / "a", "tt")),
                                      str(osc_run(tmp_path / "b", "tt"))])
    with pytest.raises(SystemExit):
        make_bands.main()


def test_tables_write_keeps_the_corners_in_order_and_says_how_it_was_made(tmp_path):
    from tline import tables
    path = tmp_path / "table.json"
    tables.write(path, "by a generator; do not edit", {"ff_cold": "run b", "tt": "run a"},
                 {"ff_cold": {"code": 2}, "tt": {"code": 4}})
    written = json.loads(path.read_text())
    assert written["generated"] == "by a generator; do not edit"
    assert list(written["corners"]) == ["tt", "ff_cold"]
    assert written["sources"] == {"tt": "run a", "ff_cold": "run b"}
