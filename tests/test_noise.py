"""Held-switch noise estimate on known data"""

import math
import re
import shutil
from pathlib import Path as FilePath

import pytest

from cerqmix import decks, model, noise, spice
from cerqmix.model import Path

KELVIN_290 = 290 - 273.15
CASES = FilePath(__file__).parent / "cases" / "noise"
UNIT = 1e-16  # V^2/Hz of the case listings


def listing(sums, total=None):
    # an ngspice listing: the density, each device sum and its generators, half of a fet's in 1/f
    lines = [f"density = {sum(sums.values()) if total is None else total:.10e}", "frequency = 1.0e+07"]
    for name, value in sums.items():
        lines.append(f"{name} = {value:.10e}")
        if name.startswith("onoise.m."):
            lines += [f"{name}.1overf = {value / 2:.10e}", f"{name}.id = {value / 2:.10e}"]
        else:
            lines.append(f"{name}_thermal = {value:.10e}")
    return "\n".join(lines)


def case(name):
    return (CASES / name).read_text()


RF_PAIR = "onoise.m.xdut.xgi.xrfp.msky130_fd_pr__nfet_01v8"
RF_PAIR_N = "onoise.m.xdut.xgi.xrfn.msky130_fd_pr__nfet_01v8"
TAIL = "onoise.m.xdut.xgi.xtail.msky130_fd_pr__nfet_01v8"
SWITCH = "onoise.m.xdut.xgi.xs1.msky130_fd_pr__nfet_01v8"
SINK = "onoise.m.xdut.xcore.x13.msky130_fd_pr__nfet_01v8"
LOAD = "onoise_rifload"
CASE_GROUPS = {"x13": "sinks of the R path", "x14": "pfet load"}


def test_source_noise_of_100_ohm_at_290_kelvin():
    print("4kTR of the differential source")
    assert noise.source_density(1.0, 0.0, KELVIN_290) == pytest.approx(1.6015528e-18, rel=1e-6)
    assert noise.source_density(1.0, 1.0, KELVIN_290) == pytest.approx(2 * 1.6015528e-18, rel=1e-6)
    assert noise.source_density(3.0, 0.0, KELVIN_290) == pytest.approx(9 * 1.6015528e-18, rel=1e-6)


def test_noiseless_circuit_gives_0_db():
    assert noise.dsb_figure_db(0.0, 3.0, 0.1, 27) == pytest.approx(0.0, abs=1e-12)


def test_equal_circuit_and_source_noise_gives_3_db():
    source = noise.source_density(3.0, 0.0, 27)
    assert noise.dsb_figure_db(source, 3.0, 0.0, 27) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_doubled_output_noise_adds_3_db_to_the_excess():
    def excess_db(figure_db):
        return 10 * math.log10(10 ** (figure_db / 10) - 1)

    source = noise.source_density(3.0, 0.2, 27)
    single = noise.dsb_figure_db(40 * source, 3.0, 0.2, 27)
    double = noise.dsb_figure_db(80 * source, 3.0, 0.2, 27)
    print(f"excess {excess_db(single):.3f} dB, doubled {excess_db(double):.3f} dB")
    assert excess_db(double) - excess_db(single) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_swapped_sidebands_give_the_same_figure():
    wanted, image = 3.1 * 1j, 0.05 - 0.02j
    assert noise.dsb_figure_db(1e-14, wanted, image, 27) == pytest.approx(
        noise.dsb_figure_db(1e-14, image, wanted, 27), abs=1e-12)


def test_no_source_noise_fails():
    with pytest.raises(noise.NoiseError):
        noise.dsb_figure_db(1e-14, 0.0, 0.0, 27)


def test_contributors_ranked_alike_in_either_order():
    values = {"ifcore sinks of the C path": 3.5, "ifcore pfet load": 1.4, "gilbert I RF pair": 0.8,
              "ifcore sinks of the R path": 3.3, "IF load resistor": 0.03}
    forward = noise.largest(values)
    backward = noise.largest(dict(reversed(list(values.items()))))
    print("largest:", forward)
    assert forward == backward
    assert [label for label, value in forward] == [
        "ifcore sinks of the C path", "ifcore sinks of the R path", "ifcore pfet load"]


