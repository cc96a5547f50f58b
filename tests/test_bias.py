import pytest

from padriver.bias import BiasError, verify


def test_biased_amplifier_passes():
    verify(25e-3, 50e-6, 50e-6)


@pytest.mark.parametrize("idle, reference", [(9.9e-3, 50e-6), (25e-3, 24.9e-6), (0.0, 0.0), (float("nan"), 50e-6)])
def test_unbiased_amplifier_voids_the_run(idle, reference):
    with pytest.raises(BiasError):
        verify(idle, reference, 50e-6)
