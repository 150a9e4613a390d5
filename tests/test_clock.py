# Clock bench tests: the deck's duty and interval measure on stand-in slicer clocks with known edges
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import corner as kit  # noqa: E402

STANDINS = Path(__file__).parent / "cases/clock/standins.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
VDD = 1.8
PERIOD = 1e-9
EDGE = 20e-12
# 24 periods: the deck measures the three whole periods after 16 ns, from the first ck_d rise there (16.3 ns)
COUNT = 24
FIRST = 0.3e-9


def wave(rises, highs):
    """PWL text of a clock rising at the given times (50 % points) and high for the given times."""
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (rise + high - EDGE / 2, VDD),
                   (rise + high + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def clocks(ck_high, ckb_delay, ckb_high, count=COUNT, ckb_count=COUNT):
    """ck_d rising every period from FIRST; ckb_d rising ckb_delay after each. Each argument is a value or a list,
    one entry a period."""
    def each(value):
        return value if isinstance(value, list) else [value] * COUNT
    rises = [FIRST + k * PERIOD for k in range(COUNT)]
    ck_highs, ckb_delays, ckb_highs = each(ck_high), each(ckb_delay), each(ckb_high)
    ck = wave(rises[:count], ck_highs[:count]) if count else "0 0 1e-9 0"
    ckb_rises = [rise + delay for rise, delay in zip(rises, ckb_delays)]
    ckb = wave(ckb_rises[:ckb_count], ckb_highs[:ckb_count]) if ckb_count else "0 0 1e-9 0"
    return ck, ckb


def run_bench(tmp_path, ck, ckb):
    """The clock deck at tt with a quiet front end and an rx_delay that drives the given edges; its figures."""
    delay = (".subckt rx_delay ck ckb code6 code5 code4 code3 code2 code1 code0 ck_d ckb_d vdd vss\n"
             f"vck ck_source vss pwl({ck})\nrck ck_source ck_d 100\n"
             f"vckb ckb_source vss pwl({ckb})\nrckb ckb_source ckb_d 100\n.ends\n")
    (tmp_path / "standin_delay.sp").write_text(delay)
    deck = (ROOT / "benches/clock.sp").read_text()
    title, body = deck.split("\n", 1)
    text = (title + "\n" + kit.header("tt") + f".include {STANDINS}\n.include standin_delay.sp\n"
            + body.replace("$ROOT", str(ROOT)))
    (tmp_path / "clock.sp").write_text(text)
    print(f"test_clock: running the clock deck in {tmp_path}", flush=True)
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    print(f"test_clock: figures {figures}", flush=True)
    return figures, result.stdout


def test_an_ideal_40_percent_clock_is_10_percent_off_with_a_400_ps_interval(tmp_path):
    # ckb_d the complement of ck_d: it rises as ck_d falls
    figures, _ = run_bench(tmp_path, *clocks(0.4e-9, 0.4e-9, 0.6e-9))
    assert figures["duty_error_pct"] == pytest.approx(10.0, abs=0.2)
    assert figures["sampling_interval_ps"] == pytest.approx(400, abs=3)


def test_the_interval_is_ckb_d_rising_not_ck_d_falling(tmp_path):
    # ck_d falls at 400 ps, ckb_d rises at 450 ps: the interval is the rise of ckb_d
    figures, _ = run_bench(tmp_path, *clocks(0.4e-9, 0.45e-9, 0.5e-9))
    assert figures["sampling_interval_ps"] == pytest.approx(450, abs=3)
    assert figures["duty_error_pct"] == pytest.approx(10.0, abs=0.2)


@pytest.mark.parametrize("ck_high, ckb_high, worst", [(0.45e-9, 0.56e-9, 6.0), (0.56e-9, 0.45e-9, 6.0),
                                                      (0.47e-9, 0.52e-9, 3.0), (0.52e-9, 0.47e-9, 3.0)])
def test_the_worst_of_ck_d_and_ckb_d_in_both_orders(tmp_path, ck_high, ckb_high, worst):
    figures, _ = run_bench(tmp_path, *clocks(ck_high, 0.5e-9, ckb_high))
    assert figures["duty_error_pct"] == pytest.approx(worst, abs=0.2)


def test_the_worst_period_counts(tmp_path):
    # the third measured period (from 18.3 ns) is high for 430 ps, the others for 480
    highs = [0.48e-9] * COUNT
    highs[18] = 0.43e-9
    figures, _ = run_bench(tmp_path, *clocks(highs, 0.5e-9, 0.5e-9))
    assert figures["duty_error_pct"] == pytest.approx(7.0, abs=0.2)


@pytest.mark.parametrize("odd, others, printed", [(530e-12, 490e-12, 530), (470e-12, 510e-12, 470)])
def test_the_interval_furthest_from_half_a_period_in_both_orders(tmp_path, odd, others, printed):
    delays = [others] * COUNT
    delays[17] = odd
    figures, _ = run_bench(tmp_path, *clocks(0.5e-9, delays, 0.45e-9))
    assert figures["sampling_interval_ps"] == pytest.approx(printed, abs=3)


# 19 ckb_d edges: only the third period's next ckb_d rise is lost
@pytest.mark.parametrize("count, ckb_count", [(0, COUNT), (COUNT, 0), (17, COUNT), (COUNT, 18), (COUNT, 19)])
def test_a_missing_clock_or_too_few_edges_prints_no_duty(tmp_path, count, ckb_count):
    figures, output = run_bench(tmp_path, *clocks(0.5e-9, 0.5e-9, 0.5e-9, count, ckb_count))
    assert "duty_error_pct" not in figures and "sampling_interval_ps" not in figures
    assert "no duty cycle is printed" in output
