"""Held-switch noise estimate"""

import itertools
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path as FilePath

from . import decks, model, runs, spice

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 2 * decks.SOURCE_OHM  # differential, 50 ohm a pin

# ngspice has no periodic noise analysis and its devices are silent in a transient, so each
# quad is held in either state for a one-point .noise at the IF. The noise of the switching
# instants and the source's noise folded from the LO harmonics are left out. The gates are
# held at the level that the LO gives them, not at the gains' HOLD_V, because the RF pairs'
# drains follow the gates. The conversion gain that refers the noise to the source is taken
# at the same hold, since HOLD_V steers the quads harder and gives 0.4 dB more at tt.
CONTRIBUTORS = 3

# output nodes of each path's mixer
MIXERS = {"i": ("mip", "min"), "q": ("mqp", "mqn")}

# noise generators that ngspice lists under each device's sum
GENERATORS = (
    ".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd", ".rg", ".rs",
    "_1overf", "_thermal",
)
LISTING_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
RELATIVE_TOLERANCE = 1e-6

# The switching quad moves the 1/f noise of the RF pair and the tail to LO +- IF, away from
# the IF, while a held quad passes it straight through. Their 1/f generators are taken out.
MOVED_FLICKER = ("xrfp", "xrfn", "xtail")
FLICKER = (".1overf", "_1overf")

# Gilbert cell devices
GILBERT_DEVICES = {
    "xrfp": "RF pair", "xrfn": "RF pair",
    "xs1": "switches", "xs2": "switches", "xs3": "switches", "xs4": "switches",
    "xrlp": "load resistors", "xrln": "load resistors",
    "xtail": "tail",
    "xrbrfp": "RF gate bias resistors", "xrbrfn": "RF gate bias resistors",
    "xrblop": "LO gate bias resistors", "xrblon": "LO gate bias resistors",
}

# ifcore nets that tell the paths apart
SOURCE_NETS = {"sar": "R", "sbr": "R", "sac": "C", "sbc": "C"}
INPUT_NETS = {"inrp": "R", "inrn": "R", "incp": "C", "incn": "C"}


class NoiseError(RuntimeError):
    pass


@dataclass
class Estimate:
    nf_db: float
    source: float
    blocks: dict
    contributors: list
    mixer_outputs: dict = field(default_factory=dict)
    mixer_check_db: dict = field(default_factory=dict)
    holds: dict = field(default_factory=dict)
    gain_db: float = math.nan
    gain_full_hold_db: float = math.nan


@dataclass
class Listing:
    """Device sums of a .noise listing and the moved 1/f generator of each RF pair and tail, in V^2/Hz."""
    sums: dict
    moved: dict

    @property
    def corrected(self):
        return {name: value - self.moved.get(name, 0.0) for name, value in self.sums.items()}


@dataclass
class Figures:
    nf_db: float
    nf_with_flicker_db: float
    nf_mixers_db: float
    output: float
    output_with_flicker: float
    contributors: list


def thermal_density(ohms, celsius):
    return 4 * BOLTZMANN * (celsius + 273.15) * ohms


def noise_figure_db(circuit, source):
    """DSB noise figure from the circuit's own output noise and the source's, both at the output."""
    if not source > 0:
        raise NoiseError(f"source noise at the output is {source}")
    if circuit < 0 or not math.isfinite(circuit):
        raise NoiseError(f"circuit noise at the output is {circuit}")
    return 10 * math.log10(1 + circuit / source)


def source_density(wanted, image, celsius, ohms=SOURCE_OHM):
    """Source noise at the output: both sidebands of the LO's fundamental convert it."""
    return thermal_density(ohms, celsius) * (abs(wanted) ** 2 + abs(image) ** 2)


def dsb_figure_db(circuit, wanted, image, celsius):
    """DSB noise figure from the circuit's output noise and the wanted and image conversion gains."""
    return noise_figure_db(circuit, source_density(wanted, image, celsius))


def largest(contributions, count=CONTRIBUTORS):
    """The largest (label, density) pairs, ties broken by label."""
    return sorted(contributions.items(), key=lambda item: (-item[1], item[0]))[:count]


