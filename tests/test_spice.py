import pytest

from tobalo import spice

SEARCH_DECK = """edge search
v1 a 0 pulse(0 1 5n 1n 1n 4n 20n)
r1 a 0 1k
.tran 0.1n 40n
.control
set num_threads=1
stop when time > 4n
run
let found = -1
meas tran found when v(a)=0.5 rise=LAST
let t_stop = 4n
while found lt 0
  let t_stop = t_stop + 2n
  delete all
  stop when time > $&t_stop
  resume
  meas tran found when v(a)=0.5 rise=LAST
end
echo "edge at $&found"
.endc
.end
"""


def test_a_measure_that_may_fail_does_not_stop_the_run(tmp_path):
    log = spice.run(SEARCH_DECK, tmp_path, "search", may_fail=("found",))
    assert "edge at 5.5E-09" in log.replace("e-09", "E-09")


def test_any_other_failed_measure_stops_the_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="found"):
        spice.run(SEARCH_DECK, tmp_path, "search")
    with pytest.raises(spice.SimulationError):
        spice.run(SEARCH_DECK, tmp_path, "search", may_fail=("other",))
