import numpy as np

from tally import measure, stress


def entry_window(time, sample, plate_reset, compare_clock, threshold, cycle):
    """From the start of the tracking cycle that opens the first sequence (the
    last rise of sample before the top-plate reset first closes) to one cycle
    after the first firing once that reset has opened again."""
    closes = measure.crossings(time, plate_reset, threshold, "rise")
    if closes.size == 0:
        raise measure.MeasureError("the top-plate reset never closes")
    tracking = measure.crossings(time, sample, threshold, "rise")
    tracking = tracking[tracking < closes[0]]
    if tracking.size == 0:
        raise measure.MeasureError("no tracking cycle before the top-plate reset closes")
    opens = measure.first_after(measure.crossings(time, plate_reset, threshold, "fall"), closes[0])
    firing = measure.first_after(measure.crossings(time, compare_clock, threshold, "rise"), opens)
    stop = firing + cycle
    if stop > time[-1]:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before the window's end at {stop:g} s")
    return float(tracking[-1]), float(stop)


def lowest(time, value, start, stop):
    """Lowest value from start to stop, the window's edges interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal arrays of two or more points")
    if not stop > start:
        raise measure.MeasureError(f"window from {start:g} s to {stop:g} s is empty or reversed")
    inside = value[(time > start) & (time < stop)]
    edges = np.interp([start, stop], time, value)
    return float(np.min(np.concatenate((inside, edges))))


def switch_stress(devices, ports, waves, time, start, stop):
    """Terminal stress of one switch instance over the window. waves maps each
    port of the switch to the wave of the net it sits on."""
    time = np.asarray(time, dtype=float)
    keep = (time >= start) & (time <= stop)
    if not keep.any():
        raise measure.MeasureError("no time point in the window")
    data = {}
    for port in ports:
        if port not in waves:
            raise measure.MeasureError(f"no wave for port {port}")
        data[f"v({port})"] = np.asarray(waves[port], dtype=float)[keep]
    return stress.terminal_stress(devices, ports, data)
