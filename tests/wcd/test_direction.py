import json

from wcd import direction


def test_direction_needs_one_corner_and_a_lower_bound(tmp_path, capsys):
    print("direction: a file of two corners, or of an upper bound, stops with a message")
    record = {"bench": "benches/burst.spice", "figure": "margin_mv", "bound": {"kind": "min", "value": 0},
              "cells": [], "command": "", "corners": [{"corner": "tt"}, {"corner": "ss_cold"}]}
    path = tmp_path / "two.json"
    path.write_text(json.dumps(record))
    assert direction.main([str(path)]) == 1
    assert "2 corners" in capsys.readouterr().err
    record["corners"] = [{"corner": "tt"}]
    record["bound"]["kind"] = "max"
    path.write_text(json.dumps(record))
    assert direction.main([str(path)]) == 1
    assert "lower bound" in capsys.readouterr().err
