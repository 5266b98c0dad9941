#!/usr/bin/env python3
"""Parameters of the port's real-number model from the block runs at one corner."""

import math
import os
import sys

from wrdata import MeasureError, read_wrdata, value_at

SOURCE_OHM = 10e3
INJECTION_BANDS = 8
REST_POINTS = 12


# Waveform helpers

def column(columns, name):
    if name not in columns:
        raise MeasureError(f"column {name} missing")
    return columns[name]


def crossing(time, signal, level, after, rising):
    """First time after `after` at which the signal crosses the level in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = signal[index - 1], signal[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:g} V after {after:g} s")


def steepest(time, signal, start, end, rising, span=20e-9):
    """Largest slope of the given sign over any span inside the window, V/s."""
    best = 0.0
    when = start
    while when + span <= end:
        slope = (value_at(time, signal, when + span) - value_at(time, signal, when)) / span
        best = max(best, slope if rising else -slope)
        when += span / 2
    if best <= 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} slope between {start:g} and {end:g} s")
    return best


def window(time, signal, start, end):
    return [(t, v) for t, v in zip(time, signal) if start <= t <= end]


# First-order edges

def lag_edge(time, signal, start, low, high, rising):
    """Dead time and time constant of a first-order edge between two levels.

    The 10 and 90 % points fix both: tau = (t90 - t10) / ln 9, and the dead
    time puts the 10 % point of 1 - exp(-(t - delay) / tau) where it was seen.
    """
    span = high - low
    first, second = (low + 0.1 * span, low + 0.9 * span) if rising else (high - 0.1 * span, high - 0.9 * span)
    t_first = crossing(time, signal, first, start, rising)
    t_second = crossing(time, signal, second, t_first, rising)
    tau = (t_second - t_first) / math.log(9.0)
    delay = t_first - start - tau * math.log(10.0 / 9.0)
    return max(delay, 0.0), tau


# Switch conductance law

def switch_law(volts, gn, vt0, body, gp, vtp, vdda):
    """Conductance of a made switch, NMOS and PMOS in triode with the gates at the rails.

    The NMOS threshold rises with its source by the body effect, vt0 + body v.
    """
    return gn * max(vdda - volts - vt0 - body * volts, 0.0) + gp * max(volts - vtp, 0.0)


def fit_threshold(gate, source, top=1.6):
    """NMOS threshold against its source voltage, vt0 + body v, from a follower sweep."""
    points = [(s, g - s) for g, s in zip(gate, source) if 0.05 <= s <= top]
    if len(points) < 5:
        raise MeasureError("too few follower points to fit the NMOS threshold")
    count = len(points)
    mean_s = sum(s for s, _ in points) / count
    mean_t = sum(v for _, v in points) / count
    slope = sum((s - mean_s) * (v - mean_t) for s, v in points) / sum((s - mean_s) ** 2 for s, _ in points)
    return mean_t - slope * mean_s, slope


def fit_switch(volts, ohms, vdda, vt0, body):
    """Least-squares fit of the switch law to measured resistances.

    For each PMOS threshold on a grid, both slopes follow from a 2 x 2 normal
    equation on the relative conductance error; the best threshold is kept.
    """
    conductance = [1.0 / r for r in ohms]
    w = [1.0 / g for g in conductance]
    a = [max(vdda - v - vt0 - body * v, 0.0) for v in volts]
    saa = sum((x * k) ** 2 for x, k in zip(a, w))
    sag = sum(x * g * k * k for x, g, k in zip(a, conductance, w))
    best = None
    steps = 120
    for j in range(steps + 1):
        vtp = 0.2 + 1.6 * j / steps
        b = [max(v - vtp, 0.0) for v in volts]
        sbb = sum((x * k) ** 2 for x, k in zip(b, w))
        sab = sum(x * y * k * k for x, y, k in zip(a, b, w))
        sbg = sum(x * g * k * k for x, g, k in zip(b, conductance, w))
        det = saa * sbb - sab * sab
        if det <= 0:
            continue
        gn = (sag * sbb - sbg * sab) / det
        gp = (sbg * saa - sag * sab) / det
        if gn <= 0 or gp <= 0:
            continue
        error = max(abs(switch_law(v, gn, vt0, body, gp, vtp, vdda) * r - 1.0) for v, r in zip(volts, ohms))
        if best is None or error < best[0]:
            best = (error, gn, gp, vtp)
    if best is None:
        raise MeasureError("the switch law fits no measured resistance")
    return best


# Two-pole loop

def loop_step(unity_hz, pole2_hz, duration, step=1e-9):
    """Unit step response of the follower: x' = wu (1 - y), y' = wp2 (x - y)."""
    unity = 2 * math.pi * unity_hz
    pole2 = 2 * math.pi * pole2_hz
    x = y = 0.0
    response = []
    t = 0.0
    while t <= duration:
        response.append((t, y))
        x += step * unity * (1.0 - y)
        y += step * pole2 * (x - y)
        t += step
    return response


def fit_loop(samples, duration):
    """Unity-gain and second-pole frequencies whose step matches the sampled one.

    samples holds (time from the step, normalised response). The search is on a
    logarithmic grid, then refined once around the best point.
    """
    def error(unity_hz, pole2_hz):
        model = loop_step(unity_hz, pole2_hz, duration, step=duration / 2000)
        times = [t for t, _ in model]
        values = [v for _, v in model]
        return max(abs(value_at(times, values, t) - v) for t, v in samples)

    best = None
    for lo_u, hi_u, lo_p, hi_p, count in [(1e5, 2e7, 1e5, 1e8, 24)]:
        for i in range(count + 1):
            unity_hz = lo_u * (hi_u / lo_u) ** (i / count)
            for j in range(count + 1):
                pole2_hz = lo_p * (hi_p / lo_p) ** (j / count)
                e = error(unity_hz, pole2_hz)
                if best is None or e < best[0]:
                    best = (e, unity_hz, pole2_hz)
    _, unity_hz, pole2_hz = best
    for factor in (1.05, 1.05, 1.01, 1.01):
        base_u, base_p = unity_hz, pole2_hz
        for i in range(-6, 7):
            for j in range(-6, 7):
                u = base_u * factor ** i
                p = base_p * factor ** j
                e = error(u, p)
                if e < best[0]:
                    best = (e, u, p)
        _, unity_hz, pole2_hz = best
    return best


# Measurements

def switch_parameters(columns, vdda):
    volts = column(columns, "v(node)")
    channel = column(columns, "r_channel")
    path = column(columns, "r_path")
    bypass = [p - c for p, c in zip(path, channel)]
    if min(channel) <= 0 or min(bypass) <= 0:
        raise MeasureError("a switch resistance is not positive")
    # The bypass has the channel's NMOS, so it shares the threshold law
    vt0, body = fit_threshold(column(columns, "v(gate)"), column(columns, "v(busf)"))
    error, gn, gp, vtp = fit_switch(volts, channel, vdda, vt0, body)
    b_error, bgn, bgp, bvtp = fit_switch(volts, bypass, vdda, vt0, body)
    return {
        "nmos_vt0": vt0, "nmos_body": body,
        "switch_gn": gn, "switch_gp": gp, "switch_vtp": vtp,
        "bypass_gn": bgn, "bypass_gp": bgp, "bypass_vtp": bvtp,
        "park_ohm": column(columns, "r_park")[0],
        "protect_ohm": column(columns, "r_protect")[0],
    }, {"switch_fit_error_pct": 100 * error, "bypass_fit_error_pct": 100 * b_error}


def wake_snap(time, padi, enable, final, high=0.4, low=0.25):
    """Level from which the output slews down after an enable, from a pad held above it.

    The slew line through the crossings of final + high and final + low is taken
    back to the enable, so the fast drop before it counts as a step.
    """
    t_high = crossing(time, padi, final + high, enable, rising=False)
    t_low = crossing(time, padi, final + low, t_high, rising=False)
    slope = (high - low) / (t_low - t_high)
    return final + high + slope * (t_high - enable)


def buffer_parameters(columns, vdda):
    time = column(columns, "time")
    inp = column(columns, "v(inp)")
    padi = column(columns, "v(padi)")

    # Offset at 0.7 V, settled before the small step
    offset = value_at(time, padi, 17.9e-6) - value_at(time, inp, 17.9e-6)

    # Slew: the steepest 20 ns of each 0.5 V step
    slew_down = steepest(time, padi, 2.0e-6, 10.0e-6, rising=False)
    slew_up = steepest(time, padi, 10.0e-6, 18.0e-6, rising=True)

    # Loop from the 10 mV step at 18 us
    start = 18.005e-6
    initial = value_at(time, padi, start)
    final = value_at(time, padi, 21.9e-6)
    if abs(final - initial) < 5e-3:
        raise MeasureError(f"the small step moved the output by {1e3 * (final - initial):.2f} mV only")
    duration = 2.0e-6
    grid = [start + duration * k / 200 for k in range(200)]
    samples = [(t - start, (value_at(time, padi, t) - initial) / (final - initial)) for t in grid]
    loop_error, unity_hz, pole2_hz = fit_loop(samples, duration)

    # Output range
    # The floor must have been reached to within 10 mV a microsecond, which a slow
    # buffer may not do in time.
    out_min = value_at(time, padi, 59.9e-6)
    if abs(out_min - value_at(time, padi, 58.9e-6)) > 10e-3:
        raise MeasureError(f"the output is still moving at its floor, {out_min:.4f} V at 59.9 us")

    # STAGE1 while reading, and how it follows a pad forced while the buffer is off
    stage = column(columns, "v(xbuf.stage1)")
    stage_on = value_at(time, stage, 17.9e-6)
    before_high = value_at(time, padi, 21.95e-6)
    forced_high = value_at(time, padi, 26.95e-6)
    share = float_share(time, padi, stage, 21.95e-6, 26.95e-6)

    # The wake against that law, as a fit figure
    # The wake pulls the output back to where the forced pad left STAGE1, and the
    # first stage slews on from there.
    snap = wake_snap(time, padi, 27.005e-6, value_at(time, inp, 34.9e-6))
    if not before_high - 0.05 < snap < forced_high:
        raise MeasureError(f"the wake from {forced_high:.3f} V starts its slew at {snap:.3f} V, "
                           f"outside the levels before the disable and at the enable")
    high_miss = before_high + (1 - share) * (forced_high - before_high) - snap

    # The bypass's gate holds STAGE1 at VSS, so the next wake lifts the output at
    # the rate at which M7 charges the pad, while the first stage slews it back.
    held_from = value_at(time, stage, 60.05e-6)
    if held_from < 0.5:
        raise MeasureError(f"STAGE1 sits at {held_from:.3f} V before the hold")
    _, hold_tau = lag_edge(time, stage, 60.1e-6, 0.0, held_from, rising=False)
    if abs(value_at(time, stage, 94.95e-6)) > 0.05:
        raise MeasureError(f"the hold leaves STAGE1 at {value_at(time, stage, 94.95e-6):.3f} V")
    pull_up = steepest(time, padi, 95.0e-6, 95.6e-6, rising=True)

    return {
        "buffer_offset": offset,
        "buffer_slew_up": slew_up,
        "buffer_slew_down": slew_down,
        "buffer_unity_hz": unity_hz,
        "buffer_pole2_hz": pole2_hz,
        "buffer_out_min": out_min,
        "buffer_stage_on": stage_on,
        "buffer_float_share": share,
        "buffer_hold_tau": hold_tau,
        "buffer_pull_up": pull_up,
    }, {"loop_fit_error_pct": 100 * loop_error, "wake_high_miss_mv": 1e3 * high_miss}


def float_share(time, padi, stage, before, forced):
    """STAGE1's move over PADI's while the buffer is off and the pad is forced.

    M6's source is open, so STAGE1 floats on Cc and follows the pad by Cc's share
    of its capacitance.
    """
    lift = value_at(time, padi, forced) - value_at(time, padi, before)
    if lift < 1.0:
        raise MeasureError(f"the forced pad moved PADI by {lift:.3f} V only")
    share = (value_at(time, stage, forced) - value_at(time, stage, before)) / lift
    if not 0.5 < share < 1.2:
        raise MeasureError(f"STAGE1 followed the forced pad by {share:.3f} of its move")
    return share


def rest_parameters(columns, vdda):
    """STAGE1 of a buffer long off, at each of the pad's points from VSS to VDDA.

    The record is a sweep of the pad over REST_POINTS equal steps with BUS parked.
    """
    points = column(columns, "v(point)")
    padi = column(columns, "v(padi)")
    stage = column(columns, "v(xbuf.stage1)")
    if len(points) != REST_POINTS:
        raise MeasureError(f"the rest sweep has {len(points)} points, expected {REST_POINTS}")
    found = {}
    for index, (point, volts, level) in enumerate(zip(points, padi, stage)):
        expected = vdda * index / (REST_POINTS - 1)
        if abs(point - index) > 1e-6 or abs(volts - expected) > 1e-3:
            raise MeasureError(f"point {index} of the rest sweep has the pad at {volts:.4f} V, "
                               f"expected {expected:.4f} V")
        if not -0.5 < level < vdda + 0.5:
            raise MeasureError(f"STAGE1 rests at {level:.3f} V with the pad at {volts:.3f} V")
        found[f"buffer_rest_{index}"] = level
    return found, {}


def gate_parameters(columns, vdda, vccd):
    time = column(columns, "time")
    sel = column(columns, "v(sel1)")
    node_in = column(columns, "v(in1)")
    on = column(columns, "v(xdut.on1)")
    onb = column(columns, "v(xdut.on1b)")
    open_phase = column(columns, "v(xdut.open1)")
    bus = column(columns, "v(xdut.bus)")

    close = crossing(time, sel, 0.5 * vccd, 1.0e-6, rising=True)
    release = crossing(time, sel, 0.5 * vccd, close, rising=False)

    on_close_delay, on_close_tau = lag_edge(time, on, close, 0.0, vdda, rising=True)
    onb_close_delay, onb_close_tau = lag_edge(time, onb, close, 0.0, vdda, rising=False)
    open_fall_delay = crossing(time, open_phase, 0.5 * vdda, close - 1e-9, rising=False) - close
    on_open_delay, on_open_tau = lag_edge(time, on, release, 0.0, vdda, rising=False)
    onb_open_delay, onb_open_tau = lag_edge(time, onb, release, 0.0, vdda, rising=True)
    open_rise_delay = crossing(time, open_phase, 0.5 * vdda, release, rising=True) - release

    # BUS charge as the channel closes onto the parked BUS
    # The input sits behind its 10 kohm, so the charge it lends is the integral of
    # its dip, up to the point where the PMOS gate starts to move.
    node_volts = value_at(time, node_in, close - 10e-9)
    bus_before = value_at(time, bus, close - 10e-9)
    charge_end = close + onb_close_delay
    points = window(time, node_in, close, charge_end)
    charge = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        charge += 0.5 * ((node_volts - v0) + (node_volts - v1)) / SOURCE_OHM * (t1 - t0)
    if node_volts - bus_before < 0.1 or charge <= 0:
        raise MeasureError("no BUS charge seen as the channel closed")
    bus_farad = charge / (node_volts - bus_before)

    # Injection of each channel as it closes, at three input levels
    injection = {}
    explained = []
    for level, channel, after in [("low", 0, 10.0e-6), ("mid", 1, 1.0e-6), ("high", 2, 5.5e-6)]:
        edge = crossing(time, column(columns, f"v(sel{channel})"), 0.5 * vccd, after, rising=True)
        found, share = injection_bands(time, column(columns, f"v(in{channel})"),
                                       column(columns, f"v(xdut.on{channel}b)"), edge,
                                       edge + onb_close_delay - 0.1e-6, edge + 3.5e-6, vdda)
        injection[f"inject_{level}_v"] = found.pop("volts")
        injection.update({f"inject_{level}_{name}": value for name, value in found.items()})
        explained.append(share)

    return {
        "bus_farad": bus_farad,
        "on_close_delay": on_close_delay, "on_close_tau": on_close_tau,
        "onb_close_delay": onb_close_delay, "onb_close_tau": onb_close_tau,
        "open_fall_delay": open_fall_delay,
        "on_open_delay": on_open_delay, "on_open_tau": on_open_tau,
        "onb_open_delay": onb_open_delay, "onb_open_tau": onb_open_tau,
        "open_rise_delay": open_rise_delay,
        **injection,
    }, {"injection_explained_pct": min(explained)}


def injection_bands(time, node_in, onb, edge, start, end, vdda, step=10e-9):
    """Capacitance C(ONB) of the charge that a closing channel puts on its input.

    The input's time constant is tens of ns, so its deviation from the source
    is 10 kohm times the current that the channel injects. That current is
    C(ONB) dONB/dt, where C is the slope of the charge held on the input side
    against the gate line (PMOS gate, well and their junctions). It is fitted
    in bands of ONB, and the share of the deviation that the fit explains is
    returned with it.
    """
    node_volts = value_at(time, node_in, edge - 10e-9)
    grid = [start + k * step for k in range(int((end - start) / step))]
    if len(grid) < 10:
        raise MeasureError("too few points in the injection window")
    current = [(value_at(time, node_in, t) - node_volts) / SOURCE_OHM for t in grid]
    level = [value_at(time, onb, t) for t in grid]
    rate = [(value_at(time, onb, t + step / 2) - value_at(time, onb, t - step / 2)) / step for t in grid]

    found = {"volts": node_volts}
    residual = total = sum(i * i for i in current)
    for band in range(INJECTION_BANDS):
        low = vdda * band / INJECTION_BANDS
        high = vdda * (band + 1) / INJECTION_BANDS
        chosen = [(i, r) for i, g, r in zip(current, level, rate)
                  if low <= g < high or (band == INJECTION_BANDS - 1 and g >= high)
                  or (band == 0 and g < low)]
        srr = sum(r * r for _, r in chosen)
        farad = sum(i * r for i, r in chosen) / srr if srr > 0 else 0.0
        residual -= sum(i * i - (i - farad * r) ** 2 for i, r in chosen)
        found[f"farad_{band}"] = farad
    return found, 100.0 * (1.0 - residual / total) if total > 0 else 0.0


def trim_parameters(columns, vdda):
    """Trim step, the slope of a line through the offsets at each code, in mV per code.

    The record holds one operating point a code. Its sign, MSB and LSB lines are
    checked against the code, so that a deck that maps the code to the wrong
    bits cannot pass. The line's worst miss is returned in steps.
    """
    codes = column(columns, "v(code)")
    inp = column(columns, "v(inp)")
    padi = column(columns, "v(padi)")
    vbp = column(columns, "v(vbp)")
    lines = [column(columns, f"v({name})") for name in ("t6", "t5", "t0")]

    points = []
    for index, code in enumerate(codes):
        number = round(code)
        if abs(code - number) > 1e-6 or abs(number) > 63:
            raise MeasureError(f"code {code:g} is no trim code")
        magnitude = abs(number)
        expected = (number < 0, magnitude >= 32, magnitude % 2 == 1)
        seen = tuple(line[index] > 0.5 * vdda for line in lines)
        if seen != expected:
            raise MeasureError(f"the trim lines at code {number} are not its sign and magnitude")
        offset = padi[index] - inp[index]
        if vdda - vbp[index] < 0.5 or abs(offset) > 0.1:
            raise MeasureError(f"the buffer is not biased at code {number}")
        points.append((number, offset))

    numbers = [n for n, _ in points]
    if 0 not in numbers or sum(n > 0 for n in numbers) < 2 or sum(n < 0 for n in numbers) < 2:
        raise MeasureError("the trim record needs code 0 and two codes of each sign")
    count = len(points)
    mean_code = sum(numbers) / count
    mean_offset = sum(v for _, v in points) / count
    spread = sum((n - mean_code) ** 2 for n in numbers)
    step = sum((n - mean_code) * (v - mean_offset) for n, v in points) / spread
    if abs(step) < 1e-6:
        raise MeasureError(f"the trim moves the offset by only {1e3 * step:.3g} mV a code")
    intercept = mean_offset - step * mean_code
    miss = max(abs(v - intercept - step * n) for n, v in points) / abs(step)
    return {"trim_step_mv": 1e3 * step}, {"trim_line_error_steps": miss}


# Bus B

def busb_law_parameters(columns, vdda, vt0, body, protect_ohm):
    """Switch laws of bus B's channel and path switch, and the park, from the DC sweep.

    Two made channels in series carry twice one channel's resistance. The path
    switch is what the channel and PADS's protection leave of the path, and the
    park what the path switch and the protection leave at 0.1 V.
    """
    volts = column(columns, "v(node)")
    channel = [0.5 * r for r in column(columns, "r_pair")]
    total = column(columns, "r_total")
    path = [r - c - protect_ohm for r, c in zip(total, channel)]
    if min(channel) <= 0 or min(path) <= 0:
        raise MeasureError("a bus B switch resistance is not positive")
    error, gn, gp, vtp = fit_switch(volts, channel, vdda, vt0, body)
    path_error, path_gn, path_gp, path_vtp = fit_switch(volts, path, vdda, vt0, body)
    park = column(columns, "r_park_path")[0] - protect_ohm \
        - 1.0 / switch_law(0.1, path_gn, vt0, body, path_gp, path_vtp, vdda)
    if park <= 0:
        raise MeasureError(f"the park of BUSB comes out at {park:.1f} ohm")
    return {
        "busb_switch_gn": gn, "busb_switch_gp": gp, "busb_switch_vtp": vtp,
        "busb_path_gn": path_gn, "busb_path_gp": path_gp, "busb_path_vtp": path_vtp,
        "busb_park_ohm": park,
    }, {"busb_switch_fit_error_pct": 100 * error, "busb_path_fit_error_pct": 100 * path_error}


def busb_farad(columns, series_ohm):
    """Capacitance behind the path switch, from PADS's admittance with BUSB parked.

    The protection and the path switch are taken off the impedance first, so
    that what is left is the park in parallel with the capacitance.
    """
    hertz = column(columns, "frequency")
    real = column(columns, "y_real")
    imag = column(columns, "y_imag")
    found = []
    for frequency, conductance, susceptance in zip(hertz, real, imag):
        inner = 1.0 / (1.0 / complex(conductance, susceptance) - series_ohm)
        found.append(inner.imag / (2 * math.pi * frequency))
    if min(found) <= 0:
        raise MeasureError("PADS shows no capacitance behind its path switch")
    if max(found) > 1.2 * min(found):
        raise MeasureError(f"BUSB's capacitance moves with frequency, {min(found):.3g} to {max(found):.3g} F")
    return sum(found) / len(found)


def lag_through(start, first, second, rising, vdda):
    """Delay and time constant of a lag that passes two (time, volts) points.

    A rising line is vdda (1 - exp(-(t - delay) / tau)) and a falling one
    vdda exp(-(t - delay) / tau), both from the edge at `start`.
    """
    (t1, v1), (t2, v2) = first, second
    if rising:
        a, b = math.log(vdda / (vdda - v1)), math.log(vdda / (vdda - v2))
    else:
        a, b = math.log(vdda / v1), math.log(vdda / v2)
    tau = (t2 - t1) / (b - a)
    if tau <= 0:
        raise MeasureError("a gate line passes its levels in the wrong order")
    return max(t1 - start - tau * a, 0.0), tau


def line_through_switch(time, current, start, end, gate, levels, rising, vdda):
    """Delay and time constant of a gate line, read from its switch's current.

    `gate` turns one sample's current into the line's voltage by the switch law,
    and the line's crossings of the two levels (fractions of VDDA) fix the lag.
    """
    times, line = [], []
    for when, amps in zip(time, current):
        if start <= when <= end:
            times.append(when)
            line.append(gate(amps))
    if len(times) < 10:
        raise MeasureError(f"too few points between {start:g} and {end:g} s")
    points = []
    for level in levels:
        volts = level * vdda
        points.append((crossing(times, line, volts, start, rising), volts))
    return lag_through(start, points[0], points[1], rising, vdda)


def busb_gate_parameters(columns, vdda, vccd, laws, vt0, body, protect_ohm):
    """Bus B's gate lines and open phases, from its switches' currents at 0.3 V and VDDA - 0.3 V.

    At 0.3 V only the NMOS conducts and at VDDA - 0.3 V only the PMOS, so the
    current through the one switch that moves gives ON or ONB by the switch law,
    with the other switch and the protection in series at their DC resistance.
    The open phases turn the park, whose current PADS supplies.
    """
    time = column(columns, "time")
    select = column(columns, "v(selb0)")
    path_request = column(columns, "v(pathb)")
    low = column(columns, "in_low")
    high = column(columns, "in_high")
    pads_low = column(columns, "pads_low")

    def law(name, volts):
        return switch_law(volts, laws[f"busb_{name}_gn"], vt0, body, laws[f"busb_{name}_gp"],
                          laws[f"busb_{name}_vtp"], vdda)

    low_in, low_pads, drop = 0.3, 0.25, 0.05
    high_in, high_pads = vdda - 0.3, vdda - 0.35

    # The switch whose line moves, between its two terminals, as a conductance
    def channel_gate(amps, volts_in, volts_pads, nmos):
        busb = volts_pads + amps * (1.0 / law("path", volts_pads) + protect_ohm)
        conductance = amps / max(volts_in - busb, 1e-6)
        if nmos:
            return busb + vt0 + body * busb + conductance / laws["busb_switch_gn"]
        return volts_in - laws["busb_switch_vtp"] - conductance / laws["busb_switch_gp"]

    def path_gate(amps, volts_in, volts_pads, nmos):
        busb = volts_in - amps / law("switch", volts_in)
        padsi = volts_pads + amps * protect_ohm
        conductance = amps / max(busb - padsi, 1e-6)
        if nmos:
            return padsi + vt0 + body * padsi + conductance / laws["busb_path_gn"]
        return busb - laws["busb_path_vtp"] - conductance / laws["busb_path_gp"]

    close = crossing(time, select, 0.5 * vccd, 1e-6, rising=True)
    release = crossing(time, select, 0.5 * vccd, close, rising=False)
    path_open = crossing(time, path_request, 0.5 * vccd, close, rising=False)
    path_close = crossing(time, path_request, 0.5 * vccd, path_open, rising=True)
    if not close < path_open < path_close < release:
        raise MeasureError("bus B's requests are not in the order of the record")
    if max(value_at(time, low, path_open - 1e-6), value_at(time, high, path_open - 1e-6)) < 0.2 * drop / 10e3:
        raise MeasureError("bus B's channel carries no current once made")

    edges = {}
    for prefix, gate, at_close, at_open, close_end, open_end in [
            ("busb_", channel_gate, close, release, path_open, time[-1]),
            ("busb_path_", path_gate, path_close, path_open, release, path_close)]:
        def nmos_line(amps):
            return gate(amps, low_in, low_pads, True)

        def pmos_line(amps):
            return gate(amps, high_in, high_pads, False)

        edges[f"{prefix}on_close_delay"], edges[f"{prefix}on_close_tau"] = line_through_switch(
            time, low, at_close, close_end, nmos_line, (0.5, 0.8), True, vdda)
        edges[f"{prefix}onb_close_delay"], edges[f"{prefix}onb_close_tau"] = line_through_switch(
            time, high, at_close, close_end, pmos_line, (0.5, 0.2), False, vdda)
        edges[f"{prefix}on_open_delay"], edges[f"{prefix}on_open_tau"] = line_through_switch(
            time, low, at_open, open_end, nmos_line, (0.8, 0.5), False, vdda)
        edges[f"{prefix}onb_open_delay"], edges[f"{prefix}onb_open_tau"] = line_through_switch(
            time, high, at_open, open_end, pmos_line, (0.2, 0.5), True, vdda)

    # Open phases: the park lets go of PADS as the channel closes and takes it
    # again as it opens
    park = -value_at(time, pads_low, close - 10e-9)
    park_again = -value_at(time, pads_low, time[-1])
    if park < 0.2 * low_pads / 10e3 or park_again < 0.5 * park:
        raise MeasureError(f"the park draws {1e6 * park:.2f} and {1e6 * park_again:.2f} uA from PADS at 0.25 V")
    edges["busb_open_fall_delay"] = crossing(time, pads_low, -0.5 * park, close - 1e-9, rising=True) - close
    edges["busb_open_rise_delay"] = crossing(time, pads_low, -0.5 * park_again, release, rising=False) - release
    return edges, {}


def write_parameters(path, parameters, corner):
    with open(path, "w") as handle:
        handle.write(f"# bectap model parameters at {corner}, written by benches/model_params.py\n")
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise MeasureError(f"parameter {name} is not finite")
            handle.write(f"{name} {value:.9g}\n")


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: model_params.py RUN_FOLDER PARAMETER_FILE")
    folder, out = arguments
    vdda = float(os.environ["SIGNOFF_VDD"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")

    parameters = {"vdda": vdda, "vccd": vccd}
    quality = {}
    for measure, name in [(switch_parameters, "switch.dat"), (buffer_parameters, "buffer.dat"),
                          (rest_parameters, "rest.dat"), (trim_parameters, "trim.dat")]:
        found, fit = measure(read_wrdata(os.path.join(folder, name)), vdda)
        parameters.update(found)
        quality.update(fit)
    found, fit = gate_parameters(read_wrdata(os.path.join(folder, "gates.dat")), vdda, vccd)
    parameters.update(found)
    quality.update(fit)

    # Bus B, through the laws and the protection found above
    vt0, body, protect = parameters["nmos_vt0"], parameters["nmos_body"], parameters["protect_ohm"]
    laws, fit = busb_law_parameters(read_wrdata(os.path.join(folder, "busb_law.dat")), vdda, vt0, body, protect)
    parameters.update(laws)
    quality.update(fit)
    series = protect + 1.0 / switch_law(0.1, laws["busb_path_gn"], vt0, body, laws["busb_path_gp"],
                                        laws["busb_path_vtp"], vdda)
    parameters["busb_farad"] = busb_farad(read_wrdata(os.path.join(folder, "busb_ac.dat")), series)
    found, fit = busb_gate_parameters(read_wrdata(os.path.join(folder, "busb.dat")), vdda, vccd, laws,
                                      vt0, body, protect)
    parameters.update(found)
    quality.update(fit)

    write_parameters(out, parameters, corner)
    for name, value in parameters.items():
        print(f"model parameter {name} = {value:.6g}")
    for name, value in quality.items():
        print(f"model fit {name} = {value:.3g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
