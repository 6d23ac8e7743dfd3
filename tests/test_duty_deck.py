import re
from pathlib import Path

import pytest

from tobalo import spice

DECK = Path(__file__).resolve().parent.parent / "benches" / "duty_tb.sp"
RATIO = 8
EDGE = 20e-12
VDD = 1.2


def clock(duties, start=4.3e-9, periods=9, ratio=RATIO):
    """PWL text of adc_clk with the duties given in percent, repeated period after period."""
    period = ratio / 3.2e9
    points, time = ["0 0"], start
    for index in range(periods):
        high = duties[index % len(duties)] / 100 * period
        points += [f"{time:.6e} 0", f"{time + EDGE:.6e} {VDD}",
                   f"{time + high:.6e} {VDD}", f"{time + high + EDGE:.6e} 0"]
        time += period
    return " ".join(points)


def bench(tmp_path, adc_clk, ratio=RATIO):
    """The duty deck's parameters and control section around stand-in sources.

    modulus1 rises every half period, as the chain does at a toggle ratio, and adc_clk comes from
    a PWL source, so the duties that the control section reads are known.
    """
    period = ratio / 3.2e9
    text = DECK.read_text()
    header = [line for line in text.splitlines() if line.startswith((".param bit", ".param period", ".param settle", ".csparam"))]
    control = text[text.index(".control"):]
    lines = ["duty deck on stand-in sources", f".param ratio={ratio}", f".param vdd={VDD}", *header,
             f"vsupply vdd 0 {VDD}",
             ".subckt stand_in out",
             f"vmodulus modulus1 0 pulse(0 {VDD} 0.1n {EDGE} {EDGE} {period / 4:.6e} {period / 2:.6e})",
             "rout modulus1 out 1k",
             ".ends",
             "xdivider modulus_out stand_in",
             "rload modulus_out 0 1meg",
             f"vclock adc_clk 0 pwl({adc_clk})",
             f".tran 10p {4e-9 + 12 * period:.6e} 0 10p",
             control]
    return spice.run("\n".join(lines) + "\n", tmp_path, "duty", may_fail=("t_counted", "rise4"))


def printed(log, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)]


@pytest.mark.parametrize("duties, worst", [
    ([50.2, 49.0, 50.4], 49.0),
    ([49.0, 50.2, 50.4], 49.0),
    ([50.2, 50.4, 49.0], 49.0),
    ([51.0, 48.9, 50.0], 48.9),
    ([48.9, 51.0, 50.0], 48.9),
    ([49.2, 50.5, 50.0], 49.2),
    ([50.0, 50.5, 49.2], 49.2),
])
def test_duty_farthest_from_half_is_reported(tmp_path, duties, worst):
    log = bench(tmp_path, clock(duties))
    assert printed(log, "duty_pct") == [pytest.approx(worst, abs=0.01)]
    read = printed(log, "duty_first_pct") + printed(log, "duty_second_pct") + printed(log, "duty_third_pct")
    assert sorted(read) == pytest.approx(sorted(duties), abs=0.01)


@pytest.mark.parametrize("ratio, duties, worst", [
    (9, [44.3, 45.1, 44.5], 45.1),
    (9, [45.1, 44.3, 44.5], 45.1),
    (15, [52.0, 53.9, 53.3], 52.0),
    (15, [53.9, 53.3, 52.0], 52.0),
    (15, [54.8, 53.3, 52.0], 54.8),
    (31, [51.6, 50.5, 52.2], 50.5),
    (31, [52.8, 51.6, 50.5], 52.8),
])
def test_odd_ratio_reports_the_period_farthest_from_its_own_duty(tmp_path, ratio, duties, worst):
    # (N - 1)/(2N) is 44.44% at 9, and (N + 1)/(2N) is 53.33% at 15 and 51.61% at 31
    log = bench(tmp_path, clock(duties, ratio=ratio), ratio)
    assert printed(log, "duty_pct") == [pytest.approx(worst, abs=0.01)]


def test_steady_duty_is_reported(tmp_path):
    log = bench(tmp_path, clock([50.3]))
    assert printed(log, "duty_pct") == [pytest.approx(50.3, abs=0.01)]


def test_period_off_the_ratio_gives_no_duty(tmp_path):
    text = clock([50.0])
    # every edge after 9 ns comes one input period late, so one period reads 9 cycles
    late = []
    for point in re.findall(r"(\S+) (\S+)", text):
        time, level = float(point[0]), point[1]
        late.append(f"{time + 1 / 3.2e9 if time > 9e-9 else time:.6e} {level}")
    log = bench(tmp_path, " ".join(late))
    assert printed(log, "duty_pct") == []
    assert "no duty: a measured period is not the programmed ratio" in log


def test_clock_that_stops_fails_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="rise"):
        bench(tmp_path, clock([50.0], periods=3))


# ratios 15 and 31, where the on-edge cell's mod_out is high for k of 2k+1 input periods and the
# clock, its inverse, for k+1

@pytest.mark.parametrize("ratio, duty", [(15, 7 / 15 * 100), (31, 15 / 31 * 100),
                                         (15, 8 / 15 * 100), (31, 16 / 31 * 100)])
def test_duty_of_the_on_edge_cell_is_read(tmp_path, ratio, duty):
    log = bench(tmp_path, clock([duty], ratio=ratio), ratio)
    assert printed(log, "first_cycles") == [pytest.approx(ratio, abs=0.01)]
    assert printed(log, "duty_pct") == [pytest.approx(duty, abs=0.01)]


@pytest.mark.parametrize("ratio", [15, 31])
def test_duty_of_the_or_pulse_is_read_high(tmp_path, ratio):
    # the pulse output that ORs out with mod_out is high for 11 of 15 and 23 of 31 input periods
    duty = {15: 11 / 15, 31: 23 / 31}[ratio] * 100
    log = bench(tmp_path, clock([duty], ratio=ratio), ratio)
    assert printed(log, "duty_pct") == [pytest.approx(duty, abs=0.01)]


def test_ratio_15_read_against_31_gives_no_duty(tmp_path):
    log = bench(tmp_path, clock([46.7], ratio=15), 31)
    assert printed(log, "duty_pct") == []
    assert "no duty: a measured period is not the programmed ratio" in log


@pytest.mark.parametrize("ratio, word", [(15, "bit0=1 bit1=1 bit2=1 bit3=1 bit4=0 bit5=0"),
                                         (31, "bit0=1 bit1=1 bit2=1 bit3=1 bit4=1 bit5=0")])
def test_word_bits_of_15_and_31(tmp_path, ratio, word):
    lines = [line for line in DECK.read_text().splitlines() if line.startswith(".param bit")]
    control = [".control", *[f"print {name.split('=')[0]}" for name in word.split()], ".endc"]
    deck = ["word bits", f".param ratio={ratio}", *lines, "v1 a 0 1", "r1 a 0 1",
            *[f".csparam {name.split('=')[0]}={{{name.split('=')[0]}}}" for name in word.split()],
            ".op", *control, ".end"]
    log = spice.run("\n".join(deck) + "\n", tmp_path, "bits")
    for pair in word.split():
        name, value = pair.split("=")
        assert printed(log, name) == [pytest.approx(float(value))]
