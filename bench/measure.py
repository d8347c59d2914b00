"""Turns simulated waveforms into the figures the benches report."""
import bisect
import cmath
import math

MIN_TONE_POINTS = 4096


def _finite(values, name):
    for value in values:
        try:
            finite = math.isfinite(value)
        except TypeError:
            finite = False
        if not finite:
            raise ValueError(f"{name} holds a value that is not a finite number: {value!r}")


def _check_waveform(times, *columns):
    for column in columns:
        if len(column) != len(times):
            raise ValueError(f"waveform columns differ in length ({len(times)} and {len(column)})")
    if len(times) < 2:
        raise ValueError(f"waveform has {len(times)} samples, at least 2 are needed")
    _finite(times, "times")
    for column in columns:
        _finite(column, "values")
    for index in range(1, len(times)):
        if not times[index] > times[index - 1]:
            raise ValueError(f"times do not strictly increase at sample {index} ({times[index]!r})")


def _check_edges(edges, name):
    if len(edges) == 0:
        raise ValueError(f"no {name} edges")
    _finite(edges, f"{name} edges")
    for index in range(1, len(edges)):
        if not edges[index] > edges[index - 1]:
            raise ValueError(f"{name} edges do not strictly increase at edge {index}")


def _after(times, values, start):
    first = bisect.bisect_left(times, start)
    return list(times[first:]), list(values[first:])


def crossings(times, values, level, edge):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    _check_waveform(times, values)
    _finite([level], "level")
    wanted = 1 if edge == "rise" else -1

    # skip samples exactly on the level to avoid counting a touch as a crossing
    found = []
    previous = None
    previous_side = 0
    for index, value in enumerate(values):
        side = (value > level) - (value < level)
        if side == 0:
            continue
        if side == wanted and previous_side == -wanted:
            before = values[previous]
            fraction = (level - before) / (value - before)
            found.append(times[previous] + fraction * (times[index] - times[previous]))
        previous = index
        previous_side = side
    return found


def mean_period(times, values, level, skip=0):
    if skip < 0:
        raise ValueError(f"skip must not be negative ({skip})")
    edges = crossings(times, values, level, "rise")[skip:]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising crossings remain after skipping {skip}, at least 2 are needed")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def diff_amplitude(times, plus, minus, start):
    _check_waveform(times, plus, minus)
    _finite([start], "start")
    difference = [high - low for high, low in zip(plus, minus)]
    times, difference = _after(times, difference, start)
    if len(times) < 2:
        raise ValueError(f"fewer than 2 samples after {start}")

    # cycles are bounded by rising passes of the midpoint to avoid an error from offset
    middle = (max(difference) + min(difference)) / 2
    edges = crossings(times, difference, middle, "rise")
    if len(edges) < 2:
        raise ValueError(f"no full cycle of the difference after {start}")
    amplitudes = []
    for begin, end in zip(edges, edges[1:]):
        cycle = difference[bisect.bisect_left(times, begin):bisect.bisect_right(times, end)]
        amplitudes.append((max(cycle) - min(cycle)) / 2)
    return sum(amplitudes) / len(amplitudes)


def amplitude_settle_time(times, plus, minus, target, tolerance, window):
    """Time after which the differential amplitude in every window stays within target * (1 +- tolerance).

    Each window's amplitude is (max - min) / 2 of plus - minus, so a window must span at least one cycle.
    """
    _check_waveform(times, plus, minus)
    _finite([target, tolerance, window], "settings")
    if target <= 0 or tolerance <= 0 or window <= 0:
        raise ValueError("target, tolerance and window must be positive")
    count = int((times[-1] - times[0]) / window)
    if count < 1:
        raise ValueError(f"the waveform is shorter than one {window} window")
    settled_from = None
    index = 0
    for number in range(count):
        begin = times[0] + number * window
        end = begin + window
        samples = []
        while index < len(times) and times[index] < end:
            if times[index] >= begin:
                samples.append(plus[index] - minus[index])
            index += 1
        if not samples:
            raise ValueError(f"no sample between {begin} and {end}")
        amplitude = (max(samples) - min(samples)) / 2
        if abs(amplitude / target - 1) <= tolerance:
            if settled_from is None:
                settled_from = begin
        else:
            settled_from = None
    if settled_from is None:
        raise ValueError("the amplitude is outside its tolerance in the last window")
    return settled_from


