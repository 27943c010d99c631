import math

import pytest

from casetools import CASES, REPO, figures, run_ngspice

OHMS_PER_ZETA = 63.246  # 2 sqrt(L / C) with 1 uH and 1 nF


def second_order_overshoot_pct(zeta: float) -> float:
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def run_steps(tmp_path, zeta_00: float, zeta_15: float, step: float = 1.0, order: int = 2) -> tuple[dict, str]:
    deck = (CASES / "overshoot_steps.cir").read_text()
    for token, value in (("@R00@", zeta_00 * OHMS_PER_ZETA), ("@R15@", zeta_15 * OHMS_PER_ZETA),
                         ("@STEP@", step), ("@ORDER@", order)):
        deck = deck.replace(token, f"{value:.6g}")
    deck = deck.replace("@CTL@", str(REPO / "benches" / "overshoot.ctl"))
    (tmp_path / "steps.cir").write_text(deck)
    log = run_ngspice(tmp_path / "steps.cir", tmp_path)
    wanted = [line for line in log.splitlines() if line.startswith(("overshoot", "stack_overshoot", "supply_step",
                                                                    "stack_step", "late_drift"))]
    return figures("\n".join(wanted)), log


@pytest.mark.parametrize("zeta_00, zeta_15", [(0.2, 0.5), (0.5, 0.2)])
def test_second_order_worst_of_either_code(tmp_path, zeta_00, zeta_15):
    found, _ = run_steps(tmp_path, zeta_00, zeta_15)
    assert found["overshoot_code00_pct"] == pytest.approx(second_order_overshoot_pct(zeta_00), abs=0.5)
    assert found["overshoot_code15_pct"] == pytest.approx(second_order_overshoot_pct(zeta_15), abs=0.5)
    assert found["overshoot_pct"] == pytest.approx(second_order_overshoot_pct(0.2), abs=0.5)
    assert second_order_overshoot_pct(0.2) == pytest.approx(52.66, abs=0.01)
    # The stack follows the first-order branch, so a swap of the two vectors would show here.
    assert found["stack_overshoot_code00_pct"] == 0
    assert found["supply_step_code00_pct"] == pytest.approx(10, abs=0.05)
    assert found["stack_step_code00_pct"] == pytest.approx(10, abs=0.05)


def test_first_order_reads_zero(tmp_path):
    found, _ = run_steps(tmp_path, 0.2, 0.5, order=1)
    assert found["overshoot_code00_pct"] == 0
    assert found["overshoot_code15_pct"] == 0
    assert found["overshoot_pct"] == 0
    assert abs(found["late_drift_code15_pct"]) < 0.01


def test_falling_step_is_measured_beyond_its_final_value(tmp_path):
    found, _ = run_steps(tmp_path, 0.5, 0.5, step=-1.0)
    assert found["supply_step_code00_pct"] == pytest.approx(-10, abs=0.05)
    assert found["overshoot_pct"] == pytest.approx(second_order_overshoot_pct(0.5), abs=0.5)


def test_missing_step_prints_no_figure(tmp_path):
    found, log = run_steps(tmp_path, 0.2, 0.5, step=0.0)
    assert "overshoot_pct" not in found
    assert "stepped by only" in log
