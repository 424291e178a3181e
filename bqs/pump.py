"""Figures of the refbuf, pfd, chargepump and loopfilter benches, read from their ngspice logs."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from bqs import measure, netlist

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PERIOD = 8e-9
LOCKED_LEAD = 0.8e-9
WINDOW_EDGE = 0.30            # vtune window, this far from either rail, V
CASES = ("rest", "rel", "high", "low", "mid")
STOPPED = ("high", "low", "mid")
CASE_WAVES = (["v(vdd)", "v(div_case)", "v(en_seq)", "v(en_rest)", "v(vtune_held)"]
              + [wave for case in CASES for wave in [f"v({signal}_{case})" for signal in ("ref", "up", "dn", "refloss",
                                                                                          "vtune")]
                 + [f"v(x{case}.cp)", f"v(x{case}.xlf.n1)"]]
              + ["v(div_both)", "v(ref_both)", "v(up_both)", "v(dn_both)", "v(refloss_both)", "v(vtune_both)"])
FILTER = Path(__file__).resolve().parent.parent / "blocks" / "loopfilter.sp"
CMIM_DENSITY = 1.5e-3         # F/m2 at typical; only the filter's capacitor ratios are used
DRIFT_FIT = 10e-9             # the stopped cases' drift is read over the record's last 10 ns
GUARD_EDGES = 3               # the guard holds both outputs low from this divider edge without a reference edge
GUARD_DELAY = 1e-9            # from that edge to both outputs low
DN_HELD_FROM = 10e-9          # the bench holds DN high on a pump and filter of their own from here


class MeasureError(ValueError):
    pass


def figures(text, bench):
    """NAME VALUE pairs from the bench's 'BENCH figure NAME VALUE' lines. A line without a number fails."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} figure "):
            continue
        fields = line.split()
        if len(fields) != 4 or not re.fullmatch(NUMBER, fields[3]):
            raise MeasureError(f"unreadable figure line: {line!r}")
        found[fields[2]] = float(fields[3])
    return found


