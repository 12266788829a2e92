import pytest

from tavdcc import power
from tavdcc.run import BENCHES
from tavdcc.spectrum import MeasurementError


def test_every_code_widens_the_power_decks_loop():
    lines = (BENCHES / "power.sp").read_text().splitlines()
    assert "foreach code 0 16 31" in [line.strip() for line in lines]
    widened = power.every_code(lines)
    loops = [line.strip() for line in widened if line.strip().startswith("foreach code")]
    assert loops == ["foreach code " + " ".join(str(code) for code in range(32))]
    assert len(widened) == len(lines)


@pytest.mark.parametrize("lines", [["tran 10n 40u"], ["foreach code 0 16", "foreach code 31"], ["foreach code"]])
def test_every_code_refuses_a_deck_without_exactly_one_loop(lines):
    with pytest.raises(MeasurementError):
        power.every_code(lines)


def test_powers_needs_every_code():
    results = {f"power_code{code}_mw": 7.0 for code in range(32)}
    assert power.powers(results)[31] == 7.0
    del results["power_code5_mw"]
    with pytest.raises(MeasurementError):
        power.powers(results)
