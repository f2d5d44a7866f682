import os

import numpy as np

BOLTZMANN_EV = 8.617333e-5

# Every HBT that the wake records hold, by its column suffix.
DEVICES = ("q1", "q2", "q3", "f2", "d1", "d2", "foot_replica")


def corner_kelvin():
    """The corner's temperature, which sets the thermal voltage of the current reading."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise SystemExit("SIGNOFF_TEMP is not set, so the thermal voltage is unknown")
    try:
        return float(text) + 273.15
    except ValueError:
        raise SystemExit(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None


def current_ratio(vbe, settled, kelvin):
    """Transport current against its mean over the `settled` samples, from the base-emitter voltage.

    Ic = Is exp(Vbe / Vt), so the ratio needs no saturation current. The settled Vbe also carries
    the emitter resistance drop and the high-injection knee, so at a tenth of the current this reads
    somewhat low (about half for Q1 in high mode on a schematic probe against the model's own Ic).
    """
    vbe = np.asarray(vbe, dtype=float)
    thermal = BOLTZMANN_EV * kelvin
    transport = np.exp((vbe - float(np.mean(vbe[settled]))) / thermal)
    return transport / float(np.mean(transport[settled]))


def vce_while_conducting(time, vce, vbe, since, settled, kelvin, fraction=0.1):
    """Highest Vce at the samples from `since` on where the device carries more than `fraction`
    of its settled current."""
    time = np.asarray(time, dtype=float)
    vce = np.asarray(vce, dtype=float)
    if not np.any(settled):
        raise ValueError("no settled samples")
    conducting = (current_ratio(vbe, settled, kelvin) > fraction) & (time >= since)
    if not np.any(conducting):
        raise ValueError("the device never carries its settled share, so the record is wrong")
    return float(vce[conducting].max())


def columns():
    return [f"{kind}_{device}" for device in DEVICES for kind in ("vce", "vbe")]


def figures(time, record, since, settled, kelvin):
    """Each device's highest Vce while conducting, and the highest of all."""
    found = {device: vce_while_conducting(time, record[f"vce_{device}"], record[f"vbe_{device}"], since, settled, kelvin)
             for device in DEVICES}
    return found, max(found.values())
