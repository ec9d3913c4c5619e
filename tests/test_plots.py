import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parents[1] / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def blocks(density, gain):
    # 1 kohm at 300 K: 4 k T R = 1.6567788e-17 V^2/Hz
    return SimpleNamespace(path=Path("blocks_2m.json"), temp_c=26.85, source_ohms=1e3,
                           frequency=np.array([1e6, 2e6, 4e6]), noise_density=np.array(density),
                           response=np.array(gain, dtype=complex))


def test_source_noise_taken_out():
    # 10 nV/sqrt(Hz) of the IP's own under the source seen through gains of 0, 3 and 3j
    total = np.sqrt(1e-16 + 1.6567788e-17 * 9)
    own = plots.own_density(blocks([10e-9, total, total], [0, 3, 3j]))
    assert own == pytest.approx([10e-9, 10e-9, 10e-9], rel=1e-6)


def test_source_above_total_fails():
    with pytest.raises(SystemExit, match=r"blocks_2m.json: .* exceeds the total at 2e\+06 Hz"):
        plots.own_density(blocks([10e-9, 10e-9, 10e-9], [0, 3, 0]))


def cells(tmp_path, text):
    folder = tmp_path / "ac_2m" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)
    return tmp_path


def test_source_of_the_run(tmp_path):
    extracted = "* kq_core, extracted by the project\n.subckt kq_core VCC GND\n.ends kq_core\n"
    assert plots.run_source(cells(tmp_path / "a", extracted)) == "extracted core"
    assert plots.run_source(cells(tmp_path / "b", "* kq_core\n.subckt kq_core VCC GND\n.ends kq_core\n")) == \
        "schematic"
    with pytest.raises(SystemExit):
        plots.run_source(tmp_path / "c")
