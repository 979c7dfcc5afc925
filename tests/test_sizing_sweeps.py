import pytest

from sizing import flow, kit
from sizing.sweep import write_table

FILES = ("n_tt.csv", "n_slow.csv", "p_tt.csv", "p_slow.csv")
GATE_VOLTAGES = (0.3, 0.45, 0.6)


class ReadDone(Exception):
    pass


def sweep_rows():
    # same order as the flow writes: drain setting, then gate voltage, then device
    vds_base, factors = flow.GLOBAL_VDS
    rows = []
    for factor in factors:
        for vgs in GATE_VOLTAGES:
            for w in flow.GLOBAL_WIDTHS:
                for l in flow.GLOBAL_LENGTHS:
                    current = 0.2 * w / l * vgs ** 2
                    rows.append(("global", w, l, vgs, vds_base * factor, current, 10 * current, 0.1 * current,
                                 0.1 + vgs / 4, 2 * w * l))
    return rows


@pytest.fixture
def sweeps(tmp_path):
    folder = tmp_path / "sweeps"
    for name in FILES:
        write_table(folder / name, sweep_rows(), "written by tests/test_sizing_sweeps.py: synthetic global sweep")
    return folder


@pytest.fixture
def run_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    def never(*args, **kwargs):
        raise AssertionError("the simulator must not run in this test")

    def stop(*args, **kwargs):
        raise ReadDone

    # the flow stops once its tables are read, so no fit, program or ngspice run follows
    monkeypatch.setattr(kit.Simulator, "run", never)
    monkeypatch.setattr(flow.Run, "global_fits", stop)
    result = tmp_path / "result.json"
    build = tmp_path / "build"

    def run(folder):
        status = flow.main(["--sweeps", str(folder), "--result", str(result), "--build", str(build)])
        return status, capsys.readouterr().err, result, build

    return run


def lines(path):
    return path.read_text().split("\n")


def test_intact_sweeps_are_read(sweeps, run_flow):
    with pytest.raises(ReadDone):
        run_flow(sweeps)


def missing(path):
    path.unlink()


def empty(path):
    path.write_text("")


def header_only(path):
    path.write_text("\n".join(lines(path)[:2]) + "\n")


def cut_in_row(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def cut_in_last_number(path):
    path.write_text(path.read_text()[:-5])


def cut_at_row_end(path):
    path.write_text("\n".join(lines(path)[:-40]))


def cut_after_row_end(path):
    path.write_text("\n".join(lines(path)[:-40]) + "\n")


def set_cell(path, column, text):
    rows = lines(path)
    fields = rows[50].split(",")
    fields[column] = text
    rows[50] = ",".join(fields)
    path.write_text("\n".join(rows))


def word_in_cell(path):
    set_cell(path, 6, "abc")


def not_finite(path):
    set_cell(path, 7, "nan")


def swapped_columns(path):
    rows = lines(path)
    rows[1] = rows[1].replace("gm[uS],gds[uS]", "gds[uS],gm[uS]")
    path.write_text("\n".join(rows))


def dropped_column(path):
    rows = lines(path)
    path.write_text("\n".join(",".join(row.split(",")[:-1]) if not row.startswith("#") else row for row in rows))


def extra_field(path):
    rows = lines(path)
    rows[60] += ",1.0"
    path.write_text("\n".join(rows))


def not_text(path):
    path.write_bytes(b"\xff\xfe\x00garbage")


GARBLES = {
    "missing": (missing, "missing"),
    "empty": (empty, "empty"),
    "header only": (header_only, "rows"),
    "cut in a row": (cut_in_row, "truncated"),
    "cut in the last number": (cut_in_last_number, "truncated"),
    "cut at a row end": (cut_at_row_end, "truncated"),
    "cut after a row end": (cut_after_row_end, "truncated"),
    "word in a cell": (word_in_cell, "not a number"),
    "nan in a cell": (not_finite, "not finite"),
    "swapped columns": (swapped_columns, "columns"),
    "dropped column": (dropped_column, "columns"),
    "extra field": (extra_field, "fields"),
    "not text": (not_text, "not text"),
}


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_sweep_stops_the_flow(sweeps, run_flow, garble, name):
    change, words = GARBLES[garble]
    change(sweeps / name)

    status, message, result, build = run_flow(sweeps)

    assert status != 0
    assert message.startswith("sizing: ")
    assert name in message
    assert words in message
    assert not result.exists()
    assert not build.exists()


def test_missing_folder_stops_the_flow(tmp_path, run_flow):
    status, message, result, build = run_flow(tmp_path / "nowhere")

    assert status != 0
    assert "missing" in message
    assert not result.exists()
    assert not build.exists()
