import pytest

from logic import bench

LOGIC_LOG = """logic bench, 40 MHz clock, fast 1, WAKE_CYCLES = 12, WAKE_CYCLES_FAST = 24
256 slot reads, worst 0.0048 mV from the static level
failed checks 3 of 4614
end of logic bench
"""

RESET_LOG = """reset test, 40 MHz, fast 1, power-up reset with clk low
reset from power-up: wake unknown
unknown outputs 1 after 14 resets, 0 states not reached
end of reset test
"""


def test_logic_summary():
    assert bench.parse_logic(LOGIC_LOG) == (3, 4614)


def test_logic_bench_cut_short():
    with pytest.raises(bench.BenchError, match="did not reach its end"):
        bench.parse_logic(LOGIC_LOG.replace("end of logic bench\n", ""))


def test_logic_bench_without_checks():
    with pytest.raises(bench.BenchError, match="no check"):
        bench.parse_logic(LOGIC_LOG.replace("3 of 4614", "0 of 0"))


def test_logic_summary_twice():
    with pytest.raises(bench.BenchError):
        bench.parse_logic(LOGIC_LOG + LOGIC_LOG)


def test_reset_summary():
    assert bench.parse_reset(RESET_LOG) == (1, 14, 0)


def test_reset_test_cut_short():
    with pytest.raises(bench.BenchError, match="did not reach its end"):
        bench.parse_reset(RESET_LOG.replace("end of reset test\n", ""))


def test_both_modes_run_in_full():
    full = [run for run in bench.LOGIC_RUNS if not run["wake_only"]]
    assert sorted(run["fast"] for run in full) == [False, True]
    for run in full:
        assert (run["wake_cycles"], run["wake_cycles_fast"]) == (12, 24)


def test_fit_needs_the_signoff_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.fit_model(tmp_path)


def test_missing_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    out = capsys.readouterr()
    assert "no run folder" in out.err
    assert "failures" not in out.out
