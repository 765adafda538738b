# ==============================================================================
# test_model_plots.py  Model plots from a parameter set
# ==============================================================================

from pathlib import Path

import pytest

from model import params, plots

TYPICAL = Path(__file__).parent / "cases" / "model_typical.toml"


def test_both_plots_are_written(tmp_path):
    assert plots.main([str(TYPICAL), str(tmp_path)]) == 0
    for name in ("phase_noise_model_typical.png", "tuning_model_typical.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_garbled_parameter_set_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text(TYPICAL.read_text().replace("vtune_farad", "vtune_f"))
    with pytest.raises(params.ParamsError):
        plots.main([str(broken), str(tmp_path)])
    assert not list(tmp_path.glob("*.png"))
