"""Differential holds and the block figures read from ngspice"""

import re

import pytest

from cerqmix import decks, runs, spice

# leak of each quad, which stays the same when it is reversed
LEAK_I, LEAK_Q = 0.03 + 0.02j, -0.02 + 0.01j


def printed(values):
    """ngspice output with each phasor echoed as name_re and name_im."""
    lines = ["Circuit: held switches", "Doing analysis at TEMP = 27.000000"]
    for name, value in values.items():
        lines += [f"{name}_re = {value.real:.9g}", f"{name}_im = {value.imag:.9g}"]
    return "\n".join(lines) + "\n"


def states(gain_i, gain_q):
    """IF in each held state: each quad adds its gain, sign set by its hold, and its leak."""
    signs = {"pp": (1, 1), "np": (-1, 1), "pn": (1, -1)}
    return {state: sign_i * gain_i + LEAK_I + sign_q * gain_q + LEAK_Q for state, (sign_i, sign_q) in signs.items()}


def test_differential_holds_cancel_the_leak_and_the_other_path():
    gain_i, gain_q = 1.2 - 0.4j, 0.3 + 1.1j
    text = printed({f"g{state}7": value for state, value in states(gain_i, gain_q).items()})
    print("held gains of code 7 from printed states")
    held = decks.held_gains(spice.figures(text, decks.held_gain_names([7])), [7])
    assert held[7][0] == pytest.approx(gain_i, abs=1e-8)
    assert held[7][1] == pytest.approx(gain_q, abs=1e-8)


def test_each_mixer_is_reversed_by_its_own_quad():
    mixer_i, mixer_q = -3.5 + 0.2j, -3.6 + 0.1j
    values = {}
    for state, (sign_i, sign_q) in {"pp": (1, 1), "np": (-1, 1), "pn": (1, -1)}.items():
        values[f"m{state}3i"] = sign_i * mixer_i + LEAK_I
        values[f"m{state}3q"] = sign_q * mixer_q + LEAK_Q
    gains = decks.mixer_gains(spice.figures(printed(values), decks.mixer_gain_names([3])), [3])
    assert gains[3] == pytest.approx((mixer_i, mixer_q), abs=1e-8)


def test_missing_state_fails():
    text = printed({f"g{state}7": value for state, value in states(1.0, -1j).items() if state != "pn"})
    with pytest.raises(spice.SpiceError, match="gpn7_re"):
        spice.figures(text, decks.held_gain_names([7]))


def test_garbled_figure_fails():
    values = {f"g{state}7": value for state, value in states(1.0, -1j).items()}
    names = decks.held_gain_names([7])
    with pytest.raises(ValueError):
        spice.figures(re.sub(r"gnp7_re = \S+", "gnp7_re = 1.2.3e", printed(values)), names)
    with pytest.raises(spice.SpiceError, match="nan"):
        spice.figures(re.sub(r"gnp7_im = \S+", "gnp7_im = nan", printed(values)), names)
    with pytest.raises(spice.SpiceError, match="gnp7_im"):
        spice.figures(re.sub(r"gnp7_im = \S+", "gnp7_im = 0.1 V", printed(values)), names)


def test_falling_sweep_is_refused():
    assert decks.sweep([9.5e6, 10.5e6]).startswith("ac lin 2 ")
    with pytest.raises(ValueError):
        decks.sweep([895.5e6, 894.5e6])


def block_values(points, prefix, wanted, image):
    """Printed values of the block deck at code 5: held states, inputs by point and unit core gains."""
    values = {}
    for index in range(points):
        for state, value in states(1.0, -1j).items():
            values[f"bandg{state}{index}"] = value
            for path in "iq":
                values[f"bandm{state}{path}{index}"] = value
        for path in ("i", "q", "port"):
            values[f"{prefix}wantedin{path}{index}"] = wanted(index)
            values[f"{prefix}imagein{path}{index}"] = image(index)
        for path in "iq":
            values[f"t5{path}{index}"] = 1.0
    return values


