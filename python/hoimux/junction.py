"""Junction extremes of the npn13G2 devices, as printed by the whole-circuit bench."""

import math

from .waveform import WaveformError

KINDS = ("switch", "highz", "diode")


def parse(lines):
    """Read 'junction KIND DEVICE VCE_ON VCE_MAX VBC_MAX' lines."""
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0] != "junction":
            continue
        if len(words) != 6 or words[1] not in KINDS:
            raise WaveformError(f"unreadable junction line {line.strip()!r}")
        try:
            values = [float(word) for word in words[3:]]
        except ValueError:
            raise WaveformError(f"unreadable junction line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"junction line with a value that is not finite: {line.strip()!r}")
        devices.append((words[1], words[2], *values))
    if not devices:
        raise WaveformError("no junction lines in the run log")
    return devices


def extremes(devices):
    """Worst value of each limit, with the device that sets it.

    Conducting VCE counts switch devices while they carry current, off VCE
    the same devices at any time, high-impedance VCE the devices whose base
    is fed from a high impedance, and forward bias every device.
    """
    rules = {
        "vce_conducting": ("switch", 2),
        "vce_off": ("switch", 3),
        "vce_highz": ("highz", 3),
        "vbc_forward": (None, 4),
    }
    worst = {}
    for figure, (kind, column) in rules.items():
        chosen = [device for device in devices if kind is None or device[0] == kind]
        if not chosen:
            raise WaveformError(f"no device for {figure}")
        top = max(chosen, key=lambda device: device[column])
        worst[figure] = (top[column], top[1])
    return worst
