"""Noise densities of each generator, from the spectral plot of an ngspice .noise run."""

from pathlib import Path

import numpy as np

from oralo import rawfile

PREFIX = "onoise_"


class NoiseFileError(ValueError):
    pass


def generators(path):
    """Frequencies and a dict of generator name to density in unit^2/Hz.

    ngspice writes each device's total beside its generators (the total named
    as the generator's prefix), so only names that no other name extends are
    kept. A generator named twice (the PSP model has two flicker terms of one
    name) is summed in power.
    """
    path = Path(path)
    if not path.exists():
        raise NoiseFileError(f"{path}: no noise file")
    try:
        names, table = rawfile.read_table(path)
    except rawfile.RawError as error:
        raise NoiseFileError(str(error)) from error
    if "frequency" not in names:
        raise NoiseFileError(f"{path}: no frequency vector, so not a noise spectrum")
    frequency = table[:, names.index("frequency")]
    per_device = [name for name in names if name.startswith(PREFIX) and name != "onoise_spectrum"]
    if not per_device:
        raise NoiseFileError(f"{path}: no generator densities (run .noise with one point per summary)")
    unique = set(per_device)
    prefixes = {name[:index] for name in unique for index, letter in enumerate(name) if letter == "_"}
    totals = unique & prefixes
    densities = {}
    for index, name in enumerate(names):
        if name in unique and name not in totals:
            column = table[:, index]
            if not np.all(np.isfinite(column)):
                raise NoiseFileError(f"{path}: {name} is not finite")
            key = name[len(PREFIX):]
            densities[key] = densities.get(key, 0.0) + column ** 2
    return frequency, densities


def at(frequency, density, wanted):
    """Density at one of the analysed frequencies (within 0.1 %)."""
    index = int(np.argmin(np.abs(frequency / wanted - 1)))
    if abs(frequency[index] / wanted - 1) > 1e-3:
        raise NoiseFileError(f"no point at {wanted:.4g} Hz")
    return density[index]


def block(generator):
    """The block of the top level that a generator belongs to (xpair, xbank, ...), or '' outside it."""
    parts = generator.split(".")
    if "xdut" in parts:
        following = parts.index("xdut") + 1
        if following < len(parts):
            return parts[following]
    return ""


FLICKER_SUFFIXES = ("_flicker", "_1overf")


def generator_spectra(path, keep, offset):
    """Frequencies, and the white floor and density at every analysed frequency of each generator that keep accepts.

    A generator not named as flicker is white, and its floor is its density at
    the offset. Behind a filter a slow node's density still rises below the
    offset, as 1/f from flicker and as 1/f^2 from noise that reaches it above
    the filter's pole, so every density is kept whole.
    """
    frequency, found = generators(path)
    at(frequency, frequency, offset)
    spectra = {}
    for name, density in found.items():
        if keep(name):
            white = 0.0 if name.endswith(FLICKER_SUFFIXES) else float(at(frequency, density, offset))
            spectra[name] = (white, density)
    if not spectra:
        raise NoiseFileError(f"{path}: no generator of the node was found")
    return frequency, spectra


def summed(spectra):
    """The summed density and white floor of generator spectra."""
    return sum(density for _, density in spectra.values()), sum(white for white, _ in spectra.values())


def node_spectrum(path, keep, offset):
    """Frequencies, the summed density S(f) of the generators that keep accepts, and its white floor."""
    frequency, spectra = generator_spectra(path, keep, offset)
    return (frequency,) + summed(spectra)


def input_gain(path, offset=None):
    """Gain from the noise analysis's input source to its output (onoise over inoise), at one frequency if
    offset is given, else at every analysed frequency."""
    try:
        names, table = rawfile.read_table(Path(path))
    except (rawfile.RawError, OSError) as error:
        raise NoiseFileError(f"{path}: {error}") from error
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in names:
            raise NoiseFileError(f"{path}: no {needed} vector")
    frequency = table[:, names.index("frequency")]
    output, referred = (table[:, names.index(name)] for name in ("onoise_spectrum", "inoise_spectrum"))
    if offset is not None:
        output, referred = at(frequency, output, offset), at(frequency, referred, offset)
    if not (np.all(referred > 0) and np.all(np.isfinite(output))):
        raise NoiseFileError(f"{path}: the input-referred noise is {np.min(referred):g}")
    gain = output / referred
    return float(gain) if offset is not None else gain


BLOCK_GROUPS = {"xxfmr": "transformer", "xbias": "head", "xbank": "bank", "xvaractor": "varactor", "xbuffer": "buffer"}
PMOS_BIAS_NETS = {"pbias", "pgp", "pgn"}


def pmos_bias_resistors(pair_lines, instance):
    """Names of the pair's resistors on the PMOS bias nets (the divider and the gate resistors)."""
    names = set()
    for line in pair_lines:
        if not line.lower().startswith("x"):
            continue
        name, nodes, model, _ = instance(line)
        if model.startswith("rppd") and PMOS_BIAS_NETS & set(nodes[:2]):
            names.add(name)
    return names


def device_group(generator, bias_resistors):
    """Device group of one of the IP's generators: a block, or a part of the pair.

    The pair's parts other than its transistors and PMOS bias resistors (the
    centre taps' damping resistor and the MIMs, whose model has a series
    resistor) form a group of their own.
    """
    owner = block(generator)
    if owner in BLOCK_GROUPS:
        return BLOCK_GROUPS[owner]
    if owner != "xpair":
        raise NoiseFileError(f"{generator} belongs to no device group")
    parts = generator.split(".")
    if "sg13_lv_nmos" in generator:
        return "pair_nmos"
    if "sg13_lv_pmos" in generator:
        return "pair_pmos"
    if parts[parts.index("xpair") + 1] in bias_resistors:
        return "pmos_bias"
    return "pair_other"
