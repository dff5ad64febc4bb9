# Result files, tables and ngspice logs

import json

import pytest

from wcd import analysis
from wcd.cli import main
from wcd.expr import WcdError
from wcd.kit import load_corners
from wcd.runner import parse_log
from wcd.table import load_result, rst_table


def corner_record(name, nominal, gradient, bound=0.0, kind="min"):
    result = analysis.worst_case_distance(nominal, bound, kind, gradient)
    names = [f"x{index} vth" for index in range(len(gradient))]
    return {
        "corner": name,
        "nominal": nominal,
        "norm": result["norm"],
        "beta": result["beta"],
        "yield_partition": result["yield_partition"],
        "parameters": [{"name": label, "gradient": value}
                       for label, value in zip(names, gradient)],
    }


def result_record(corners, kind="min", bound=0.0):
    return {
        "format": 1,
        "bench": "benches/burst.spice",
        "figure": "margin_mv",
        "bound": {"kind": kind, "value": bound},
        "command": "python3 -m wcd run --bench benches/burst.spice",
        "corners": corners,
    }


def write(tmp_path, record, name="result.json"):
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_table_marks_the_worst_corner(tmp_path, reverse):
    corners = [corner_record("tt", 12.0, [3.0, 4.0]),
               corner_record("ss_cold", 4.0, [1.0, -5.0, 0.5]),
               corner_record("ff_hot", 9.0, [2.0, 2.0])]
    if reverse:
        corners = corners[::-1]
    table = rst_table([write(tmp_path, result_record(corners))])
    rows = [line for line in table.splitlines() if line.startswith("     - ") and "(worst)" in line]
    assert rows == ["     - ss_cold (worst)"]
    assert "0.78" in table
    assert "x1 vth (-5, 95 %)" in table
    assert table.index("ss_cold") < table.index("- tt") < table.index("ff_hot")


def test_table_joins_files_of_one_figure(tmp_path):
    first = write(tmp_path, result_record([corner_record("tt", 12.0, [3.0, 4.0])]), "a.json")
    second = write(tmp_path, result_record([corner_record("ss_cold", 1.0, [3.0, 4.0])]), "b.json")
    table = rst_table([first, second])
    assert "ss_cold (worst)" in table and "tt (worst)" not in table


def test_result_without_corner_fails(tmp_path):
    with pytest.raises(WcdError, match="no corner"):
        load_result(write(tmp_path, result_record([])))


def test_no_corner_on_the_command_line_fails(root):
    with pytest.raises(WcdError, match="no corner"):
        load_corners(root / "signoff" / "homingwake.limits.toml", [])
    code = main(["run", "--bench", "tests/cases/wcd_pair_bench.spice", "--figure", "offset_mv",
                 "--max", "5", "--corners", "", "--out", "build/wcd/never.json"])
    assert code == 1


def test_unknown_or_repeated_corner_fails(root):
    with pytest.raises(WcdError, match="not in"):
        load_corners(root / "signoff" / "homingwake.limits.toml", ["slow_hot"])
    with pytest.raises(WcdError, match="twice"):
        load_corners(root / "signoff" / "homingwake.limits.toml", ["tt", "tt"])


def test_no_result_file_fails():
    with pytest.raises(WcdError):
        rst_table([])


@pytest.mark.parametrize("damage", [
    lambda record: record.pop("figure"),
    lambda record: record["corners"][0].update(nominal="1.2.3"),
    lambda record: record["corners"][0]["parameters"][1].update(gradient=None),
    lambda record: record["corners"][0].update(beta=record["corners"][0]["beta"] * 2),
    lambda record: record["bound"].update(kind="above"),
])
def test_damaged_result_fails(tmp_path, damage):
    record = result_record([corner_record("tt", 12.0, [3.0, 4.0])])
    damage(record)
    with pytest.raises(WcdError):
        load_result(write(tmp_path, record))


def test_nan_in_result_fails(tmp_path):
    path = tmp_path / "nan.json"
    text = json.dumps(result_record([corner_record("tt", 12.0, [3.0, 4.0])]))
    path.write_text(text.replace('"gradient": 3.0', '"gradient": NaN'))
    with pytest.raises(WcdError):
        load_result(path)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text('{"bench": "x", "corners": [')
    with pytest.raises(WcdError):
        load_result(path)


LOG = """Circuit: * run at tt
No. of Data Rows : 1
margin_mv = 12.5
other = 3
wcd-check start 0 0.01 0.0112
wcd-check end 0 0.0112
"""
MOVE = [("@m.xdut.xm1.msky130_fd_pr__nfet_01v8[delvto]", "add", 0.0012)]