def test_mixer_noise_scales_with_the_square_of_the_core_transfer():
    mixers = {"i": {RF_PAIR: 1e-16}, "q": {RF_PAIR.replace("xgi", "xgq"): 2e-16}}
    core = {SINK: 5e-15, LOAD: 1e-16, RF_PAIR: 7e-17}
    paths = (Path(1, 3, 2.0, 0.0), Path(1, 3, 0.5j, -math.pi / 2))
    blocks, groups = noise.compose(mixers, core, paths, None)
    assert blocks["mixer i"] == pytest.approx(4e-16)
    assert blocks["mixer q"] == pytest.approx(0.5e-16)
    assert blocks["core"] == pytest.approx(5e-15)
    assert blocks["load"] == pytest.approx(1e-16)
    assert groups["gilbert I RF pair"] == pytest.approx(4e-16)


def test_listing_sums_each_device_once():
    sums = {RF_PAIR: 2e-16, RF_PAIR_N: 2e-16, TAIL: 1e-18, SINK: 3e-15, "onoise_r.xdut.xgi.xrlp.rbody": 1e-17,
            LOAD: 4e-17}
    read = noise.read_listing(listing(sums))
    assert read.sums == pytest.approx(sums)
    assert read.moved == pytest.approx({RF_PAIR: 1e-16, RF_PAIR_N: 1e-16, TAIL: 0.5e-18})


def test_garbled_listing_fails():
    text = listing({SINK: 3e-15, LOAD: 4e-17}).replace("3.0000000000e-15", "3.0000000000e-1#")
    with pytest.raises(noise.NoiseError):
        noise.read_listing(text)


def test_moved_flicker_left_out_of_a_known_listing():
    print("73.7 listed, 10.3 of it RF pair and tail 1/f")
    read = noise.read_listing(case("held.txt"))
    corrected = read.corrected
    assert sum(read.sums.values()) == pytest.approx(73.7 * UNIT, rel=1e-9)
    assert sum(read.moved.values()) == pytest.approx(10.3 * UNIT, rel=1e-9)
    assert sum(corrected.values()) == pytest.approx(63.4 * UNIT, rel=1e-9)
    assert len(read.moved) == 6
    assert corrected[RF_PAIR] == pytest.approx(1.0 * UNIT, rel=1e-9)
    assert corrected[TAIL] == pytest.approx(0.1 * UNIT, rel=1e-9)

    # every other device keeps its 1/f
    assert corrected[SWITCH] == pytest.approx(0.7 * UNIT, rel=1e-9)
    assert corrected[SINK] == pytest.approx(50.0 * UNIT, rel=1e-9)
    mixers = sum(value for name, value in corrected.items() if noise.group_of(name, None)[0].startswith("mixer"))
    assert mixers == pytest.approx(5.4 * UNIT, rel=1e-9)


def test_figures_of_a_known_listing():
    wanted, image = 3.0, 0.1
    source = noise.source_density(wanted, image, 27)
    result = noise.circuit_figures(noise.read_listing(case("held.txt")), wanted, image, 27, CASE_GROUPS)
    print(f"NF {result.nf_db:.3f} dB, with the 1/f {result.nf_with_flicker_db:.3f} dB, "
          f"mixers only {result.nf_mixers_db:.3f} dB")
    assert result.output == pytest.approx(63.4 * UNIT, rel=1e-9)
    assert result.output_with_flicker == pytest.approx(73.7 * UNIT, rel=1e-9)
    assert result.nf_db == pytest.approx(10 * math.log10(1 + 63.4 * UNIT / source), abs=1e-9)
    assert result.nf_with_flicker_db == pytest.approx(10 * math.log10(1 + 73.7 * UNIT / source), abs=1e-9)
    assert result.nf_mixers_db == pytest.approx(10 * math.log10(1 + 5.4 * UNIT / source), abs=1e-9)

    # the RF pair would rank above the load with its 1/f
    labels = [label for label, value, share in result.contributors]
    assert labels == ["ifcore sinks of the R path", "ifcore pfet load", "gilbert I RF pair"]
    assert [share for label, value, share in result.contributors] == pytest.approx([50 / 63.4, 7 / 63.4, 2 / 63.4])


def test_missing_flicker_of_an_rf_pair_fails():
    with pytest.raises(noise.NoiseError, match="xgi.xrfn"):
        noise.read_listing(case("flicker_missing.txt"))