# ngspice listings

def read_listing(text):
    """Device sums of one .noise listing, which must add up to its printed density, and the moved 1/f."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LISTING_LINE.match(line)
        if not match:
            raise NoiseError(f"garbled noise listing line: {line!r}")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise NoiseError(f"garbled noise listing value: {line!r}") from None
    if "density" not in values:
        raise NoiseError("noise listing has no density")

    sums = {}
    for name, value in values.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        if any(name.endswith(ending) and name[: -len(ending)] in values for ending in GENERATORS):
            continue
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} is {value}")
        sums[name] = value

    total = values["density"]
    if not sums or not total > 0:
        raise NoiseError("noise listing has no device sums")
    if abs(sum(sums.values()) - total) > RELATIVE_TOLERANCE * total:
        raise NoiseError(f"device sums {sum(sums.values()):.6e} do not add up to the density {total:.6e}")
    return Listing(sums, moved_flicker(values, sums))


def moved_flicker(values, sums):
    """The 1/f generator of every RF pair and tail, by device sum; each mixer listed must have all three."""
    moved = {}
    found = {}
    for name in sums:
        parts = instance(name).split(".")
        if len(parts) < 2 or parts[0] != "xdut" or parts[1] not in ("xgi", "xgq"):
            continue
        found.setdefault(parts[1], set())
        if len(parts) != 3 or parts[2] not in MOVED_FLICKER:
            continue
        generators = [values[name + ending] for ending in FLICKER if name + ending in values]
        if len(generators) != 1:
            raise NoiseError(f"{name}: expected one 1/f generator, found {len(generators)}")
        value = generators[0]
        if not math.isfinite(value) or value < 0 or value > sums[name] * (1 + RELATIVE_TOLERANCE):
            raise NoiseError(f"{name}: 1/f generator {value} against the device sum {sums[name]}")
        moved[name] = min(value, sums[name])
        found[parts[1]].add(parts[2])

    # a renamed device would leave its 1/f in the sum unseen
    for mixer, devices in sorted(found.items()):
        missing = sorted(set(MOVED_FLICKER) - devices)
        if missing:
            raise NoiseError(f"noise listing has no {', '.join(missing)} in xdut.{mixer}")
    return moved


def instance(name):
    """Instance path of a device sum, such as xdut.xgi.xrfp or rifload."""
    if name.startswith("onoise.m."):
        return name[len("onoise.m."):].rsplit(".", 1)[0]
    if name.startswith("onoise_r."):
        return name[len("onoise_r."):].rsplit(".", 1)[0]
    if name.startswith("onoise_"):
        return name[len("onoise_"):]
    raise NoiseError(f"not a device sum: {name}")


# device groups

def core_devices(netlist):
    """Group of every device of the extracted ifcore, from the nets it touches."""
    text = FilePath(netlist).read_text().replace("\n+", " ")
    body = re.search(r"^\s*\.subckt\s+ifcore\b.*?^\s*\.ends", text, flags=re.I | re.M | re.S)
    if not body:
        raise NoiseError(f"{netlist}: no ifcore")

    devices = {}
    for line in body.group(0).splitlines()[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x"):
            continue
        name, nets, kind = words[0].lower(), [net.lower() for net in words[1:-1]], words[-1].lower()
        devices[name] = (kind, nets)

    # sink mid-nodes take the path of the cascode above them
    middles = {}
    for kind, nets in devices.values():
        if "fet" in kind and nets[1] == "vbc":
            for top, bottom in ((nets[0], nets[2]), (nets[2], nets[0])):
                if top in SOURCE_NETS:
                    middles[bottom] = SOURCE_NETS[top]

    # resistor strings from the input pins and from the pair sources
    strings = {}
    for kind, nets in devices.values():
        if "res" in kind:
            for end in nets[:2]:
                if end in INPUT_NETS:
                    strings.setdefault(frozenset(nets[:2]), f"lag resistors of the {INPUT_NETS[end]} path")
                elif end in SOURCE_NETS:
                    strings.setdefault(frozenset(nets[:2]), f"degeneration resistor of the {SOURCE_NETS[end]} path")

    groups = {}
    for name, (kind, nets) in devices.items():
        if "cap" in kind:
            continue
        if "res" in kind:
            groups[name] = strings.get(frozenset(nets[:2]), "resistor dummies")
            continue
        drain, gate, source = nets[:3]
        channel = {drain, source}
        if drain == gate == source:
            groups[name] = "dummies"
        elif "pfet" in kind and gate == "vctrl":
            groups[name] = "pfet load"
        elif gate == "vbc":
            path = next((SOURCE_NETS[net] for net in channel if net in SOURCE_NETS), "?")
            groups[name] = f"sink cascodes of the {path} path"
        elif gate == "vbn":
            path = next((middles[net] for net in channel if net in middles), "?")
            groups[name] = f"sinks of the {path} path"
        elif gate.startswith("trim"):
            groups[name] = "trim switches"
        elif channel & set(SOURCE_NETS):
            path = next(SOURCE_NETS[net] for net in channel if net in SOURCE_NETS)
            groups[name] = f"pair of the {path} path"
        else:
            groups[name] = "other devices"
    return groups


def schematic_core_group(parts):
    """Group of a device of the schematic ifcore from its instance path below xcore."""
    block = parts[0] if parts else ""
    path = {"xgmr": "R", "xgmc": "C"}.get(block)
    if block == "xload":
        return "pfet load"
    if block == "xtrim":
        return "trim switches"
    if path and len(parts) >= 3 and parts[1] in ("xsa", "xsb", "xsink1", "xsink2"):
        return f"sinks of the {path} path" if parts[2] == "xb" else f"sink cascodes of the {path} path"
    if path and len(parts) == 2:
        device = parts[1]
        if device.startswith("xm"):
            return f"pair of the {path} path"
        if device in ("xrlp", "xrln"):
            return f"lag resistors of the {path} path"
        if device.startswith("xr"):
            return f"degeneration resistor of the {path} path"
    return "other devices"


def group_of(name, core_groups):
    """Block and labelled group of one device sum."""
    parts = instance(name).split(".")
    if parts[0] != "xdut":
        return ("load", "IF load resistor") if parts == ["rifload"] else ("bench", "bench sources")
    block = parts[1] if len(parts) > 1 else ""
    if block in ("xgi", "xgq"):
        path = "i" if block == "xgi" else "q"
        device = GILBERT_DEVICES.get(parts[2] if len(parts) > 2 else "", "other devices")
        return f"mixer {path}", f"gilbert {path.upper()} {device}"
    if block == "xcore":
        if core_groups is not None:
            label = core_groups.get(parts[2] if len(parts) > 2 else "", "other devices")
        else:
            label = schematic_core_group(parts[2:])
        return "core", f"ifcore {label}"
    if block in ("xcmfb", "xbias"):
        return "core", block[1:]
    return "core", "other devices"


# decks

def noise_lines(output, label):
    """Control lines: one-point .noise at the IF into output, its listing written to label.txt."""
    return [
        f"noise {output} vrfdrive lin 1 {decks.IF_HZ:.6e} {decks.IF_HZ:.6e} 1",
        "let density = onoise_spectrum",
        f'echo "{label} = $&density"',
        f"print all > {label}.txt",
    ]


def mixer_deck(env, vdd, code):
    """Noise of each mixer at its own output, loaded by the core, its quad held in either state at its LO level."""
    control = ["set sqrnoise", decks.lo_level_control(vdd)]
    for path, (plus, minus) in MIXERS.items():
        other = "q" if path == "i" else "i"
        for index, level in enumerate(decks.lo_holds(path)):
            holds = {path: level, other: decks.lo_holds(other)[0]}
            control += decks.hold(holds["i"], holds["q"])
            control += noise_lines(f"v(xdut.{plus},xdut.{minus})", f"mixer_{path}{index}")
    return runs.held_circuit("mixer noise, switches held", env, vdd, code, control)


def held_states():
    """Holds of both quads in the four switch states, at their LO levels."""
    return list(itertools.product(decks.lo_holds("i"), decks.lo_holds("q")))


def core_deck(env, vdd, code):
    """Each mixer's gain and noise at the IF in the four held states, all at the LO level."""
    control = [decks.lo_level_control(vdd)]
    control += [decks.held_gains_control([code], vdd, holds=decks.lo_path_holds(), prefix=decks.LO_LEVEL)]
    control += ["set sqrnoise"]
    for index, holds in enumerate(held_states()):
        control += decks.hold(*holds) + noise_lines("v(ifp,ifn)", f"core_{index}")
    return runs.held_circuit("core noise, switches held", env, vdd, code, control)


