"""Held-switch noise estimate on known data"""

import math

import pytest

from cerqmix import noise
from cerqmix.model import Path

KELVIN_290 = 290 - 273.15


def listing(sums, total=None):
    # an ngspice listing: the density, each device sum and one generator under it
    lines = [f"density = {sum(sums.values()) if total is None else total:.10e}", "frequency = 1.0e+07"]
    for name, value in sums.items():
        lines.append(f"{name} = {value:.10e}")
        generator = ".id" if name.startswith("onoise.m.") else "_thermal"
        lines.append(f"{name}{generator} = {value:.10e}")
    return "\n".join(lines)


RF_PAIR = "onoise.m.xdut.xgi.xrfp.msky130_fd_pr__nfet_01v8"
SINK = "onoise.m.xdut.xcore.x13.msky130_fd_pr__nfet_01v8"
LOAD = "onoise_rifload"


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
    sums = {RF_PAIR: 2e-16, SINK: 3e-15, "onoise_r.xdut.xgi.xrlp.rbody": 1e-17, LOAD: 4e-17}
    read = noise.read_listing(listing(sums))
    assert read == pytest.approx(sums)


def test_garbled_listing_fails():
    text = listing({RF_PAIR: 2e-16, SINK: 3e-15}).replace("3.0000000000e-15", "3.0000000000e-1#")
    with pytest.raises(noise.NoiseError):
        noise.read_listing(text)


def test_listing_without_density_fails():
    text = "\n".join(line for line in listing({SINK: 3e-15}).splitlines() if not line.startswith("density"))
    with pytest.raises(noise.NoiseError):
        noise.read_listing(text)


def test_truncated_listing_fails():
    # a device sum lost from the end no longer adds up to the density
    text = listing({RF_PAIR: 2e-16, SINK: 3e-15})
    with pytest.raises(noise.NoiseError):
        noise.read_listing("\n".join(text.splitlines()[:-2]))


def test_missing_noise_figure_is_not_printed(capsys):
    result = noise.Estimate(float("nan"), 1e-17, {"core": 1e-14}, [("ifcore pfet load", 1e-14, 1.0)])
    with pytest.raises(noise.NoiseError):
        noise.report(result)
    assert "nf_model_dsb_db" not in capsys.readouterr().out


def test_printed_figure_and_contributors(capsys):
    result = noise.Estimate(27.94, 1e-17, {"core": 1e-14}, [("ifcore sinks of the C path", 3.5e-15, 0.35)])
    noise.report(result)
    out = capsys.readouterr().out
    assert "nf_model_dsb_db = 27.940" in out
    assert "estimate" in out
    assert "ifcore sinks of the C path: 35.0 %" in out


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
