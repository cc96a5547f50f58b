import numpy as np
import pytest

from padriver import post
from padriver.compression import pae_pct
from padriver.waveforms import MeasurementError


def test_emit_prints_name_and_value(capsys):
    post.emit("gain_db", 21.2617)
    assert capsys.readouterr().out == "gain_db = 21.26\n"


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_emit_refuses_non_finite_figures(value):
    with pytest.raises(MeasurementError):
        post.emit("k_min", value)


def test_pae_refuses_non_finite_supply():
    with pytest.raises(MeasurementError):
        pae_pct(15.0, -5.0, np.nan)