def edge_errors(reference_edges, feedback_edges):
    _check_edges(reference_edges, "reference")
    _check_edges(feedback_edges, "feedback")
    errors = []
    for reference in reference_edges:
        index = bisect.bisect_left(feedback_edges, reference)
        candidates = feedback_edges[max(index - 1, 0):index + 1]
        nearest = min(candidates, key=lambda feedback: abs(feedback - reference))
        errors.append((reference, nearest - reference))
    return errors


def _last_matched_errors(reference_edges, feedback_edges, last):
    """Signed errors of the last reference edges that have a feedback edge within half a period."""
    if last < 1:
        raise ValueError(f"last must be at least 1 ({last})")
    if len(reference_edges) < 2:
        raise ValueError("at least 2 reference edges are needed to find the reference period")
    errors = edge_errors(reference_edges, feedback_edges)
    period = (reference_edges[-1] - reference_edges[0]) / (len(reference_edges) - 1)
    matched = [error for _, error in errors if abs(error) <= period / 2]
    if len(matched) < last:
        raise ValueError(f"{len(matched)} reference edges have a feedback edge within half a period, "
                         f"{last} are needed")
    return matched[-last:]


def lock_error(reference_edges, feedback_edges, last=16):
    return max(abs(error) for error in _last_matched_errors(reference_edges, feedback_edges, last))


def settled_error(reference_edges, feedback_edges, last=16):
    """Signed mean edge error over the last reference edges that have a feedback edge within half a period."""
    return sum(_last_matched_errors(reference_edges, feedback_edges, last)) / last


def pre_step_error(errors, step_time, settled):
    """Signed largest difference between an edge error before step_time and the settled error."""
    _finite([step_time, settled], "step time and settled error")
    before = [error for edge, error in errors if edge < step_time]
    _finite(before, "edge errors")
    if not before:
        raise ValueError(f"no reference edge before the step at {step_time!r}")
    return max((error - settled for error in before), key=abs)


def departure_from(times, values, level, start, stop):
    """Signed largest departure of values from level between start and stop."""
    _check_waveform(times, values)
    _finite([level, start, stop], "level and window")
    if not stop > start or start < times[0] or stop > times[-1]:
        raise ValueError(f"window {start!r} to {stop!r} is empty or outside the waveform")
    inside = [value - level for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise ValueError(f"no sample between {start!r} and {stop!r}")
    return max(inside, key=abs)


def band_overlap_pct(bands):
    if len(bands) < 2:
        raise ValueError(f"{len(bands)} bands given, at least 2 are needed")
    for index, band in enumerate(bands):
        if len(band) != 2:
            raise ValueError(f"band {index} is not a (f_low, f_high) pair")
        _finite(band, f"band {index}")
        if not band[1] > band[0]:
            raise ValueError(f"band {index} has f_high {band[1]!r} not above f_low {band[0]!r}")
    overlaps = []
    for (low, high), (next_low, next_high) in zip(bands, bands[1:]):
        shared = min(high, next_high) - max(low, next_low)
        overlaps.append(shared / min(high - low, next_high - next_low) * 100)
    return min(overlaps)


def _fft(samples):
    size = len(samples)
    if size & (size - 1):
        raise ValueError(f"FFT length {size} is not a power of 2")
    data = [complex(sample) for sample in samples]

    # bit-reversed order
    target = 0
    for index in range(1, size):
        bit = size >> 1
        while target & bit:
            target ^= bit
            bit >>= 1
        target |= bit
        if index < target:
            data[index], data[target] = data[target], data[index]

    # butterflies
    span = 2
    while span <= size:
        half = span // 2
        twiddles = [cmath.exp(-2j * math.pi * step / span) for step in range(half)]
        for base in range(0, size, span):
            for step in range(half):
                upper = data[base + step]
                lower = data[base + step + half] * twiddles[step]
                data[base + step] = upper + lower
                data[base + step + half] = upper - lower
        span *= 2
    return data


def _resample(times, values, start, stop, count):
    step = (stop - start) / count
    samples = []
    index = 0
    for point in range(count):
        moment = start + point * step
        while index < len(times) - 2 and times[index + 1] < moment:
            index += 1
        fraction = (moment - times[index]) / (times[index + 1] - times[index])
        samples.append(values[index] + fraction * (values[index + 1] - values[index]))
    return samples


def _hann_gain(offset):
    """Magnitude of the Hann window's transform at offset bins, relative to its peak."""
    if abs(offset) < 1e-9:
        return 1.0
    return math.sin(math.pi * offset) / (math.pi * offset) / (1 - offset * offset)


def tone(times, values, start, stop):
    _check_waveform(times, values)
    _finite([start, stop], "window")
    if not stop > start:
        raise ValueError(f"stop {stop!r} is not after start {start!r}")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"window {start!r} to {stop!r} lies outside the waveform ({times[0]!r} to {times[-1]!r})")

    samples = _window_samples(times, values, start, stop)
    mean = sum(samples) / len(samples)
    position, amplitude = _strongest([sample - mean for sample in samples])
    return position / (stop - start), amplitude