def mean_listing(folder, labels):
    """Device sums and moved 1/f averaged over the listings of the held states."""
    sums, moved = {}, {}
    for label in labels:
        path = FilePath(folder) / f"{label}.txt"
        if not path.is_file():
            raise NoiseError(f"{path} is missing")
        listing = read_listing(path.read_text())
        for total, part in ((sums, listing.sums), (moved, listing.moved)):
            for name, value in part.items():
                total[name] = total.get(name, 0.0) + value / len(labels)
    return Listing(sums, moved)


def lo_levels(output, vdd):
    """Hold of each quad in V that a deck with lo_level_control() printed, which must lie between 0 and vdd/2."""
    levels = spice.figures(output, decks.lo_level_names())
    holds = {path: levels[f"lo_hold_{path}_v"] for path in MIXERS}
    for path, level in holds.items():
        if not 0 < level < vdd / 2:
            raise NoiseError(f"hold of the {path} quad at its LO level is {level} V")
    return holds


# estimate

def by_block(sums, core_groups):
    """Device sums added up by block."""
    blocks = {}
    for name, value in sums.items():
        block = group_of(name, core_groups)[0]
        blocks[block] = blocks.get(block, 0.0) + value
    return blocks


def compose(mixers, core, paths, core_groups):
    """Output noise by block and by group: the mixers' through each path's core transfer, the rest as run.

    mixers holds each mixer's device sums at its own output, core the device
    sums at the IF, and paths is the model's (path_i, path_q).
    """
    blocks = {}
    groups = {}

    def add(block, label, value):
        blocks[block] = blocks.get(block, 0.0) + value
        groups[label] = groups.get(label, 0.0) + value

    transfers = dict(zip(MIXERS, paths))
    for path, sums in mixers.items():
        scale = abs(transfers[path].core) ** 2
        for name, value in sums.items():
            block, label = group_of(name, core_groups)
            if block == f"mixer {path}":
                add(block, label, scale * value)
    for name, value in core.items():
        block, label = group_of(name, core_groups)
        if block in ("core", "load"):
            add(block, label, value)
    return blocks, groups


