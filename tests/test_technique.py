import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import technique  # noqa: E402

BANK = "\n".join(["* study", ".subckt fine_bank node f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b vdd vss"]
                 + [f"Nvn{bit} f{bit} node f{bit} vss nmos_slvt l=20n nfin={10 << bit} $ nfin=3 in a comment"
                    for bit in range(6)] + [".ends"]) + "\n"


def test_fins_of_a_binary_bank():
    assert technique.fins(BANK) == [10, 20, 40, 80, 160, 320]


def test_with_unit_rewrites_every_bit_and_keeps_the_comments():
    text = technique.with_unit(BANK, 7)
    assert technique.fins(text) == [7, 14, 28, 56, 112, 224]
    assert text.count("$ nfin=3 in a comment") == 6
    assert text.splitlines()[:2] == BANK.splitlines()[:2]


@pytest.mark.parametrize("text", [BANK.replace("nfin=40", "nfin=41"), BANK.replace("nfin=320 ", "nfin=x "),
                                  BANK.replace("Nvn5", "*Nvn5"), None])
def test_fins_of_a_garbled_bank_fail(text):
    with pytest.raises(ValueError):
        technique.fins(text)


@pytest.mark.parametrize("unit", [0, 2.5, True, None])
def test_with_unit_of_a_garbled_unit_fails(unit):
    with pytest.raises(ValueError):
        technique.with_unit(BANK, unit)


def test_scaled_unit_is_linear_and_whole():
    assert technique.scaled_unit(10, 0.04, 0.0597) == 15
    assert technique.scaled_unit(15, 0.08, 0.0597) == 11
    assert technique.scaled_unit(1, 0.5, 0.01) == 1


@pytest.mark.parametrize("arguments", [(10, 0.0, 0.06), (10, -0.04, 0.06), (10, float("nan"), 0.06),
                                       (True, 0.04, 0.06), (10, 0.04, "0.06")])
def test_scaled_unit_of_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        technique.scaled_unit(*arguments)


def test_substitute_replaces_the_product_bank_once():
    deck = "* title\nPRODUCT\n.end\n"
    assert technique.substitute(deck, "PRODUCT", "STUDY") == "* title\nSTUDY\n.end\n"
    assert technique.substitute(deck, "PRODUCT", None) == deck
    with pytest.raises(ValueError):
        technique.substitute(deck + "PRODUCT\n", "PRODUCT", "STUDY")
    with pytest.raises(ValueError):
        technique.substitute(deck, "MISSING", "STUDY")


RANGES = {band: (3.0e9 + 0.1e9 * band, 3.17e9 + 0.1e9 * band) for band in range(32)}


def test_bands_to_run_fills_up_to_a_band_beyond_each_side():
    measured = {band: RANGES[band] for band in (9, 10, 12)}
    assert technique.bands_to_run(measured, [4.1e9]) == [11]
    measured = {band: RANGES[band] for band in (10, 11)}
    assert technique.bands_to_run(measured, [4.1e9]) == [8, 9, 12, 13]
    measured = {band: RANGES[band] for band in (9, 10, 11, 12)}
    assert technique.bands_to_run(measured, [4.1e9]) == []
    assert technique.bands_to_run({0: RANGES[0]}, [2.0e9]) == []


def test_bands_to_run_without_bands_fails():
    with pytest.raises(ValueError):
        technique.bands_to_run({}, [4.0e9])


def test_chosen_band_is_nearest_mid_range():
    assert technique.chosen_band(RANGES, 4.1e9) == (10, [10, 11])
    assert technique.chosen_band(RANGES, 4.16e9) == (11, [10, 11])
    assert technique.chosen_band(RANGES, 2.5e9) == (0, [])