def _window_samples(times, values, start, stop):
    """values resampled evenly over the window, on a power of 2 at least as dense as the waveform."""
    inside = bisect.bisect_right(times, stop) - bisect.bisect_left(times, start)
    count = MIN_TONE_POINTS
    while count < inside:
        count *= 2
    return _resample(times, values, start, stop, count)


def _strongest(samples):
    """Position in bins and peak amplitude of the strongest tone of a Hann-windowed record."""
    count = len(samples)
    window = [0.5 - 0.5 * math.cos(2 * math.pi * point / count) for point in range(count)]
    spectrum = _fft([sample * weight for sample, weight in zip(samples, window)])
    magnitudes = [abs(term) for term in spectrum]

    # the larger neighbour of the peak bin places the tone between bins (Hann window)
    peak = max(range(1, count // 2 + 1), key=lambda bin_index: magnitudes[bin_index])
    below = magnitudes[peak - 1]
    above = magnitudes[(peak + 1) % count]
    if magnitudes[peak] == 0:
        return float(peak), 0.0
    if above >= below:
        ratio = above / magnitudes[peak]
        offset = (2 * ratio - 1) / (ratio + 1)
    else:
        ratio = below / magnitudes[peak]
        offset = -(2 * ratio - 1) / (ratio + 1)
    amplitude = 2 * magnitudes[peak] / (0.5 * count) / _hann_gain(offset)
    return peak + offset, amplitude


class Chatter:
    """Ripple of a settled level over one window.

    ripple_pp and drift (per second) are always set. frequency and amplitude are None when the strongest
    component lies at or below three bins (3/T for a window T), which is then slow wander and not a tone.
    """

    def __init__(self, ripple_pp, drift, frequency, amplitude, lowest):
        self.ripple_pp = ripple_pp
        self.drift = drift
        self.frequency = frequency
        self.amplitude = amplitude
        self.lowest = lowest

    @property
    def tone(self):
        return self.frequency is not None


TONE_BINS = 3


def chatter(times, values, start, stop, drift_limit):
    """Peak-to-peak ripple, drift and strongest tone of values between start and stop.

    The least-squares line over the window is removed before the ripple and the tone are read. A window
    whose slope exceeds drift_limit (per second) is refused, because the level has not settled there.
    """
    _check_waveform(times, values)
    _finite([start, stop, drift_limit], "settings")
    if not stop > start:
        raise ValueError(f"stop {stop!r} is not after start {start!r}")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"window {start!r} to {stop!r} lies outside the waveform ({times[0]!r} to {times[-1]!r})")
    if drift_limit <= 0:
        raise ValueError(f"drift limit {drift_limit!r} is not positive")
    drift = slope(times, values, start, stop)
    if abs(drift) > drift_limit:
        raise ValueError(f"the level drifts {drift * 1e-6:.4g} mV/ns between {start * 1e9:.4g} and "
                         f"{stop * 1e9:.4g} ns, over the {drift_limit * 1e-6:.4g} mV/ns allowed, so it has not settled")

    samples = _window_samples(times, values, start, stop)
    count = len(samples)
    middle = sum(samples) / count
    rest = [sample - middle - drift * (stop - start) * (point / count - 0.5) for point, sample in enumerate(samples)]
    ripple = max(rest) - min(rest)
    lowest = TONE_BINS / (stop - start)

    # a residue at rounding level holds no tone, wherever its largest bin happens to fall
    scale = max(abs(sample) for sample in samples)
    if ripple <= 1e-9 * scale:
        return Chatter(ripple, drift, None, None, lowest)
    position, amplitude = _strongest(rest)
    if position <= TONE_BINS:
        return Chatter(ripple, drift, None, None, lowest)
    return Chatter(ripple, drift, position / (stop - start), amplitude, lowest)


def fm_spur_dbc(gain_hz_per_v, ripple_peak_v, ripple_freq_hz):
    _finite([gain_hz_per_v, ripple_peak_v, ripple_freq_hz], "spur inputs")
    if gain_hz_per_v == 0:
        raise ValueError("oscillator gain is zero")
    if not ripple_peak_v > 0:
        raise ValueError(f"ripple amplitude {ripple_peak_v!r} is not positive")
    if not ripple_freq_hz > 0:
        raise ValueError(f"ripple frequency {ripple_freq_hz!r} is not positive")
    return 20 * math.log10(abs(gain_hz_per_v) * ripple_peak_v / (2 * ripple_freq_hz))


def worst(values, sense):
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if len(values) == 0:
        raise ValueError("no values to pick from")
    _finite(values, "values")
    return max(values) if sense == "max" else min(values)


def oscillation(times, plus, minus, start, stop, silent):
    """Frequency and differential peak amplitude between start and stop, or (None, 0.0) for a silent ring.

    The ring counts as silent when half the peak-to-peak difference stays under the silent level.
    """
    _check_waveform(times, plus, minus)
    _finite([start, stop, silent], "settings")
    if not stop > start:
        raise ValueError(f"stop {stop!r} is not after start {start!r}")
    if silent <= 0:
        raise ValueError(f"silent level {silent!r} is not positive")
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_right(times, stop)
    if last - first < 2:
        raise ValueError(f"fewer than 2 samples between {start} and {stop}")
    window = list(times[first:last])
    difference = [plus[index] - minus[index] for index in range(first, last)]
    if (max(difference) - min(difference)) / 2 < silent:
        return None, 0.0

    # cycles are bounded by rising passes of the midpoint to avoid an error from offset
    middle = (max(difference) + min(difference)) / 2
    edges = crossings(window, difference, middle, "rise")
    if len(edges) < 2:
        raise ValueError(f"no full cycle between {start} and {stop}")
    amplitudes = []
    for begin, end in zip(edges, edges[1:]):
        cycle = difference[bisect.bisect_left(window, begin):bisect.bisect_right(window, end)]
        amplitudes.append((max(cycle) - min(cycle)) / 2)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return 1 / period, sum(amplitudes) / len(amplitudes)


def mean_value(times, values, start, stop):
    """Time average between start and stop by the trapezoid rule."""
    _check_waveform(times, values)
    _finite([start, stop], "window")
    if not stop > start:
        raise ValueError(f"stop {stop!r} is not after start {start!r}")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"window {start!r} to {stop!r} lies outside the waveform ({times[0]!r} to {times[-1]!r})")
    points = [start] + [moment for moment in times if start < moment < stop] + [stop]
    samples = [_interpolate(times, values, moment) for moment in points]
    area = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(points, points[1:], samples, samples[1:]))
    return area / (stop - start)