def need(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return [found[name] for name in names]


# PFD
def pfd(found):
    names = [f"{edge}_{when}" for when in ("zero", "lead", "lag")
             for edge in ("up_rise", "up_fall", "dn_rise", "dn_fall")]
    need(found, names + ["upb_fall_zero", "dnb_fall_zero", "up_max_disabled", "dn_max_disabled", "half_v"])
    width = {f"{signal}_{when}": found[f"{signal}_fall_{when}"] - found[f"{signal}_rise_{when}"]
             for signal in ("up", "dn") for when in ("zero", "lead", "lag")}
    if min(width.values()) <= 0:
        raise MeasureError("a pulse ends before it starts")
    both = min(found["up_fall_zero"], found["dn_fall_zero"]) - max(found["up_rise_zero"], found["dn_rise_zero"])
    return {
        "reset_ps": both * 1e12,
        "up_zero_ps": width["up_zero"] * 1e12,
        "dn_zero_ps": width["dn_zero"] * 1e12,
        "skew_ps": (width["dn_zero"] - width["up_zero"]) * 1e12,
        "up_lead100_ps": width["up_lead"] * 1e12,
        "dn_lead100_ps": width["dn_lead"] * 1e12,
        "up_lag100_ps": width["up_lag"] * 1e12,
        "dn_lag100_ps": width["dn_lag"] * 1e12,
        "upb_lag_ps": (found["upb_fall_zero"] - found["up_rise_zero"]) * 1e12,
        "dnb_lag_ps": (found["dnb_fall_zero"] - found["dn_rise_zero"]) * 1e12,
        "disabled_max_mv": max(found["up_max_disabled"], found["dn_max_disabled"]) * 1e3,
    }


def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop, with the crossings interpolated."""
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    above = np.interp(grid, t, v) - level
    left, right, step = above[:-1], above[1:], np.diff(grid)
    both = (left >= 0) & (right >= 0)
    crossing = (left >= 0) != (right >= 0)
    share = np.where(crossing, np.maximum(left, right) / np.where(crossing, np.abs(right - left), 1), 0)
    return float(np.sum(step * both) + np.sum(step * share))


def first_period(t, vdd, enable, ref, div, up, dn, lead_limit=2 * LOCKED_LEAD):
    """UP and DN high time in the first period after the PFD's enable rises, from arrays over time t.

    The first period runs from the release to half a period after the first reference edge that follows it.
    A width over lead_limit, or UP or DN above a tenth of vdd before that edge, fails; lead_limit None reads the
    figures without judging them.
    """
    half = vdd / 2
    if not half > 0.3:
        raise MeasureError(f"supply of {vdd:.3f} V in the release record")
    rises = measure.edge_times(t, enable, half)
    if rises.size != 1:
        raise MeasureError(f"{rises.size} rising edges of en in the release record, need 1")
    released = rises[0]
    ref_edges = measure.edge_times(t, ref, half)
    ref_edges = ref_edges[ref_edges > released]
    if ref_edges.size == 0:
        raise MeasureError("no reference edge after the release")
    end = ref_edges[0] + PERIOD / 2
    div_edges = measure.edge_times(t, div, half)
    div_edges = div_edges[(div_edges > ref_edges[0] - PERIOD / 2) & (div_edges < end)]
    if div_edges.size == 0:
        raise MeasureError("no divider edge in the first period after the release")
    if end > t[-1]:
        raise MeasureError(f"the record ends at {t[-1]:.3e} s, before the first period does at {end:.3e} s")
    waiting = (t >= released) & (t <= ref_edges[0])
    values = {
        "release_up_ps": high_time(t, up, half, released, end) * 1e12,
        "release_dn_ps": high_time(t, dn, half, released, end) * 1e12,
        "release_lead_ps": (div_edges[0] - ref_edges[0]) * 1e12,
        "release_to_ref_ns": (ref_edges[0] - released) * 1e9,
        "release_ref_v": float(np.interp(released, t, ref)),
        "release_up_max_mv": float(np.max(up[waiting])) * 1e3,
        "release_dn_max_mv": float(np.max(dn[waiting])) * 1e3,
    }
    if lead_limit is not None:
        check_first_period(values, lead_limit, vdd)
    return values


def check_first_period(values, lead_limit, vdd):
    if max(values["release_up_ps"], values["release_dn_ps"]) > lead_limit * 1e12:
        raise MeasureError(f"first period after the release: UP {values['release_up_ps']:.0f} ps, DN "
                           f"{values['release_dn_ps']:.0f} ps, over {lead_limit * 1e12:.0f} ps")
    highest = max(values["release_up_max_mv"], values["release_dn_max_mv"])
    if highest > 0.1 * vdd * 1e3:
        raise MeasureError(f"UP or DN rose to {highest:.0f} mV between the release and the first reference edge")


def period_widths(t, vdd, div, up, dn):
    """(divider edge, UP high time, DN high time) in s for each whole period centred on a divider edge."""
    edges = measure.edge_times(t, div, vdd / 2)
    edges = edges[(edges - PERIOD / 2 >= t[0]) & (edges + PERIOD / 2 <= t[-1])]
    if edges.size == 0:
        raise MeasureError("no whole divider period in the record")
    return [(edge, high_time(t, up, vdd / 2, edge - PERIOD / 2, edge + PERIOD / 2),
             high_time(t, dn, vdd / 2, edge - PERIOD / 2, edge + PERIOD / 2)) for edge in edges]


def last_high(t, vdd, *waves):
    """Last time that any of the waves is above vdd/2, or None when none ever is."""
    above = np.zeros(t.size, dtype=bool)
    for wave in waves:
        above |= wave > vdd / 2
    if not above.any():
        return None
    index = int(np.flatnonzero(above)[-1])
    return float(t[min(index + 1, t.size - 1)])


def window_leave(t, vtune, vdd, start, edge=WINDOW_EDGE):
    """Time from start at which vtune leaves the window, or None when it stays inside over the record."""
    outside = np.flatnonzero((t >= start) & ((vtune < edge) | (vtune > vdd - edge)))
    return float(t[outside[0]]) - start if outside.size else None


def filter_capacitors(text):
    """Capacitors of the loopfilter subcircuit as {node: [(kind, value)]}, kind 'cmim' with (w, l) in m or 'c' in F,
    the other terminal being vss."""
    try:
        cell = netlist.read_subcircuits(text)["loopfilter"]
    except KeyError:
        raise MeasureError("no loopfilter subcircuit") from None
    except netlist.NetlistError as error:
        raise MeasureError(f"loop filter netlist: {error}") from None
    found = {}
    for line in cell.lines:
        tokens = line.split()
        if tokens[0].startswith("x"):
            instance = netlist.parse_instance(line)
            if instance.model != "cap_cmim":
                continue
            try:
                nodes, value = instance.nodes, (netlist.value(instance.parameters["w"]),
                                                netlist.value(instance.parameters["l"]))
            except (KeyError, netlist.NetlistError) as error:
                raise MeasureError(f"filter capacitor {instance.name}: {error}") from None
            kind = "cmim"
        elif tokens[0].startswith("c") and len(tokens) >= 4:
            try:
                nodes, value, kind = tokens[1:3], netlist.value(tokens[3]), "c"
            except netlist.NetlistError as error:
                raise MeasureError(f"filter capacitor {tokens[0]}: {error}") from None
        else:
            continue
        if nodes[1] != "vss":
            raise MeasureError(f"filter capacitor {tokens[0]} is not to vss")
        found.setdefault(nodes[0], []).append((kind, value))
    if set(found) != {"n1", "in", "vtune"}:
        raise MeasureError(f"filter capacitors on {sorted(found)}, expected n1, in and vtune")
    return found


def filter_weights(text):
    """Capacitance share of the loop filter's nodes n1, in and vtune, the MIM capacitors by area."""
    found = {node: sum(value[0] * value[1] * CMIM_DENSITY if kind == "cmim" else value for kind, value in parts)
             for node, parts in filter_capacitors(text).items()}
    total = sum(found.values())
    return {node: value / total for node, value in found.items()}


def stored_level(weights, n1, cp, vtune):
    """The level that the filter's nodes settle to with no pump current: their charge over their capacitance."""
    return weights["n1"] * n1 + weights["in"] * cp + weights["vtune"] * vtune


def drift_leave(t, level, vdd, start, edge=WINDOW_EDGE, fit=DRIFT_FIT):
    """(slope in V/s, time from start at which the filter's stored level leaves the window) from the level's slope
    over the record's last fit seconds; inf when it drifts less than 1 uV/us."""
    tail = t >= t[-1] - fit
    slope = float(np.polyfit(t[tail], level[tail], 1)[0])
    low, high = edge, vdd - edge
    crossed = window_leave(t, level, vdd, start, edge)
    if crossed is not None:
        return slope, crossed
    if abs(slope) < 1.0:
        return slope, math.inf
    room = (low - level[-1]) if slope < 0 else (high - level[-1])
    return slope, float(t[-1] + room / slope) - start


def stopped(t, vdd, ref, div, up, dn, refloss, vtune, level):
    """The guard's figures for a reference that stops with the divider running: the divider edge without a reference
    edge (one more than half a period after the last) from which both outputs stay low, the edge at which refloss
    rises, and when vtune leaves the window (read where it does, otherwise from the filter's stored level and its
    drift)."""
    half = vdd / 2
    ref_edges = measure.edge_times(t, ref, half)
    if ref_edges.size == 0:
        raise MeasureError("no reference edge in the stopped case")
    last_ref = ref_edges[-1]
    div_edges = measure.edge_times(t, div, half)
    after = div_edges[div_edges > last_ref + PERIOD / 2]
    quiet = last_high(t, vdd, up, dn)
    quiet = last_ref if quiet is None or quiet < last_ref else quiet
    held_edge = int(np.searchsorted(after, quiet))
    flagged = measure.edge_times(t, refloss, half)
    values = {
        "edges_after": int(after.size),
        "held_edge": held_edge,
        "held_after_edge_ps": (quiet - after[held_edge - 1]) * 1e12 if held_edge else 0.0,
        "high_at_end": int(up[-1] > half or dn[-1] > half),
        "stop_up_ps": high_time(t, up, half, last_ref + PERIOD / 2, t[-1]) * 1e12,
        "stop_dn_ps": high_time(t, dn, half, last_ref + PERIOD / 2, t[-1]) * 1e12,
        "refloss_end_v": float(refloss[-1]),
        "refloss_after_edge": int(np.searchsorted(after, flagged[-1])) if flagged.size else 0,
        "vtune_move_mv": float(vtune[-1] - vtune[t >= last_ref][0]) * 1e3,
        "level_move_mv": float(level[-1] - level[t >= last_ref][0]) * 1e3,
    }
    outside = (t >= last_ref) & ((vtune < WINDOW_EDGE) | (vtune > vdd - WINDOW_EDGE))
    values["vtune_out_ns"] = (float(t[np.argmax(outside)]) - last_ref if outside.any() else math.inf) * 1e9
    values["vtune_out_for_ns"] = high_time(t, outside.astype(float), 0.5, last_ref, t[-1]) * 1e9
    slope, leave = drift_leave(t, level, vdd, last_ref)
    values["drift_mv_per_us"] = slope * 1e-3
    values["level_leave_us"] = leave * 1e6
    return values


def check_stopped(values, name, vdd):
    if values["edges_after"] < GUARD_EDGES + 1:
        raise MeasureError(f"{name}: {values['edges_after']} divider edges without a reference edge, need "
                           f"{GUARD_EDGES + 1}")
    if (values["high_at_end"] or values["held_edge"] > GUARD_EDGES
            or values["held_after_edge_ps"] > GUARD_DELAY * 1e12):
        raise MeasureError(f"{name}: UP or DN high until {values['held_after_edge_ps']:.0f} ps after divider edge "
                           f"{values['held_edge']} without a reference edge"
                           f"{' and at the end' if values['high_at_end'] else ''}, against edge {GUARD_EDGES} and "
                           f"{GUARD_DELAY * 1e12:.0f} ps")
    if values["refloss_end_v"] < vdd / 2 or not 0 < values["refloss_after_edge"] <= GUARD_EDGES:
        raise MeasureError(f"{name}: refloss {values['refloss_end_v']:.2f} V at the end, risen at divider edge "
                           f"{values['refloss_after_edge']} without a reference edge")


def cases(data):
    """Figures of the pfd bench's cases behind refbuf, each judged after all are read, and every period's widths
    as lines."""
    t = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    values, lines = {}, []
    for case in CASES:
        for edge, up, dn in period_widths(t, vdd, data["v(div_case)"], data[f"v(up_{case})"], data[f"v(dn_{case})"]):
            lines.append(f"pfd period {case} {edge * 1e9:.3f} ns UP {up * 1e12:.1f} ps DN {dn * 1e12:.1f} ps")
    for edge, up, dn in period_widths(t, vdd, data["v(div_both)"], data["v(up_both)"], data["v(dn_both)"]):
        lines.append(f"pfd period both {edge * 1e9:.3f} ns UP {up * 1e12:.1f} ps DN {dn * 1e12:.1f} ps")

    # rest: no reference edge at all
    rest = {"rest_up_ps": high_time(t, data["v(up_rest)"], vdd / 2, t[0], t[-1]) * 1e12,
            "rest_dn_ps": high_time(t, data["v(dn_rest)"], vdd / 2, t[0], t[-1]) * 1e12,
            "rest_ref_max_v": float(np.max(data["v(ref_rest)"])),
            "rest_refloss_end_v": float(data["v(refloss_rest)"][-1])}
    enabled = measure.edge_times(t, data["v(en_rest)"], vdd / 2)
    flagged = measure.edge_times(t, data["v(refloss_rest)"], vdd / 2)
    div_edges = measure.edge_times(t, data["v(div_case)"], vdd / 2)
    if enabled.size != 1:
        raise MeasureError(f"{enabled.size} rising edges of the rest case's en, need 1")
    rest["rest_refloss_after_edge"] = (int(np.count_nonzero((div_edges > enabled[0]) & (div_edges < flagged[-1])))
                                       if flagged.size else 0)
    values.update(rest)

    release_values = first_period(t, vdd, data["v(en_seq)"], data["v(ref_rel)"], data["v(div_case)"],
                                  data["v(up_rel)"], data["v(dn_rel)"], None)
    values.update(release_values)

    stops = {}
    weights = filter_weights(FILTER.read_text())
    for case in STOPPED:
        level = stored_level(weights, data[f"v(x{case}.xlf.n1)"], data[f"v(x{case}.cp)"], data[f"v(vtune_{case})"])
        stops[case] = stopped(t, vdd, data[f"v(ref_{case})"], data["v(div_case)"], data[f"v(up_{case})"],
                              data[f"v(dn_{case})"], data[f"v(refloss_{case})"], data[f"v(vtune_{case})"], level)
        values.update({f"stop_{case}_{name}": value for name, value in stops[case].items()})
    # both stopped: no pulse after the last pair
    last_ref = measure.edge_times(t, data["v(ref_both)"], vdd / 2)
    if last_ref.size == 0:
        raise MeasureError("no reference edge in the case with both stopped")
    both = {"both_up_ps": high_time(t, data["v(up_both)"], vdd / 2, last_ref[-1] + PERIOD / 2, t[-1]) * 1e12,
            "both_dn_ps": high_time(t, data["v(dn_both)"], vdd / 2, last_ref[-1] + PERIOD / 2, t[-1]) * 1e12,
            "both_refloss_end_v": float(data["v(refloss_both)"][-1]),
            "both_vtune_move_mv": float(data["v(vtune_both)"][-1] - data["v(vtune_both)"][t >= last_ref[-1]][0]) * 1e3}
    values.update(both)
    held = window_leave(t, data["v(vtune_held)"], vdd, DN_HELD_FROM)
    if held is None:
        raise MeasureError("vtune stays inside the window with DN held high over the whole record")
    values["dn_held_leave_ns"] = held * 1e9

    def judge():
        if max(rest["rest_up_ps"], rest["rest_dn_ps"]) > 0:
            raise MeasureError(f"rest: UP {rest['rest_up_ps']:.0f} ps and DN {rest['rest_dn_ps']:.0f} ps high with "
                               "no reference edge")
        if rest["rest_refloss_end_v"] < vdd / 2 or not 0 < rest["rest_refloss_after_edge"] <= GUARD_EDGES:
            raise MeasureError(f"rest: refloss {rest['rest_refloss_end_v']:.2f} V at the end, risen after "
                               f"{rest['rest_refloss_after_edge']} divider edges")
        check_first_period(release_values, 2 * LOCKED_LEAD, vdd)
        if max(both["both_up_ps"], both["both_dn_ps"]) > 0:
            raise MeasureError(f"both stopped: UP {both['both_up_ps']:.0f} ps and DN {both['both_dn_ps']:.0f} ps high "
                               "after the last pair")
        for case, found in stops.items():
            check_stopped(found, case, vdd)
    return values, lines, judge
def small_leads(text):
    """(lead, up width - dn width) in s from the 'pfd small LEAD UP DN' lines, sorted by lead."""
    lines = [line for line in text.splitlines() if line.startswith("pfd small")]
    bad = [line for line in lines if not re.fullmatch(rf"pfd small {NUMBER} {NUMBER} {NUMBER}", line.strip())]
    if bad:
        raise MeasureError(f"unreadable small-lead line: {bad[0]!r}")
    rows = sorted(tuple(map(float, line.split()[2:])) for line in lines)
    if any(up <= 0 or dn <= 0 for _, up, dn in rows):
        raise MeasureError("a pulse ends before it starts at a small lead")
    if len(rows) < 4 or rows[0][0] >= 0 or rows[-1][0] <= 0:
        raise MeasureError("fewer than four small leads, or not both signs")
    return [(lead, up - dn) for lead, up, dn in rows]


def dead_zone(rows):
    """Gain of the net width over the small leads and its lowest value between neighbouring leads."""
    local = [(net_b - net_a) / (lead_b - lead_a) for (lead_a, net_a), (lead_b, net_b) in zip(rows, rows[1:])]
    return {"small_gain": slope(rows), "small_gain_min": min(local)}


# REFBUF
def refbuf(found):
    result = {}
    for kind, label in (("sq", "square"), ("sine", "sine")):
        rise, fall, next_rise, source = need(found, [f"rise_{kind}", f"fall_{kind}", f"next_rise_{kind}",
                                                     f"in_fall_{kind}"])
        t20, t80, f80, f20 = need(found, [f"t20_{kind}", f"t80_{kind}", f"f80_{kind}", f"f20_{kind}"])
        period = next_rise - rise
        if not 0.5 * PERIOD < period < 1.5 * PERIOD:
            raise MeasureError(f"{label}: output period {period:.3e} s is not the reference period")
        high = (fall if fall > rise else fall + period) - rise
        result[f"{label}_duty_pct"] = 100 * high / period
        result[f"{label}_rise_ps"] = (t80 - t20) * 1e12
        result[f"{label}_fall_ps"] = (f20 - f80) * 1e12
        result[f"{label}_delay_ps"] = (rise - source) * 1e12
    return result


# PUMP LEAD
def points(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("pump_lead point"):
            fields = line.split()[2:]
            if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
                raise MeasureError(f"unreadable point line: {line!r}")
            ref, div, charge = map(float, fields)
            rows.append((div - ref, charge))
    if len(rows) < 2:
        raise MeasureError("fewer than two lead points")
    return sorted(rows)


def zero_lead(rows):
    """Lead at which the net charge crosses zero, by linear interpolation between the bracketing points."""
    for (lead_a, charge_a), (lead_b, charge_b) in zip(rows, rows[1:]):
        if charge_a <= 0 <= charge_b and charge_b > charge_a:
            return lead_a + (lead_b - lead_a) * -charge_a / (charge_b - charge_a)
    raise MeasureError("the net charge does not cross zero from below over the leads swept")


def slope(rows):
    """Least-squares dQ/dlead, the pump current that the lead sees."""
    count = len(rows)
    mean_x = sum(x for x, _ in rows) / count
    mean_y = sum(y for _, y in rows) / count
    spread = sum((x - mean_x) ** 2 for x, _ in rows)
    if spread == 0:
        raise MeasureError("all leads are equal")
    return sum((x - mean_x) * (y - mean_y) for x, y in rows) / spread


def pump_lead(found, rows):
    up_rise, up_fall, dn_rise, dn_fall, ref, div, disabled, source_fall, buffer_rise = need(
        found, ["up_rise_zero", "up_fall_zero", "dn_rise_zero", "dn_fall_zero", "ref_zero", "div_zero",
                "charge_disabled", "refin_fall", "ref_rise"])
    icp = slope(rows)
    if icp <= 0:
        raise MeasureError("net charge falls with lead")
    isink = -disabled / PERIOD
    # the zero run is a few ps off zero; take that offset out of the widths
    skew = (dn_fall - dn_rise) - (up_fall - up_rise) + (div - ref)
    lead = zero_lead(rows)
    return {
        "locked_lead_ns": lead * 1e9,
        "icp_ua": icp * 1e6,
        "isink_ua": isink * 1e6,
        "reset_skew_ps": skew * 1e12,
        "predicted_lead_ns": measure.locked_lead(isink, icp, PERIOD, skew) * 1e9,
        "refbuf_delay_ps": (buffer_rise - source_fall) * 1e12,
    }


# CHARGEPUMP DC
SWEPT_CODES = (0, 6, 15)
CODES = range(16)


def nominal_icp(code):
    """Pump current of the icp code by the current law, A."""
    return (90 + 10 * code) * 1e-6


def read_rows(path, width):
    """Rows of width numbers from an ngspice wrdata or echo file. Blank lines are skipped, anything else fails."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise MeasureError(f"{path}: unreadable line {line!r}")
        rows.append(tuple(float(field) for field in fields))
    if not rows:
        raise MeasureError(f"{path}: empty")
    return rows


def read_sweep(path):
    return read_rows(path, 2)


def currents(i_idle, i_up, i_down, where):
    """Up, down and sink currents (A) from the out current idle, with up on and with dn on."""
    source = i_up - i_idle
    sink = i_idle - i_down
    if source <= 0 or sink <= 0 or i_idle > 0:
        raise MeasureError(f"pump current of the wrong sign at {where}")
    return source, sink, -i_idle


def dc_table(idle, up, down):
    """Rows of out, Iup, Idn, Isink (A) and mismatch (%) from the three sweeps of the out current."""
    if not (len(idle) == len(up) == len(down)):
        raise MeasureError("sweeps differ in length")
    table = []
    for (vout, i_idle), (v_up, i_up), (v_down, i_down) in zip(idle, up, down):
        if not (math.isclose(vout, v_up, abs_tol=1e-6) and math.isclose(vout, v_down, abs_tol=1e-6)):
            raise MeasureError(f"sweep points differ at {vout}")
        source, sink, isink = currents(i_idle, i_up, i_down, f"{vout} V")
        table.append((vout, source, sink, isink, 200 * (source - sink) / (source + sink)))
    return table


def dc_summary(table, nominal=150e-6):
    worst = max(table, key=lambda row: abs(row[4]))
    values = [current for row in table for current in row[1:3]]
    return {
        "worst_mismatch_pct": worst[4],
        "worst_mismatch_at_v": worst[0],
        "icp_min_ua": min(values) * 1e6,
        "icp_max_ua": max(values) * 1e6,
        "icp_spread_pct": 100 * max(abs(current - nominal) for current in values) / nominal,
        "isink_min_ua": min(row[3] for row in table) * 1e6,
        "isink_max_ua": max(row[3] for row in table) * 1e6,
    }


def code_table(rows):
    """Rows of code, Iup, Idn, Isink (A) from the code sweep's lines of code and the three out currents."""
    codes = [row[0] for row in rows]
    if codes != list(CODES):
        raise MeasureError(f"codes {codes} are not 0 to 15 in order")
    table = [(int(code), *currents(i_idle, i_up, i_down, f"code {int(code)}")) for code, i_idle, i_up, i_down in rows]
    steps = [after[1] - before[1] for before, after in zip(table, table[1:])]
    if min(steps) <= 0:
        raise MeasureError("Icp does not rise with every code")
    return table


def code_summary(table):
    steps = [after[1] - before[1] for before, after in zip(table, table[1:])]
    return {
        "code0_icp_ua": table[0][1] * 1e6,
        "code15_icp_ua": table[-1][1] * 1e6,
        "step_min_ua": min(steps) * 1e6,
        "step_max_ua": max(steps) * 1e6,
        "law_error_max_pct": max((row[1] / nominal_icp(row[0]) - 1 for row in table), key=abs) * 100,
        "sink_ratio_min": min(row[3] / row[1] for row in table),
        "sink_ratio_max": max(row[3] / row[1] for row in table),
    }


def supply_summary(rows):
    """Icp at code 6 and Icp R1 at each supply of the supply sweep, lowest supply first."""
    if len(rows) != 3:
        raise MeasureError(f"{len(rows)} supply points, not 3")
    table = []
    for vdd, i_idle, i_up, i_down, r1 in sorted(rows):
        source, sink, _ = currents(i_idle, i_up, i_down, f"{vdd} V supply")
        if r1 <= 0:
            raise MeasureError(f"R1 of {r1} ohm at {vdd} V")
        table.append((vdd, (source + sink) / 2, r1))
    values = {}
    for name, (vdd, icp, r1) in zip(("low", "nominal", "high"), table):
        values[f"icp_{name}_vdd_ua"] = icp * 1e6
        values[f"icp_r1_{name}_vdd_v"] = icp * r1
    products = [icp * r1 for _, icp, r1 in table]
    supplies = [vdd for vdd, _, _ in table]
    # percent of Icp R1 for one percent of supply, end to end
    values["icp_r1_per_supply"] = ((products[2] - products[0]) / products[1]) / ((supplies[2] - supplies[0]) / supplies[1])
    return values


def write_csv(path, tables, target):
    """One table of every swept code, code first."""
    lines = [f"# generated by make {target} (bqs/pump.py from benches/chargepump_dc.sp)",
             "code,out_v,iup_ua,idn_ua,isink_ua,mismatch_pct"]
    for code, table in tables.items():
        lines += [f"{code},{vout:.3f},{source * 1e6:.3f},{sink * 1e6:.3f},{isink * 1e6:.3f},{mismatch:.3f}"
                  for vout, source, sink, isink, mismatch in table]
    Path(path).write_text("\n".join(lines) + "\n")


def write_code_csv(path, table, target):
    lines = [f"# generated by make {target} (bqs/pump.py from benches/chargepump_dc.sp, out at mid-window)",
             "code,icp_up_ua,icp_down_ua,sink_ua"]
    lines += [f"{code},{source * 1e6:.3f},{sink * 1e6:.3f},{isink * 1e6:.3f}" for code, source, sink, isink in table]
    Path(path).write_text("\n".join(lines) + "\n")


def chargepump_dc(run, csv=None, codes_csv=None, target="chargepump_dc"):
    """Figures of a chargepump_dc run folder, writing its tables when asked."""
    run = Path(run)
    tables = {code: dc_table(*(read_sweep(run / f"chargepump_dc_{name}_c{code}.txt") for name in ("idle", "up", "dn")))
              for code in SWEPT_CODES}
    values = {}
    for code, table in tables.items():
        summary = dc_summary(table, nominal_icp(code))
        del summary["icp_spread_pct"]
        values.update({f"code{code}_{name}": value for name, value in summary.items()})
    values["worst_mismatch_pct"] = max((values[f"code{code}_worst_mismatch_pct"] for code in SWEPT_CODES), key=abs)
    codes = code_table(read_rows(run / "chargepump_dc_codes.txt", 4))
    values.update(code_summary(codes))
    values.update(supply_summary(read_rows(run / "chargepump_dc_supply.txt", 5)))
    values.update(figures((run / "chargepump_dc_figures.txt").read_text(), "chargepump_dc"))
    if csv:
        write_csv(csv, tables, target)
    if codes_csv:
        write_code_csv(codes_csv, codes, target)
    return values


# LOOPFILTER
def loopfilter(found):
    zin_low, zin_high, pole, leak_low, leak_high, vmid, above, below = need(
        found, ["zin_10khz_ohm", "zin_100mhz_ohm", "r3c3_pole_hz", "leak_at_low_a", "leak_at_high_a", "vmid_v",
                "hold_above_ohm", "hold_below_ohm"])
    if min(above, below) <= 0:
        raise MeasureError(f"hold switch reads {above:g} and {below:g} ohm")
    return {
        "c_total_pf": 1e12 / (2 * math.pi * 1e4 * zin_low),
        "zin_100mhz_ohm": zin_high,
        "r3c3_pole_mhz": pole / 1e6,
        "hold_leak_pa": max(abs(leak_low), abs(leak_high)) * 1e12,
        "vmid_v": vmid,
        "hold_on_ohm": max(above, below),
    }


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["pfd", "refbuf", "pump_lead", "chargepump_dc", "loopfilter"])
    parser.add_argument("run", help="run folder holding ngspice.log")
    parser.add_argument("--cases", help="pfd: run folder of benches/pfd_cases.sp")
    parser.add_argument("--csv", help="chargepump_dc: window table to write")
    parser.add_argument("--codes-csv", help="chargepump_dc: code table to write")
    parser.add_argument("--target", default="chargepump_dc", help="make target named in the table's first line")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        if arguments.bench == "chargepump_dc":
            report(chargepump_dc(run, arguments.csv, arguments.codes_csv, arguments.target))
            return
        text = (run / "ngspice.log").read_text()
        found = figures(text, arguments.bench)
        if arguments.bench == "pump_lead":
            report(pump_lead(found, points(text)))
        elif arguments.bench == "pfd":
            if not arguments.cases:
                raise MeasureError("the pfd bench needs --cases, the run folder of benches/pfd_cases.sp")
            values, lines, judge = cases(measure.read_wrdata(Path(arguments.cases) / "pfd_cases.txt", CASE_WAVES))
            print("\n".join(lines))
            report(pfd(found) | dead_zone(small_leads(text)) | values)
            judge()
        else:
            report({"pfd": pfd, "refbuf": refbuf, "loopfilter": loopfilter}[arguments.bench](found))
    except (MeasureError, measure.MeasureError, OSError) as error:
        sys.exit(f"{arguments.bench}: {error}")


if __name__ == "__main__":
    main()