def at_lo_level(paths, mixers):
    """The model's paths with each mixer's held gain replaced by its gain at the LO level."""
    return tuple(replace(path, mixer=mixer) for path, mixer in zip(paths, mixers))


def estimate(env, folder, vdd, code, paths, image_paths=None):
    """DSB noise figure of the model from held-switch block runs at the corner and trim code.

    paths is the model's (path_i, path_q) for the wanted tone at 10 MHz, and
    image_paths the same with the input at the image's frequency. Their
    mixer gains, held at HOLD_V, give way to the mixers' gains at the LO
    level, where the noise is taken.
    """
    folder = FilePath(folder)
    celsius = float(env["temp"])
    core_groups = core_devices(env["netlist"]) if decks.core_drawn(env["netlist"]) else None
    image_paths = paths if image_paths is None else image_paths

    # run both decks, which must hold the quads alike
    core_output = spice.run(core_deck(env, vdd, code), folder / "core", "core")
    holds = lo_levels(core_output, vdd)
    values = spice.figures(core_output, decks.mixer_gain_names([code], decks.LO_LEVEL))
    mixer_gains = decks.mixer_gains(values, [code], decks.LO_LEVEL)[code]
    full_hold = model.wanted_gain(*paths)
    paths, image_paths = at_lo_level(paths, mixer_gains), at_lo_level(image_paths, mixer_gains)
    mixer_holds = lo_levels(spice.run(mixer_deck(env, vdd, code), folder / "mixer", "mixer"), vdd)
    if any(abs(mixer_holds[path] - holds[path]) > RELATIVE_TOLERANCE * holds[path] for path in MIXERS):
        raise NoiseError(f"mixer deck held the quads at {mixer_holds}, the core deck at {holds}")

    # leave the moved 1/f out of every listing
    labels = {path: [f"mixer_{path}{index}" for index in range(len(decks.lo_holds(path)))] for path in MIXERS}
    mixers = {path: mean_listing(folder / "mixer", labels[path]).corrected for path in MIXERS}
    core = mean_listing(folder / "core", [f"core_{index}" for index in range(len(held_states()))]).corrected

    # compose the output noise and refer it to the source
    blocks, groups = compose(mixers, core, paths, core_groups)
    wanted = model.wanted_gain(*paths)
    image = model.image_gain(*image_paths)
    source = source_density(wanted, image, celsius)
    circuit = sum(blocks.values())

    # compare each mixer's devices seen at the IF with the same through the core transfer
    direct = by_block(core, core_groups)
    outputs = {path: by_block(sums, core_groups)[f"mixer {path}"] for path, sums in mixers.items()}
    check = {path: 10 * math.log10(blocks[f"mixer {path}"] / direct[f"mixer {path}"]) for path in MIXERS}

    ranked = [(label, value, value / circuit) for label, value in largest(groups)]
    return Estimate(noise_figure_db(circuit, source), source, blocks, ranked, outputs, check, holds,
                    20 * math.log10(abs(wanted)), 20 * math.log10(abs(full_hold)))


