"""Peak device voltages over a transient, for the stress limits."""

import itertools

import numpy


def terminal_peaks(found, voltage):
    """Worst npn13G2 collector-emitter voltage and worst lv MOS terminal-pair voltage.

    found is the list of netlist.kit_devices, voltage maps each flat node to its
    waveform. Returns ((vce, where), (pair voltage, where)).
    """
    if not found:
        raise ValueError("no devices to check")
    vce_peak = (-numpy.inf, "")
    mos_peak = (-numpy.inf, "")
    for path, kind, terminals in found:
        missing = [node for node in terminals.values() if node not in voltage]
        if missing:
            raise ValueError(f"{path}: no waveform for {', '.join(missing)}")
        if kind == "npn13g2":
            value = float(numpy.max(voltage[terminals["c"]] - voltage[terminals["e"]]))
            if value > vce_peak[0]:
                vce_peak = (value, path)
        elif kind.startswith("sg13_lv"):
            for first, second in itertools.combinations("dgsb", 2):
                value = float(numpy.max(numpy.abs(voltage[terminals[first]] - voltage[terminals[second]])))
                if value > mos_peak[0]:
                    mos_peak = (value, f"{path} {first}{second}")
    if not numpy.isfinite(vce_peak[0]) or not numpy.isfinite(mos_peak[0]):
        raise ValueError("the devices hold no npn13G2 or no lv MOS")
    return vce_peak, mos_peak
