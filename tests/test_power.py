"""Off current and settling measures of the power bench"""

import numpy as np
import pytest

from cerqmix import power

COLUMNS = ["cm", "sink", "idd", "supply", "enable"]


def exponential(start, tau, final, initial, stop=40e-6, points=4001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_settle_time_of_an_exponential():
    print("1 V step with a 1 us time constant enters the 10 mV band after ln(100) us")
    time, cm = exponential(5e-6, 1e-6, 1.3, 0.3)
    settle, final = power.settle_time(time, cm, 10e-3, 5e-6)
    assert final == pytest.approx(1.3, abs=1e-6)
    assert settle == pytest.approx(np.log(100) * 1e-6, abs=0.02e-6)


def test_late_excursion_counts():
    print("a dip back out of the band after settling moves the time to its end")
    time, cm = exponential(0, 0.2e-6, 1.3, 0.0)
    cm = np.where((time > 8e-6) & (time < 9e-6), 1.25, cm)
    settle, _ = power.settle_time(time, cm, 10e-3, 0)
    assert settle == pytest.approx(9e-6, abs=0.02e-6)


def test_unsettled_record_fails():
    print("a record still moving at its end has no settling time")
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(power.PowerError, match="not settled"):
        power.settle_time(time, time * 1e4, 10e-3, 0)


def test_record_too_short_fails():
    print("a record that ends within the final stretch after the start fails")
    time, cm = exponential(0, 1e-7, 1.0, 0.0, stop=3e-6)
    with pytest.raises(power.PowerError, match="too soon"):
        power.settle_time(time, cm, 10e-3, 2e-6)


def test_settling_takes_the_later_of_both():
    print("the sinks settle in 1 us and the common mode in 3 us; the figure is 3 us")
    time, cm = exponential(10e-6, 3e-6 / np.log(100), 1.3, 0.3)
    _, sink = exponential(10e-6, 1e-6 / np.log(100), 400e-6, 0.0)
    result = power.settling(time, cm, sink, 10e-6)
    assert result["cm_s"] == pytest.approx(3e-6, abs=0.03e-6)
    assert result["sink_s"] == pytest.approx(1e-6, abs=0.03e-6)
    assert result["settle_s"] == result["cm_s"]


def test_dead_sinks_fail():
    print("sinks with no final current fail instead of settling at once")
    time, cm = exponential(0, 1e-7, 1.3, 0.0)
    with pytest.raises(power.PowerError, match="not positive"):
        power.settling(time, cm, np.zeros_like(time), 0)


def test_mean_between_weights_steps():
    print("the off current is a time average, not a mean of crowded samples")
    time = np.concatenate([np.linspace(0, 1e-6, 1001), [2e-6]])
    value = np.concatenate([np.ones(1001), [1.0]])
    value[:1000] = 3.0
    assert power.mean_between(time, value, 0, 2e-6) == pytest.approx(2.0, abs=2e-3)
    with pytest.raises(power.PowerError, match="outside"):
        power.mean_between(time, value, 0, 3e-6)


def test_record_reader(tmp_path):
    print("a record with the bench's columns reads; a garbled or misnamed one fails")
    path = tmp_path / "wake.dat"
    path.write_text("time cm sink idd supply enable\n0 0 0 0 0 0\n1e-9 0.1 1e-6 1e-3 1.8 0\n2e-9 0.2 2e-6 1e-3 1.8 0\n")
    data = power.read_record(path, COLUMNS)
    assert data.shape == (3, 6)
    path.write_text("time cm sink idd supply enable\n0 0 0 0 0 0\n1e-9 0.1 x 1e-3 1.8 0\n2e-9 0.2 2e-6 1e-3 1.8 0\n")
    with pytest.raises(power.PowerError):
        power.read_record(path, COLUMNS)
    path.write_text("time cm idd sink supply enable\n0 0 0 0 0 0\n1e-9 0.1 1e-6 1e-3 1.8 0\n2e-9 0.2 2e-6 1e-3 1.8 0\n")
    with pytest.raises(power.PowerError, match="columns"):
        power.read_record(path, COLUMNS)
    with pytest.raises(power.PowerError, match="no record"):
        power.read_record(tmp_path / "missing.dat", COLUMNS)


def test_record_reader_drops_a_repeated_time(tmp_path):
    print("a time printed twice is read once; a time that goes back fails")
    path = tmp_path / "wake.dat"
    path.write_text("time cm sink idd supply enable\n0 0 0 0 0 0\n1e-9 0.1 1e-6 1e-3 1.8 0\n"
                    "1e-9 0.1 1e-6 1e-3 1.8 0\n2e-9 0.2 2e-6 1e-3 1.8 0\n")
    data = power.read_record(path, COLUMNS)
    assert data[:, 0].tolist() == [0, 1e-9, 2e-9]
    path.write_text("time cm sink idd supply enable\n0 0 0 0 0 0\n2e-9 0.1 1e-6 1e-3 1.8 0\n"
                    "1e-9 0.2 2e-6 1e-3 1.8 0\n")
    with pytest.raises(power.PowerError, match="time goes back"):
        power.read_record(path, COLUMNS)


def test_sink_devices_of_the_extracted_core(tmp_path):
    print("every device on VBN in the extracted ifcore is a sink finger; another kind there fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt ifcore VDD VSS INRP INRN INCP INCN OUTP OUTN VBN VBC VCTRL TRIM3 TRIM2 TRIM1 TRIM0\n"
        "X3 VSS VBN xgmr_xsa_n VSS sky130_fd_pr__nfet_01v8 w=10 l=4\n"
        "X44 xgmr_xsb_n VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4\n"
        "X9 OUTP VCTRL VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=2\n"
        ".ends ifcore\n"
    )
    assert power.sink_devices(netlist) == [
        "@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[id]",
        "@m.xdut.xcore.x44.msky130_fd_pr__nfet_01v8[id]",
    ]
    netlist.write_text(netlist.read_text().replace("X9 OUTP VCTRL", "X9 OUTP VBN"))
    with pytest.raises(power.PowerError, match="not a sink nfet"):
        power.sink_devices(netlist)
