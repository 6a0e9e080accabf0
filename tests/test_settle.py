import pytest

from hoypix import settle


def write_step(path, settle_at, final=1e-6, end=60e-6, step=0.5e-6):
    rows = []
    time = 0.0
    while time <= end + 1e-12:
        rows.append(f"{time:.6e} {(0.0 if time < settle_at else final):.6e}")
        time += step
    path.write_text("\n".join(rows) + "\n")


def test_later_block_sets_the_figure(tmp_path):
    write_step(tmp_path / "startup_core.txt", 12e-6)
    write_step(tmp_path / "startup_bandgap.txt", 25e-6, final=0.2e-6)
    write_step(tmp_path / "startup_channel.txt", 40e-6, final=44e-6)
    found = settle.settle_times(tmp_path)
    assert found["core"][0] == pytest.approx(12e-6, abs=0.6e-6)
    assert found["bandgap"][0] == pytest.approx(25e-6, abs=0.6e-6)
    assert settle.row_figure(found) == found["bandgap"][0]


def test_missing_block_is_refused(tmp_path):
    write_step(tmp_path / "startup_core.txt", 12e-6)
    write_step(tmp_path / "startup_channel.txt", 40e-6)
    with pytest.raises(ValueError, match="bandgap"):
        settle.settle_times(tmp_path)


def test_empty_folder_is_refused(tmp_path):
    with pytest.raises(ValueError):
        settle.settle_times(tmp_path)


def test_garbled_trace_is_refused(tmp_path):
    (tmp_path / "startup_core.txt").write_text("1e-6 2e-6 3\n")
    write_step(tmp_path / "startup_bandgap.txt", 12e-6)
    with pytest.raises(ValueError, match="2 columns"):
        settle.settle_times(tmp_path)
