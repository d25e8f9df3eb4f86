"""Trip model parameter files"""

import math
import tomllib
from pathlib import Path

# name: (meaning, least, greatest)
# The bounds only catch a garbled or misread file; they are far outside every corner.
NOMINAL = {
    "bitline_v": ("regulated bitline V_bl", 0.1, 0.3),
    "replica_v": ("replica clamp source V_r", 0.1, 0.3),
    "switch_ohm": ("fuse switch R_sw", 1.0, 10000.0),
    "replica_switch_ohm": ("replica switch R_swr", 1.0, 10000.0),
    "reference_ohm": ("reference resistor R_ref", 1000.0, 5000.0),
    "fuse_ratio": ("fuse mirror ratio k_f", 0.1, 2.0),
    "reference_ratio": ("reference mirror ratio k_r", 0.1, 2.0),
    "fuse_keepalive_ua": ("keep-alive sink on dfuse", 0.0, 20.0),
    "reference_keepalive_ua": ("keep-alive sink on dref", 0.0, 20.0),
    "fuse_bleed_ua": ("bleed on bl", 0.0, 50.0),
    "reference_bleed_ua": ("bleed on sref", 0.0, 50.0),
    "latch_offset_ua": ("latch offset I_os, fuse less reference input", -10.0, 10.0),
}

SIGMA = {
    "ratio_sigma_pct": ("one sigma of k_r / k_f", 0.0, 20.0),
    "clamp_offset_sigma_mv": ("one sigma of V_bl - V_r", 0.0, 20.0),
    "bleed_sigma_ua": ("one sigma of the bleed difference", 0.0, 5.0),
    "keepalive_sigma_ua": ("one sigma of the keep-alive difference", 0.0, 5.0),
    "latch_offset_sigma_ua": ("one sigma of I_os", 0.0, 10.0),
    "reference_sigma_pct": ("one sigma of R_ref", 0.0, 10.0),
    "switch_sigma_ohm": ("one sigma of R_swr - R_sw", 0.0, 100.0),
    "mirror_correlation": ("correlation of k_r / k_f with the keep-alive difference", -1.0, 1.0),
}

NOISE = {
    "noise_ua": ("fuse leg current noise from .noise, rms (estimate)", 0.0, 10.0),
    "noise_band_hz": ("upper end of the noise integral", 1e6, 1e12),
}

COUNTS = {
    "block_samples": ("mismatch instances of mirror, clamp pair, latch and reference resistor",
                      10, 10000),
    "switch_samples": ("mismatch instances of mux", 10, 10000),
}

# The bank's group switches, in series with the fuse switch and the replica switch
GROUP = {
    "group_switch_ohm": ("group switch R_gsw", 1.0, 10000.0),
    "group_replica_switch_ohm": ("group replica switch R_gswr", 1.0, 10000.0),
    "group_switch_sigma_ohm": ("one sigma of R_gswr - R_gsw", 0.0, 100.0),
}

SECTIONS = {"nominal": NOMINAL, "sigma": SIGMA, "noise": NOISE, "counts": COUNTS}

# Sections that a file holds whole or not at all
OPTIONAL = {"group": GROUP}


class ParameterError(Exception):
    pass


def read(path):
    """Read and check one corner's parameter file; return corner and a flat dict."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: parameter file not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a readable parameter file ({error})") from None

    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"{path}: no corner name")
    unknown = set(data) - set(SECTIONS) - set(OPTIONAL) - {"corner"}
    if unknown:
        raise ParameterError(f"{path}: unknown entries {sorted(unknown)}")

    values = {}
    sections = dict(SECTIONS)
    sections.update({name: names for name, names in OPTIONAL.items() if name in data})
    for section, names in sections.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise ParameterError(f"{path}: section [{section}] missing")
        extra = set(table) - set(names)
        if extra:
            raise ParameterError(f"{path}: unknown keys in [{section}]: {sorted(extra)}")
        for name, (meaning, least, greatest) in names.items():
            if name not in table:
                raise ParameterError(f"{path}: [{section}] {name} ({meaning}) missing")
            value = table[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{path}: [{section}] {name} is not a number")
            if not math.isfinite(value) or not least <= value <= greatest:
                raise ParameterError(
                    f"{path}: [{section}] {name} = {value} outside {least} to {greatest}")
            values[name] = float(value)
    return corner, values


def write(path, corner, values, header=""):
    """Write one corner's parameter file."""
    lines = [f"# {header}" if header else "# trip model parameters", f'corner = "{corner}"']
    sections = dict(SECTIONS)
    sections.update({name: names for name, names in OPTIONAL.items()
                     if any(key in values for key in names)})
    for section, names in sections.items():
        lines.append("")
        lines.append(f"[{section}]")
        for name, (meaning, _, _) in names.items():
            if name not in values:
                raise ParameterError(f"no value for {name} ({meaning})")
            lines.append(f"{name} = {values[name]:.9g}  # {meaning}")
    Path(path).write_text("\n".join(lines) + "\n")