def test_missing_rf_pair_fails():
    with pytest.raises(noise.NoiseError, match="xrfn in xdut.xgq"):
        noise.read_listing(case("rf_pair_missing.txt"))


def test_garbled_flicker_fails():
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.read_listing(case("garbled.txt"))


def test_flicker_above_its_device_sum_fails():
    text = case("held.txt").replace(f"{RF_PAIR}.1overf = 3.0000000000e-16", f"{RF_PAIR}.1overf = 5.0000000000e-16")
    with pytest.raises(noise.NoiseError, match="1/f generator"):
        noise.read_listing(text)


def test_mean_listing_averages_the_moved_flicker(tmp_path):
    shutil.copy(CASES / "held.txt", tmp_path / "state0.txt")
    doubled = "\n".join(
        line if line.startswith(("frequency", "inoise")) else
        f"{line.split(' = ')[0]} = {2 * float(line.split(' = ')[1]):.10e}"
        for line in case("held.txt").splitlines()
    )
    (tmp_path / "state1.txt").write_text(doubled)
    mean = noise.mean_listing(tmp_path, ["state0", "state1"])
    assert sum(mean.sums.values()) == pytest.approx(1.5 * 73.7 * UNIT, rel=1e-9)
    assert sum(mean.corrected.values()) == pytest.approx(1.5 * 63.4 * UNIT, rel=1e-9)
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.mean_listing(tmp_path, ["state0", "state2"])


def test_lo_level_scales_the_gates_by_a_quarter_of_the_supply():
    control = decks.lo_level_control(1.8)
    assert control.count("4.500000000e-01 * mag(v(xdut.xg") == 2
    assert "alter rxgiglop = 1e15" in control and control.rindex("alter rxgiglop = 1e-3") > control.index("mag(")
    assert decks.lo_holds("q") == ("$hold_q", "-$hold_q")


def test_lo_levels_read_and_checked():
    assert noise.lo_levels("lo_hold_i_v = 0.2039\nlo_hold_q_v = 0.2041\n", 1.8) == {"i": 0.2039, "q": 0.2041}
    with pytest.raises(spice.SpiceError):
        noise.lo_levels("lo_hold_i_v = 0.2039\n", 1.8)
    with pytest.raises(noise.NoiseError):
        noise.lo_levels("lo_hold_i_v = 0.2039\nlo_hold_q_v = 0\n", 1.8)
    with pytest.raises(noise.NoiseError):
        noise.lo_levels("lo_hold_i_v = 0.95\nlo_hold_q_v = 0.2041\n", 1.8)


def test_held_states_cover_both_signs_of_each_quad():
    assert noise.held_states() == [
        ("$hold_i", "$hold_q"), ("$hold_i", "-$hold_q"), ("-$hold_i", "$hold_q"), ("-$hold_i", "-$hold_q")]


def test_listing_without_density_fails():
    text = "\n".join(line for line in listing({SINK: 3e-15}).splitlines() if not line.startswith("density"))
    with pytest.raises(noise.NoiseError):
        noise.read_listing(text)


def test_truncated_listing_fails():
    # a device sum lost from the end no longer adds up to the density
    text = listing({SINK: 3e-15, LOAD: 4e-17})
    with pytest.raises(noise.NoiseError):
        noise.read_listing("\n".join(text.splitlines()[:-2]))


def test_missing_noise_figure_is_not_printed(capsys):
    result = noise.Estimate(float("nan"), 1e-17, {"core": 1e-14}, [("ifcore pfet load", 1e-14, 1.0)])
    with pytest.raises(noise.NoiseError):
        noise.report(result)
    assert "nf_model_dsb_db" not in capsys.readouterr().out


def test_printed_figure_and_contributors(capsys):
    result = noise.Estimate(27.94, 1e-17, {"core": 1e-14}, [("ifcore sinks of the C path", 3.5e-15, 0.35)],
                            holds={"i": 0.2039, "q": 0.2041})
    noise.report(result)
    out = capsys.readouterr().out
    assert "nf_model_dsb_db = 27.940" in out
    assert "estimate" in out
    assert "ifcore sinks of the C path: 35.0 %" in out
    assert "noise_hold_q_v = 0.2041" in out


