import json

import numpy as np
import pytest

from benches import plot_bathtub


def write(folder, **changes):
    record = {"corner": "ss_hot", "shifts_ui": [-0.5, 0.0, 0.5], "rates": [1e-3, 1e-20, 2e-3],
              "timing_margin_ui": 0.48, "jitter": "random jitter 0.002 UI rms"}
    record.update(changes)
    (folder / "bathtub.json").write_text(json.dumps(record))


def test_a_model_record_reads_back(tmp_path):
    write(tmp_path)
    corner, shifts, rates, margin, jitter = plot_bathtub.run_record(tmp_path)
    assert corner == "ss_hot" and margin == 0.48 and "0.002" in jitter
    assert np.array_equal(shifts, [-0.5, 0.0, 0.5]) and rates[1] == 1e-20 and rates[2] == 2e-3


def test_the_plot_is_written(tmp_path):
    write(tmp_path)
    picture = tmp_path / "bathtub.png"
    assert plot_bathtub.main([str(tmp_path), str(picture)]) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        plot_bathtub.run_record(tmp_path)


@pytest.mark.parametrize("changes", [{"rates": [1e-3, 1e-20]}, {"rates": [1e-3, -1.0, 1e-3]},
                                     {"shifts_ui": [0.0, float("nan"), 0.5]}, {"timing_margin_ui": None}])
def test_a_garbled_record_fails(tmp_path, changes):
    write(tmp_path, **changes)
    with pytest.raises(ValueError):
        plot_bathtub.run_record(tmp_path)


def test_a_record_without_its_margin_fails(tmp_path):
    write(tmp_path)
    record = json.loads((tmp_path / "bathtub.json").read_text())
    del record["timing_margin_ui"]
    (tmp_path / "bathtub.json").write_text(json.dumps(record))
    with pytest.raises(ValueError, match="timing_margin_ui"):
        plot_bathtub.run_record(tmp_path)