def test_image_points_mirror_the_rising_rf_sweep():
    points = 11
    values = block_values(points, "", lambda index: 1.0, lambda index: 1.0 + index)
    figures = spice.figures(printed(values), runs.block_names(5, points))
    wanted, image, held, held_image = runs.block_paths(figures, 5, (0.0, -1.5), points)
    for index in range(points):
        assert image[index][0].input == pytest.approx(points - index)
        assert held_image[index][1].input == pytest.approx(points - index)
        assert wanted[index][1].lo_phase == -1.5
        assert held[index][1].mixer == pytest.approx(-1j, abs=1e-8)


def echoed(control):
    return set(re.findall(r'echo "(\S+) = ', "\n".join(control)))


def test_block_deck_prints_every_figure_that_is_read():
    assert set(runs.block_names(5, 3)) <= echoed(runs.block_control(5, 1.8, [9.5e6, 10e6, 10.5e6]))
    assert set(runs.block_names(5, 1)) <= echoed(runs.block_control(5, 1.8, [10e6]))


def test_trim_deck_prints_every_figure_that_is_read():
    codes = list(range(16))
    control = [decks.held_gains_control(codes, 1.8), decks.core_control(codes, 1.8), decks.input_control([915e6], "trimin")]
    names = decks.held_gain_names(codes) + decks.mixer_gain_names(codes) + decks.core_names(codes) + decks.input_names("trimin")
    assert set(names) <= echoed(control)


def test_one_point_blocks_compose_from_bare_names():
    values = {f"bandg{state}": value for state, value in states(2.0, -2j).items()}
    for state, (sign_i, sign_q) in {"pp": (1, 1), "np": (-1, 1), "pn": (1, -1)}.items():
        values[f"bandm{state}i"] = sign_i * 4.0
        values[f"bandm{state}q"] = sign_q * -4j
    values.update({"wantedini": 0.9, "wantedinq": 0.9, "wantedinport": 1.0, "imageini": 0.8, "imageinq": 0.8, "imageinport": 1.0})
    values.update({"t3i": 0.5, "t3q": 0.5})
    figures = spice.figures(printed(values), runs.block_names(3, 1))
    wanted, image, held, held_image = runs.block_paths(figures, 3, (0.0, -1.5), 1)
    assert [path.mixer for path in wanted[0]] == pytest.approx([4.0, -4j])
    assert [path.input for path in image[0]] == pytest.approx([0.8, 0.8])
    assert [path.mixer * path.core for path in held[0]] == pytest.approx([2.0, -2j])


def test_high_side_wanted_points_mirror_and_image_points_do_not():
    points = 5
    mode = decks.Mode("high915", 925e6, high_side=True)
    values = block_values(points, "high915", lambda index: 1.0 + index, lambda index: 10.0 + index)
    names = decks.held_band_names(points) + decks.core_names([5], points) + runs.input_names(points, "high915")
    figures = spice.figures(printed(values), names)
    wanted, image, _, _ = runs.block_paths(figures, 5, (0.0, 1.5), points, mode, "high915")
    for index in range(points):
        assert wanted[index][0].input == pytest.approx(points - index)
        assert image[index][1].input == pytest.approx(10.0 + index)


def test_mode_frequencies_and_their_input_sweeps():
    high = decks.Mode("high915", 925e6, high_side=True)
    assert (high.wanted_hz, high.image_hz) == (915e6, 935e6)
    assert (decks.LOW_SIDE.wanted_hz, decks.LOW_SIDE.image_hz) == (915e6, 895e6)
    control = "\n".join(runs.input_control([9.5e6, 10.5e6], high, "high915"))
    assert "ac lin 2 9.145000e+08 9.155000e+08" in control
    assert "ac lin 2 9.345000e+08 9.355000e+08" in control
    assert set(runs.input_names(2, "high915")) <= echoed(runs.input_control([9.5e6, 10.5e6], high, "high915"))