def test_log_reads_figure_and_checks():
    outcome = parse_log(LOG, "margin_mv", MOVE, "test")
    assert outcome.figure == 12.5
    assert outcome.figures["other"] == 3.0


@pytest.mark.parametrize("log, message", [
    (LOG.replace("margin_mv = 12.5\n", ""), "did not print"),
    (LOG.replace("12.5", "1.2.5"), "not a number"),
    (LOG.replace("12.5", "nan"), "not a number"),
    (LOG.replace("12.5", "12.5 mV"), "not a number"),
    (LOG + "margin_mv = 13\n", "different values"),
    (LOG + "Error: no such device or model name m.xbad\n", "ngspice reported"),
    (LOG.replace("wcd-check end 0 0.0112\n", ""), "not read back"),
    (LOG.replace("end 0 0.0112", "end 0 0.01"), "reset"),
    (LOG.replace("0.01 0.0112", "0.01 0.0124"), "expected"),
    (LOG.replace("0.01 0.0112", "0.01 zero"), "could not be read"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(WcdError, match=message):
        parse_log(log, "margin_mv", MOVE, "test")


def test_yield_command(capsys):
    assert main(["yield", "--passes", "19", "--samples", "20", "--beta", "1.5"]) == 0
    text = capsys.readouterr().out
    assert "yield 0.9500 +/- 0.0487" in text
    assert "geometric yield 0.9332" in text


def test_included_control_block_is_read_in_place(tmp_path):
    print("bench: an included file with the control block is read in, so the alter lines land in it")
    from wcd.runner import bench_body
    (tmp_path / "body.spice").write_text("r1 a 0 1k\n.control\nop\n.endc\n")
    bench = tmp_path / "deck.spice"
    bench.write_text("title\n.param amp_mv=3\n.include body.spice\n.end\n")
    body = bench_body(bench, tmp_path, "", [("@r1[resistance]", "mul", 1.1)])
    assert ".control" in body and "r1 a 0 1k" in body
    start = body.index(".control")
    assert body[start + 2] == "alter @r1[resistance] = wcd_nominal * 1.1"


def test_param_replaces_the_bench_line(tmp_path):
    print("bench: --param sets the named .param line, and a name with no line fails")
    from wcd.expr import WcdError
    from wcd.runner import bench_lines
    bench = tmp_path / "deck.spice"
    bench.write_text("title\n.param amp_mv=3\n.control\nop\n.endc\n")
    assert ".param amp_mv=2" in bench_lines(bench, tmp_path, {"amp_mv": "2"})
    with pytest.raises(WcdError):
        bench_lines(bench, tmp_path, {"emf": "1"})


def _sample(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "post.log").write_text(text)


def test_montecarlo_counts_samples_against_the_bound(tmp_path):
    print("montecarlo: samples read from post.log, counted against the bound, beside Phi(beta)")
    from wcd import montecarlo
    for index, value in enumerate([1.0, -0.5, 2.0, 3.0], start=1):
        _sample(tmp_path, f"ss_cold_amp_mv_2.5_sample_{index}", f"toggles_ok = 1\nmargin_mv = {value}\n")
    values = montecarlo.read_samples(tmp_path, "margin_mv", "ss_cold")
    assert sorted(values) == [1, 2, 3, 4]
    result = montecarlo.compare(list(values.values()), "min", 0.0, 1.0)
    assert result["passes"] == 3 and result["samples"] == 4
    assert result["yield"] == pytest.approx(0.75)
    assert result["geometric_yield"] == pytest.approx(0.8413, abs=1e-4)


@pytest.mark.parametrize("text", ["margin_mv = nan\n", "toggles_ok = 1\n", "margin_mv = x\n"])
def test_montecarlo_bad_sample_fails(tmp_path, text):
    print("montecarlo: a sample with no figure, a garbled one or nan stops the comparison")
    from wcd import montecarlo
    from wcd.expr import WcdError
    _sample(tmp_path, "ss_cold_sample_1", text)
    with pytest.raises(WcdError):
        montecarlo.read_samples(tmp_path, "margin_mv", "ss_cold")


def test_montecarlo_mixed_runs_fail(tmp_path):
    print("montecarlo: samples of two amplitudes in one folder stop the comparison")
    from wcd import montecarlo
    from wcd.expr import WcdError
    _sample(tmp_path, "ss_cold_amp_mv_2.0_sample_1", "margin_mv = 1\n")
    _sample(tmp_path, "ss_cold_amp_mv_2.5_sample_1", "margin_mv = 1\n")
    with pytest.raises(WcdError):
        montecarlo.read_samples(tmp_path, "margin_mv", "ss_cold")