def circuit_figures(listing, wanted, image, celsius, core_groups):
    """Noise figures of the whole circuit from its listing at the IF and its conversion gains.

    The figure leaves the moved 1/f out, the second keeps it in, and the
    third counts only the two mixers' devices.
    """
    source = source_density(wanted, image, celsius)
    corrected = listing.corrected
    output = sum(corrected.values())
    with_flicker = sum(listing.sums.values())

    groups = {}
    mixers = 0.0
    for name, value in corrected.items():
        block, label = group_of(name, core_groups)
        groups[label] = groups.get(label, 0.0) + value
        if block.startswith("mixer"):
            mixers += value

    ranked = [(label, value, value / output) for label, value in largest(groups)]
    return Figures(
        noise_figure_db(output, source), noise_figure_db(with_flicker, source), noise_figure_db(mixers, source),
        output, with_flicker, ranked,
    )


def report(result):
    """Print the model's noise figure, its blocks and its largest contributors."""
    if not math.isfinite(result.nf_db):
        raise NoiseError(f"noise figure is {result.nf_db}")
    print("nf_model_dsb_db is an estimate from .noise with each quad held in either state: ngspice has no "
          "periodic noise analysis and its devices are silent in a transient, so the noise of the switching "
          "instants is left out")
    for path, level in result.holds.items():
        print(f"noise_hold_{path}_v = {level:.4f}")
    if math.isfinite(result.gain_db):
        print(f"noise_gain_full_hold_db = {result.gain_full_hold_db:.3f}")
        print(f"noise_gain_db = {result.gain_db:.3f}")
    print("noise of the RF pairs and tails: 1/f left out, moved to LO +- IF by the switching quads")
    for path, value in result.mixer_outputs.items():
        print(f"noise_mixer_{path}_output_nv = {math.sqrt(value) * 1e9:.3f}")
    for path, value in result.mixer_check_db.items():
        print(f"noise_mixer_{path}_transfer_check_db = {value:.3f}")
    for block, value in sorted(result.blocks.items()):
        print(f"noise_{block.replace(' ', '_')}_nv = {math.sqrt(value) * 1e9:.3f}")
    print(f"noise_source_nv = {math.sqrt(result.source) * 1e9:.3f}")
    for label, value, share in result.contributors:
        print(f"noise contributor {label}: {100 * share:.1f} % of the output noise")
    print(f"nf_model_dsb_db = {result.nf_db:.3f}")
