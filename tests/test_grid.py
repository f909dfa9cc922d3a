import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

import grid  # noqa: E402


def written():
    return tomllib.loads(grid.grid((ROOT / grid.SOURCE).read_text()))


def test_every_crossing_once():
    corners = written()["corner"]
    assert len(corners) == 27
    assert len({corner["name"] for corner in corners}) == 27
    assert {(c["process"], c["temp"], c.get("res", "typ")) for c in corners} == {
        (p, t, r) for p in grid.PROCESSES for t in grid.TEMPERATURES for r in grid.PASSIVES}


def test_passives_move_together_and_typical_leaves_them_out():
    for corner in written()["corner"]:
        keys = {corner.get(key) for key in ("res", "cap", "hbt")}
        assert len(keys) == 1


def test_cells_and_bench_follow_the_source_and_no_row_is_judged():
    config = written()
    source = tomllib.loads((ROOT / grid.SOURCE).read_text())
    assert config["library"] == source["library"]
    assert config["cell"] == source["cell"]
    assert config["bench"] == source["bench"]
    assert "spec" not in config