def test_high_side_lo_swaps_the_q_pins_for_its_run_alone():
    control = decks.lo_phase_control(925e6, swap_q=True, label="high915lo").splitlines()
    run = control.index("ac lin 1 9.250000e+08 9.250000e+08")
    assert "alter @vloqp[acphase]=90" in control[:run]
    assert "alter @vloqn[acphase]=-90" in control[:run]
    assert control[-2:] == ["alter @vloqp[acphase]=-90", "alter @vloqn[acphase]=90"]
    assert set(decks.lo_phase_names("high915lo")) <= echoed(control)
    assert "acphase" not in decks.lo_phase_control()


def test_high_side_transient_swaps_the_q_pins():
    low = decks.lo_sources(1.8, lo_hz=895e6)
    high = decks.lo_sources(1.8, swap_q=True, lo_hz=925e6)
    assert "pulse(0 1.8 " in next(line for line in low.splitlines() if line.startswith("vloqp"))
    assert "pulse(1.8 0 " in next(line for line in high.splitlines() if line.startswith("vloqp"))
    assert f"{1 / 925e6:.6e})" in high


def test_gains_at_the_lo_level_hold_each_quad_at_its_own_level():
    control = decks.held_gains_control([7], 1.8, holds=decks.lo_path_holds(), prefix=decks.LO_LEVEL)
    names = decks.held_gain_names([7], decks.LO_LEVEL) + decks.mixer_gain_names([7], decks.LO_LEVEL)
    assert set(names) <= echoed([control])
    assert "alter vhi dc=-$hold_i" in control and "alter vhq dc=-$hold_q" in control
    assert f"dc={decks.HOLD_V}" not in control


def test_gains_at_the_lo_level_are_read_apart_from_those_at_hold_v():
    full, level = (1.2 - 0.4j, 0.3 + 1.1j), (1.0 - 0.3j, 0.25 + 0.9j)
    values = {f"g{state}7": value for state, value in states(*full).items()}
    values.update({f"glo{state}7": value for state, value in states(*level).items()})
    figures = spice.figures(printed(values), decks.held_gain_names([7]) + decks.held_gain_names([7], "lo"))
    assert decks.held_gains(figures, [7])[7] == pytest.approx(full, abs=1e-8)
    assert decks.held_gains(figures, [7], "lo")[7] == pytest.approx(level, abs=1e-8)
    with pytest.raises(spice.SpiceError, match="glopp7_re"):
        spice.figures(printed({f"g{state}7": value for state, value in states(*full).items()}),
                      decks.held_gain_names([7], "lo"))


def test_transient_record_is_written_with_every_digit(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt gilbert a b\n.ends\n")
    env = {"header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice")}
    lines = runs.transient_deck(env, 1.8, 7, 915e6, -40, "record.txt").splitlines()
    record = next(index for index, line in enumerate(lines) if line.startswith("wrdata"))
    assert "set numdgt=15" in lines[:record]
    assert lines.index("set numdgt=15") > next(index for index, line in enumerate(lines) if line.startswith("tran"))


def test_transient_records_both_mixer_outputs(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt gilbert a b\n.ends\n")
    env = {"header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice")}
    lines = runs.transient_deck(env, 1.8, 7, 915e6, -40, "record.txt").splitlines()
    record = next(line for line in lines if line.startswith("wrdata")).split()
    assert record[2:9] == ["vif", "vrf", "idd", "vlo_i", "vlo_q", "vmix_i", "vmix_q"]
    assert f"let vmix_q = {decks.MIXER_OUT['q']}" in lines


def test_lo_edge_of_the_bench_and_of_a_slower_run():
    print("50 ps from 10 to 90 % by default, 150 ps when the run sets it")
    assert decks.lo_edge({}) == pytest.approx(62.5e-12)
    assert decks.lo_edge({"lo_edge_ps": "150"}) == pytest.approx(187.5e-12)
    slow = decks.lo_sources(1.8, edge=decks.lo_edge({"lo_edge_ps": "150"})).splitlines()[0]
    assert "1.8750e-10 1.8750e-10" in slow
    with pytest.raises(ValueError):
        decks.lo_edge({"lo_edge_ps": "600"})
    with pytest.raises(ValueError):
        decks.lo_edge({"lo_edge_ps": "-5"})