def _interpolate(times, values, moment):
    index = min(max(bisect.bisect_right(times, moment) - 1, 0), len(times) - 2)
    fraction = (moment - times[index]) / (times[index + 1] - times[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def local_gains(controls, frequencies):
    """Slopes df/dv between adjacent points of one band."""
    if len(controls) != len(frequencies):
        raise ValueError(f"{len(controls)} control points against {len(frequencies)} frequencies")
    if len(controls) < 2:
        raise ValueError(f"{len(controls)} points given, at least 2 are needed")
    _finite(controls, "controls")
    _finite(frequencies, "frequencies")
    for index in range(1, len(controls)):
        if not controls[index] > controls[index - 1]:
            raise ValueError(f"control points do not strictly increase at point {index}")
    return [(f1 - f0) / (v1 - v0) for v0, v1, f0, f1 in zip(controls, controls[1:], frequencies, frequencies[1:])]


def gain_at(controls, frequencies, index):
    """Local gain at one point: the slope across its neighbours, or to its one neighbour at an end."""
    local_gains(controls, frequencies)
    if not 0 <= index < len(controls):
        raise ValueError(f"point {index} is outside the {len(controls)} points")
    low = max(index - 1, 0)
    high = min(index + 1, len(controls) - 1)
    return (frequencies[high] - frequencies[low]) / (controls[high] - controls[low])


def gain_ratio(gains):
    """Largest over least magnitude of the local gains."""
    if len(gains) == 0:
        raise ValueError("no gains given")
    _finite(gains, "gains")
    magnitudes = [abs(gain) for gain in gains]
    if min(magnitudes) == 0:
        raise ValueError("a local gain is zero")
    return max(magnitudes) / min(magnitudes)


def overlap_with_silent_pct(bands):
    """Least overlap of adjacent bands, where None stands for a silent band and overlaps nothing."""
    if len(bands) < 2:
        raise ValueError(f"{len(bands)} bands given, at least 2 are needed")
    overlaps = []
    for pair in zip(bands, bands[1:]):
        if pair[0] is None or pair[1] is None:
            overlaps.append(0.0)
        else:
            overlaps.append(band_overlap_pct(list(pair)))
    return min(overlaps)


def slope(times, values, start, stop):
    """Least-squares slope of values between start and stop."""
    _check_waveform(times, values)
    _finite([start, stop], "window")
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_right(times, stop)
    if last - first < 2:
        raise ValueError(f"fewer than 2 samples between {start} and {stop}")
    window = times[first:last]
    samples = values[first:last]
    mean_time = sum(window) / len(window)
    average = sum(samples) / len(samples)
    spread = sum((moment - mean_time) ** 2 for moment in window)
    return sum((moment - mean_time) * (sample - average) for moment, sample in zip(window, samples)) / spread


def held_level(times, values, start, stop, limit):
    """Mean of values between start and stop, refused when they drift by more than limit over that window.

    The drift is the least-squares slope times the window's length, so ripple about a steady level passes.
    """
    _finite([limit], "limit")
    if limit <= 0:
        raise ValueError(f"drift limit {limit!r} is not positive")
    drift = slope(times, values, start, stop) * (stop - start)
    if abs(drift) > limit:
        raise ValueError(f"the level drifts {drift:.4g} between {start:.4g} and {stop:.4g}, over the {limit:.4g} allowed")
    return mean_value(times, values, start, stop)


def divided_frequency(edges, ratio, periods):
    """Input frequency of a divider by ratio from its output edges, over at least periods whole periods."""
    _check_edges(edges, "divider")
    if ratio < 1 or periods < 1:
        raise ValueError(f"ratio {ratio!r} and periods {periods!r} must be at least 1")
    if len(edges) - 1 < periods:
        raise ValueError(f"{len(edges) - 1} divider periods found, {periods} are needed")
    return ratio * (len(edges) - 1) / (edges[-1] - edges[0])


def phase_spacings(edges, cycles=None):
    """Mean spacing in degrees from each phase's rising edge to the next phase's, and the mean period.

    edges holds one list of rising-edge times for each phase in order. Each cycle starts at an edge of the
    first phase and steps to the next phase's first edge after it, the last step back to the first phase.
    A cycle counts only when that last edge is the first phase's next edge, so phases out of order or a
    missing edge fail instead of reading as a spacing near 0 or 360 degrees. The last cycles are used.
    """
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} phases given, at least 2 are needed")
    for index, phase in enumerate(edges):
        _check_edges(phase, f"phase {index}")
    count = len(edges)
    chains = []
    for begin, following in zip(edges[0], edges[0][1:]):
        chain = [begin]
        for step in range(1, count + 1):
            phase = edges[step % count]
            position = bisect.bisect_right(phase, chain[-1])
            if position == len(phase):
                break
            chain.append(phase[position])
        if len(chain) == count + 1:
            if chain[-1] != following:
                raise ValueError(f"the phases are not in order around one cycle from {begin!r}")
            chains.append(chain)
    if cycles is not None:
        if cycles < 1:
            raise ValueError(f"cycles must be at least 1 ({cycles})")
        if len(chains) < cycles:
            raise ValueError(f"{len(chains)} complete cycles found, {cycles} are needed")
        chains = chains[-cycles:]
    if not chains:
        raise ValueError("no complete cycle through every phase")
    spacings = [0.0] * count
    for chain in chains:
        period = chain[-1] - chain[0]
        for step in range(count):
            spacings[step] += 360.0 * (chain[step + 1] - chain[step]) / period / len(chains)
    period = sum(chain[-1] - chain[0] for chain in chains) / len(chains)
    return spacings, period


def spacing_error_rms(spacings, ideal):
    """rms of (spacing - ideal) over every spacing of every sample."""
    flat = [value for sample in spacings for value in sample]
    if not flat:
        raise ValueError("no spacings given")
    _finite(flat + [ideal], "spacings")
    return math.sqrt(sum((value - ideal) ** 2 for value in flat) / len(flat))


def bin_means(times, values, start, stop, width):
    """Centres and trapezoid means of values over consecutive bins of width from start to stop."""
    _check_waveform(times, values)
    _finite([start, stop, width], "window")
    if width <= 0 or not stop > start:
        raise ValueError(f"bins of {width!r} between {start!r} and {stop!r} are empty")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"window {start!r} to {stop!r} lies outside the waveform ({times[0]!r} to {times[-1]!r})")
    count = int((stop - start) / width + 1e-9)
    centres, means = [], []
    index = bisect.bisect_right(times, start)
    for number in range(count):
        begin = start + number * width
        end = begin + width
        previous_time, previous_value = begin, _interpolate(times, values, begin)
        area = 0.0
        while index < len(times) and times[index] < end:
            if times[index] > begin:
                area += (times[index] - previous_time) * (values[index] + previous_value) / 2
                previous_time, previous_value = times[index], values[index]
            index += 1
        last = _interpolate(times, values, end)
        area += (end - previous_time) * (last + previous_value) / 2
        centres.append(begin + width / 2)
        means.append(area / width)
    return centres, means


