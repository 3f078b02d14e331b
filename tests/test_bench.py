"""Tests of the bench deck pieces."""

from ondeltaramp import bench


def test_digital_source_merges_events_at_one_time():
    text = bench.digital_source([(0.0, {}), (1e-6, {"a": 1}), (1e-6, {"b": 1}), (2e-6, {"a": 0})], ["a", "b"])
    lines = text.splitlines()[1:]
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(set(times))
    assert lines[1].split()[1:] == ["1s", "1s"]
    assert lines[2].split()[1:] == ["0s", "1s"]


def test_digital_source_orders_events_by_time():
    text = bench.digital_source([(2e-6, {"a": 0}), (1e-6, {"a": 1})], ["a"])
    assert [line.split()[1] for line in text.splitlines()[1:]] == ["1s", "0s"]


def test_pulse_has_real_edges():
    text = bench.pulse(1e-6, 2e-6, edge=1e-9)
    assert "1.000000000e-06 0" in text and "1.001000000e-06 {vdd}" in text
    assert text.endswith("2.001000000e-06 0)")
