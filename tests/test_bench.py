import pytest

from texel_gauge import bench


def test_compose_sets_params_and_links_the_project(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param samples=256\n.model logic d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n.end\n")
    folder = bench.ROOT / "build" / "test_compose"
    folder.mkdir(parents=True, exist_ok=True)
    text = bench.compose(deck, "/h.spice", "/n.spice", folder, {"samples": 16})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".param samples=16" in lines
    assert "$ROOT" not in text and '"../../build/x.vvp"' in text


def test_compose_refuses_a_param_the_deck_lacks(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param other=1\n")
    with pytest.raises(ValueError):
        bench.compose(deck, "h", "n", bench.ROOT, {"samples": 16})


def test_compose_refuses_a_way_with_capitals(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path / "Project")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(ValueError):
        bench.compose(deck, "h", "n", folder)