def correction_step(times, values, start, stop, span, width=0.2e-9):
    """Signed largest change of values within span between start and stop, their drift taken out.

    The drift is the median slope between adjacent bins, so steps that take up less than half the
    window leave it alone. Returns (step, drift slope).
    """
    centres, means = bin_means(times, values, start, stop, width)
    if len(centres) < 3:
        raise ValueError(f"fewer than 3 bins of {width!r} between {start!r} and {stop!r}")
    slopes = sorted((b - a) / width for a, b in zip(means, means[1:]))
    middle = len(slopes) // 2
    drift = slopes[middle] if len(slopes) % 2 else (slopes[middle - 1] + slopes[middle]) / 2
    level = [mean - drift * (centre - centres[0]) for centre, mean in zip(centres, means)]
    reach = max(1, int(span / width + 1e-9))
    step = 0.0
    for first in range(len(level)):
        for second in range(first + 1, min(first + reach + 1, len(level))):
            change = level[second] - level[first]
            if abs(change) > abs(step):
                step = change
    return step, drift


def handover(times, values, flag, threshold, final, tolerance, stop):
    """Remainder of values from final when flag first rises through threshold, and the time from there
    until values stay within tolerance of final up to stop."""
    _check_waveform(times, values, flag)
    _finite([threshold, final, tolerance, stop], "settings")
    if tolerance <= 0:
        raise ValueError(f"tolerance {tolerance!r} is not positive")
    edges = crossings(times, flag, threshold, "rise")
    if not edges or edges[0] >= stop:
        raise ValueError("the flag never rises before the end of the window")
    moment = edges[0]
    remainder = _interpolate(times, values, moment) - final
    settled = moment
    first = bisect.bisect_right(times, moment)
    last = bisect.bisect_right(times, stop)
    for index in range(first, last):
        if abs(values[index] - final) > tolerance:
            settled = times[min(index + 1, last - 1)]
    if abs(values[last - 1] - final) > tolerance:
        raise ValueError(f"values end {values[last - 1] - final:.4g} from the final level, outside {tolerance:.4g}")
    return moment, remainder, settled - moment