def test_extracted_core_devices_grouped_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt ifcore VDD VSS INRP INRN INCP INCN OUTP OUTN VBN VBC VCTRL TRIM3 TRIM2 TRIM1 TRIM0",
        "X0 VDD VCTRL OUTP VDD sky130_fd_pr__pfet_01v8 ad=4 pd=25 as=4 ps=25 w=25 l=2",
        "X1 sbc VBC nc VSS sky130_fd_pr__nfet_01v8 w=18.75 l=0.5",
        "X2 nr VBC sar VSS sky130_fd_pr__nfet_01v8 w=18.75 l=0.5",
        "X3 nc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1",
        "X4 VSS VBN nr VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1",
        "X5 OUTN gp sar VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15",
        "X6 gp INRP VSS sky130_fd_pr__res_high_po_1p41 l=5.31",
        "X7 sar rm VSS sky130_fd_pr__res_high_po_1p41 l=10.95",
        "X8 a TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15",
        "X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1",
        "X10 sac a sky130_fd_pr__cap_mim_m3_1 l=12.77 w=12.77",
        "Cw0 INCN INCP 7.7e-15",
        ".ends",
    ]))
    groups = noise.core_devices(netlist)
    assert groups == {
        "x0": "pfet load", "x1": "sink cascodes of the C path", "x2": "sink cascodes of the R path",
        "x3": "sinks of the C path", "x4": "sinks of the R path", "x5": "pair of the R path",
        "x6": "lag resistors of the R path", "x7": "degeneration resistor of the R path",
        "x8": "trim switches", "x9": "dummies",
    }
    assert noise.group_of(SINK, {"x13": "sinks of the R path"}) == ("core", "ifcore sinks of the R path")
    assert noise.group_of(RF_PAIR, None) == ("mixer i", "gilbert I RF pair")
    assert noise.group_of(LOAD, None) == ("load", "IF load resistor")


def test_schematic_core_devices_grouped_by_instance():
    cases = {
        "onoise.m.xdut.xcore.xgmc.xsb.xb.msky130_fd_pr__nfet_01v8": "ifcore sinks of the C path",
        "onoise.m.xdut.xcore.xgmr.xsa.xc.msky130_fd_pr__nfet_01v8": "ifcore sink cascodes of the R path",
        "onoise.m.xdut.xcore.xgmr.xm2.msky130_fd_pr__nfet_01v8_lvt": "ifcore pair of the R path",
        "onoise_r.xdut.xcore.xgmr.xr1.rbody": "ifcore degeneration resistor of the R path",
        "onoise_r.xdut.xcore.xgmr.xrlp.rhead": "ifcore lag resistors of the R path",
        "onoise.m.xdut.xcore.xload.xm1.msky130_fd_pr__pfet_01v8": "ifcore pfet load",
        "onoise_r.xdut.xgq.xrln.rbody": "gilbert Q load resistors",
        "onoise.m.xdut.xcmfb.xma.msky130_fd_pr__nfet_01v8": "cmfb",
    }
    for name, label in cases.items():
        assert noise.group_of(name, None)[1] == label, name


def test_model_paths_take_the_mixer_gain_at_the_lo_level():
    paths = (Path(0.9, 4.0, 2.0, 0.0), Path(0.9, -4j, 2.0, -math.pi / 2))
    level = noise.at_lo_level(paths, (3.2, -3.2j))
    assert [path.mixer for path in level] == [3.2, -3.2j]
    assert [path.core for path in level] == [2.0, 2.0]
    ratio = abs(model.wanted_gain(*level)) / abs(model.wanted_gain(*paths))
    print(f"wanted gain at the LO level {20 * math.log10(ratio):.3f} dB against HOLD_V")
    assert 20 * math.log10(ratio) == pytest.approx(20 * math.log10(0.8), abs=1e-9)


def test_core_deck_prints_the_gains_that_the_estimate_reads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gilbert a b\n.ends\n")
    env = {"header": str(tmp_path / "header.spice"), "netlist": str(netlist), "temp": "27"}
    (tmp_path / "header.spice").write_text(".temp 27\n")
    deck = noise.core_deck(env, 1.8, 7)
    names = set(decks.mixer_gain_names([7], decks.LO_LEVEL))
    assert names <= set(re.findall(r'echo "(\S+) = ', deck))
    assert deck.index("set hold_q") < deck.index("alter vhq dc=-$hold_q") < deck.index("noise v(ifp,ifn)")
