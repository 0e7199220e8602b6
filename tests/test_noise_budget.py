import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import noise_budget as budget  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_device_powers_of_known_summary():
    total, devices = budget.read_summary(case("noise_summary_band.txt"))
    assert total == pytest.approx(9e-10)
    assert devices["xota.xmsp"]["flicker"] == pytest.approx(2.56e-10)
    assert devices["xota.xmsp"]["white"] == pytest.approx(1.44e-10)
    assert devices["xota.xm1p"]["flicker"] == pytest.approx(3.6e-11)
    assert devices["xota.xm1p"]["white"] == pytest.approx(6.4e-11)
    assert devices["xota.xrsp"]["white"] == pytest.approx(2.5e-11)
    assert devices["xbias.xinv.x0"]["white"] == pytest.approx(1e-12)
    assert devices["rinp"]["white"] == pytest.approx(4e-12)


def test_power_above_the_band_is_folded_by_the_ratio():
    total, devices = budget.combine(budget.read_summary(case("noise_summary_band.txt")),
                                    budget.read_summary(case("noise_summary_above.txt")))
    assert total == pytest.approx(9e-10 + 2.56e-8 / 256)
    assert devices["xota.xmsp"]["white"] == pytest.approx(1.44e-10 + 2.56e-8 / 256)
    assert devices["xota.xm1p"]["white"] == pytest.approx(6.4e-11)


def test_largest_share_first_in_either_order():
    band = budget.read_summary(case("noise_summary_band.txt"))
    rows = budget.table(*band).splitlines()
    assert rows[3].startswith("| xota.xmsp ")
    swapped = {"xota.xmsp": band[1]["xota.xm1p"], "xota.xm1p": band[1]["xota.xmsp"]}
    rows = budget.table(band[0], swapped).splitlines()
    assert rows[3].startswith("| xota.xm1p ")


def test_garbled_line_fails():
    with pytest.raises(budget.BudgetError):
        budget.read_summary(case("noise_summary_garbled.txt"))


def test_missing_file_fails():
    with pytest.raises(budget.BudgetError):
        budget.read_summary(case("noise_summary_missing.txt"))


def test_summary_without_total_fails(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("onoise_total.m.xota.xmsp.msky130_fd_pr__nfet_01v8_lvt.id = 1e-6\n")
    with pytest.raises(budget.BudgetError):
        budget.read_summary(str(path))