def largest_departure(times, values, start, stop):
    """Signed largest departure of values from their value at start, between start and stop."""
    _check_waveform(times, values)
    _finite([start, stop], "window")
    if not stop > start or start < times[0] or stop > times[-1]:
        raise ValueError(f"window {start!r} to {stop!r} is empty or outside the waveform")
    level = _interpolate(times, values, start)
    departure = 0.0
    for index in range(bisect.bisect_right(times, start), bisect.bisect_right(times, stop)):
        if abs(values[index] - level) > abs(departure):
            departure = values[index] - level
    return departure


def cycle_counts(ring_edges, feedback_edges):
    """Ring edges in each feedback period, from one feedback edge up to the next."""
    _check_edges(ring_edges, "ring")
    _check_edges(feedback_edges, "feedback")
    if len(feedback_edges) < 2:
        raise ValueError(f"{len(feedback_edges)} feedback edges found, at least 2 are needed for a count")

    # a ring that stops early would otherwise read as a short count
    if not ring_edges[0] < feedback_edges[0] or not ring_edges[-1] > feedback_edges[-1]:
        raise ValueError(f"the ring's edges ({ring_edges[0]:.4g} to {ring_edges[-1]:.4g}) do not span the "
                         f"feedback edges ({feedback_edges[0]:.4g} to {feedback_edges[-1]:.4g})")
    return [bisect.bisect_left(ring_edges, end) - bisect.bisect_left(ring_edges, begin)
            for begin, end in zip(feedback_edges, feedback_edges[1:])]


def step_correction(times, values, reference_edges, step_index, demanded, least):
    """A control level's move after a reference step, against the line through its readings before it.

    The level is read halfway between reference edges, where the pump is idle. The line through the
    readings before the step edge is extended to the last reading, and the move is the last reading's
    departure from it. The sign is +1 when the move goes the demanded way (+1 up, -1 down), -1 when it
    goes the other way, and 0 when it is smaller than least.
    """
    _check_waveform(times, values)
    _check_edges(reference_edges, "reference")
    _finite([least], "least move")
    if demanded not in (1, -1):
        raise ValueError(f"demanded must be +1 or -1, not {demanded!r}")
    if least <= 0:
        raise ValueError(f"least move {least!r} is not positive")
    if step_index < 2:
        raise ValueError(f"the step at edge {step_index} leaves fewer than 2 readings before it")
    if step_index >= len(reference_edges) - 1:
        raise ValueError(f"no whole reference cycle after the step at edge {step_index} "
                         f"of {len(reference_edges)} edges")
    middles = [(begin + end) / 2 for begin, end in zip(reference_edges, reference_edges[1:])]
    if middles[0] < times[0] or middles[-1] > times[-1]:
        raise ValueError(f"the readings ({middles[0]:.4g} to {middles[-1]:.4g}) lie outside the waveform "
                         f"({times[0]:.4g} to {times[-1]:.4g})")
    readings = [_interpolate(times, values, moment) for moment in middles]

    # least-squares line through the readings before the step
    before_times, before = middles[:step_index], readings[:step_index]
    mean_time = sum(before_times) / step_index
    mean_level = sum(before) / step_index
    trend = slope(before_times, before, before_times[0], before_times[-1])
    move = readings[-1] - (mean_level + trend * (middles[-1] - mean_time))
    if abs(move) < least:
        return move, 0
    return move, 1 if move * demanded > 0 else -1
