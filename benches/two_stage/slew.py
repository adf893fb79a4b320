# slew: inverting gain of -1, output stepped across the spec's slew_lo_v to slew_hi_v
import math
import os
import sys
from pathlib import Path

from headroom import ROOT, BenchError, base, read_cell, read_output, simulate

CELL = "two_stage"
# the pair counts as switched while its conducting side carries this share of the pair's current
FRACTION = 0.95
# the rate is read between these parts of each edge's swing
SPAN = (0.1, 0.9)
# a window must cover this part of the swing
LEAST_WINDOW = 0.1
# each hold, and the network's DC resistor
HOLD_NS = 2000
RFB_OHM = 1e9
# the network's capacitors against the pair's gate capacitance on inn
GATE_RATIO = 10
# an edge counts when it reaches its level within 10 % and moves less than 1 % of the step in
# the last quarter of its hold
REACHED = 0.1
STILL = 0.01
EDGES = {"rise": (1, 2), "fall": (2, 3)}


def pair_fingers(devices):
    """{"inn": [(instance, model)], "inp": [...]}, the MOS fingers gated by each input."""
    sides = {"inn": [], "inp": []}
    for instance, model, nets in devices:
        gate = base(nets[1])
        if gate in sides:
            sides[gate].append((instance, model))
    return sides


def deck(header, netlist, ports, sides, cell=CELL, design=None):
    """The inverting gain of -1 with the output at slew_lo_v, then stepped up and down."""
    design = Path(design) if design else ROOT / "designs" / cell
    nodes = {"inp": "inp", "inn": "inn", "out": "out", "vdd": "vdd", "vss": "0", "ibias": "ibias"}
    if sorted(ports) != sorted(nodes):
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not {' '.join(nodes)}")
    fingers = [(side, instance, model) for side in ("inn", "inp") for instance, model in sides[side]]
    currents = [f"@n.xdut.{instance}.n{model}[ids]" for _, instance, model in fingers]
    gates = [f"@n.xdut.{instance}.n{model}[cgg]" for side, instance, model in fingers if side == "inn"]
    hold = HOLD_NS
    low, high = "{2 * vcm_v - slew_lo_v}", "{2 * vcm_v - slew_hi_v}"
    drive = (f"PWL(0 {{vcm_v}} 20n {{vcm_v}} 21n {low} {hold}n {low} {hold + 1}n {high} "
             f"{2 * hold}n {high} {2 * hold + 1}n {low})")
    lines = [f"* slew of {cell}: inverting gain of -1, output from slew_lo_v to slew_hi_v and back",
             f".include {header}", f".include {netlist}",
             f".include {design / 'bias.spice'}", f".include {design / 'conditions.spice'}",
             "",
             "vdd vdd 0 {vdd}",
             "ibias_in vdd ibias DC {max(ibias_ua, 0) * 1e-6}",
             "ibias_out ibias 0 DC {max(-ibias_ua, 0) * 1e-6}",
             "vinp inp 0 DC {vcm_v}",
             f"vdrive drive 0 {drive}",
             f"xdut {' '.join(nodes[port] for port in ports)} {cell}",
             "",
             "* Two equal capacitors set the gain, their value chosen after the op below. Their",
             "* series pair loads out with about cnet/2, which cload gives back.",
             "cin drive inn 1f",
             "cfb out inn 1f",
             f"rfb out inn {RFB_OHM:g}",
             "cload out 0 {cload_pf * 1e-12}",
             "",
             "* device currents are kept in tran only when saved by name",
             ".save v(out) v(inn) " + " ".join(currents),
             ".control",
             "op",
             "let cgate = " + (" + ".join(gates) if gates else "0"),
             "let cl = @cload[capacitance]",
             f"* cl/2, or {GATE_RATIO:g} times the inn side's gate capacitance, up to 2 cl",
             "let cnet = cl / 2",
             f"if cnet lt {GATE_RATIO:g} * cgate",
             f"  let cnet = {GATE_RATIO:g} * cgate",
             "end",
             "if cnet gt 2 * cl",
             "  let cnet = 2 * cl",
             "end",
             "let crest = cl - cnet / 2",
             "alter cin = $&cnet",
             "alter cfb = $&cnet",
             "alter cload = $&crest",
             "let cnet_pf = cnet * 1e12",
             "let cgate_pf = cgate * 1e12",
             "let cload_left_pf = crest * 1e12",
             "print cnet_pf cgate_pf cload_left_pf",
             f"tran 0.1n {3 * hold}n 0 0.5n",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata slew.txt v(out) v(inn) " + " ".join(currents),
             ".endc", ".end", ""]
    return "\n".join(lines), [side for side, _, _ in fingers]


def read_params(path, names):
    """{name: value} of the .param lines of a conditions.spice; a missing one fails."""
    found = {}
    for line in Path(path).read_text().split("\n"):
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] in names:
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} holds no number") from None
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"{path}: no .param {', '.join(missing)}")
    return found


def read_waves(path, count):
    """time, out, inn and the finger currents, each a list; a short or garbled file fails."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"no waveforms: {error.strerror}") from None
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 + count:
            raise BenchError(f"{path.name}: {len(words)} columns where {3 + count} were written")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name}: no number in {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, row)):
            raise BenchError(f"{path.name}: a value that is not finite at t = {words[0]}")
        rows.append(row)
    if len(rows) < 100:
        raise BenchError(f"{path.name}: {len(rows)} time points")
    return [list(column) for column in zip(*rows)]


def at(times, values, t):
    """values at time t, linear between points."""
    for k in range(1, len(times)):
        if times[k] >= t:
            x = (t - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 1.0
            return values[k - 1] + x * (values[k] - values[k - 1])
    raise BenchError(f"the run ends before {t * 1e9:g} ns")


def steered(sides, currents):
    """The conducting side's share of the pair's current at each time point."""
    out = []
    for point in zip(*currents):
        inn = sum(abs(i) for side, i in zip(sides, point) if side == "inn")
        inp = sum(abs(i) for side, i in zip(sides, point) if side == "inp")
        out.append(max(inn, inp) / (inn + inp) if inn + inp > 0 else 0.0)
    return out


def edge(times, out, share, start_s, end_s, step_v, fraction=FRACTION):
    """{sr, window_ns, from_v, to_v, share_mid, share_peak, overshoot_mv} of one edge, or
    {reason} when the edge did not follow its step or never held the fraction."""
    # levels 1 ns before the edge and before the next one
    end_s -= 1e-9
    first = at(times, out, start_s - 1e-9)
    last = at(times, out, end_s)
    late = at(times, out, end_s - (end_s - start_s) / 4)
    swing = last - first
    if step_v <= 0 or abs(abs(swing) / step_v - 1) > REACHED or abs(last - late) > STILL * step_v:
        return {"reason": f"the output moved {swing:.4g} V for a {step_v:.4g} V step and "
                          f"{abs(last - late) * 1e3:.3g} mV in the hold's last quarter"}
    inside = [k for k, t in enumerate(times) if start_s <= t <= end_s]
    progress = [(out[k] - first) / swing for k in inside]

    # the 10 % to 90 % part of the edge, up to its first pass of 90 %
    begin = next((n for n, p in enumerate(progress) if p >= SPAN[0]), None)
    stop = next((n for n, p in enumerate(progress) if p >= SPAN[1]), None)
    if begin is None or stop is None or stop <= begin:
        return {"reason": "the output never crossed 10 % and then 90 % of its swing"}
    part = inside[begin:stop + 1]
    mid = min(part, key=lambda k: abs((out[k] - first) / swing - 0.5))
    peak = max(share[k] for k in part)
    beyond = max((out[k] - last) / swing for k in inside)
    figures = {"share_mid": share[mid], "share_peak": peak, "overshoot_mv": max(beyond, 0.0) * abs(swing) * 1e3}

    # the longest run of points that hold the fraction
    best, run = [], []
    for k in part:
        run = run + [k] if share[k] >= fraction else []
        if len(run) > len(best):
            best = run
    covered = abs(out[best[-1]] - out[best[0]]) / abs(swing) if len(best) > 1 else 0.0
    if covered < LEAST_WINDOW:
        return {**figures, "reason": f"the pair's conducting side carries at most {peak:.3f} of its "
                                     f"current, and at least {fraction:g} over {covered * 100:.0f} % of the swing"}
    t0, t1 = times[best[0]], times[best[-1]]
    return {**figures, "sr": abs(out[best[-1]] - out[best[0]]) / (t1 - t0) / 1e6,
            "window_ns": (t1 - t0) * 1e9, "from_v": out[best[0]], "to_v": out[best[-1]]}


def figures(times, out, share, low_v, high_v):
    """The printed lines of both edges and the slower one."""
    hold = HOLD_NS * 1e-9
    lines, rates, reasons = [f"slew_fraction = {FRACTION:g}"], {}, []
    for name, (begin, end) in EDGES.items():
        found = edge(times, out, share, begin * hold, end * hold, high_v - low_v)
        for key in ("share_mid", "share_peak"):
            if key in found:
                lines.append(f"{name}_{key.replace('share', 'fraction')} = {found[key]:.4f}")
        extra = "overshoot_mv" if name == "rise" else "undershoot_mv"
        if "overshoot_mv" in found:
            lines.append(f"{name}_{extra} = {found['overshoot_mv']:.3f}")
        if "sr" in found:
            rates[name] = found["sr"]
            lines += [f"sr_{name}_vus = {found['sr']:.4g}", f"{name}_window_ns = {found['window_ns']:.4g}",
                      f"{name}_from_v = {found['from_v']:.4f}", f"{name}_to_v = {found['to_v']:.4f}"]
        else:
            lines += [f"sr_{name}_vus = failed", f"{name}_window_ns = failed"]
            reasons.append(f"{name}: {found['reason']}")
    lines.append(f"sr_vus = {min(rates.values()):.4g}" if len(rates) == 2 else "sr_vus = failed")
    return lines, reasons


def main():
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff runs this bench") from None
    # the design folder, which holds bias.spice and conditions.spice, defaults to designs/CELL
    if len(sys.argv) > 3:
        raise BenchError("usage: slew.py [CELL [DESIGN]]")
    cell = sys.argv[1] if len(sys.argv) > 1 else CELL
    design = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "designs" / cell

    ports, devices = read_cell(netlist.read_text(), cell.lower())
    sides = pair_fingers(devices)
    conditions = read_params(design / "conditions.spice", ("slew_lo_v", "slew_hi_v"))
    if not sides["inn"] or not sides["inp"]:
        # a block without a MOS pair on inp and inn has no tail to switch, so no slew rate
        print(f"slew_fraction = {FRACTION:g}")
        for name in EDGES:
            print(f"sr_{name}_vus = failed")
            print(f"{name}_window_ns = failed")
        print("sr_vus = failed")
        print(f"slew: {cell} has no MOS pair gated by inp and inn", file=sys.stderr)
        return

    text, order = deck(header, netlist, ports, sides, cell, design)
    output = simulate(text, folder, "slew")
    printed = read_output(output, ["cnet_pf", "cgate_pf", "cload_left_pf"])
    times, out, inn, *currents = read_waves(folder / "slew.txt", len(order))
    share = steered(order, currents)
    lines, reasons = figures(times, out, share, conditions["slew_lo_v"], conditions["slew_hi_v"])
    lines += [f"{name} = {printed[name]:.4g}" for name in ("cnet_pf", "cgate_pf", "cload_left_pf")]
    lines.append(f"net_load_na = {net_load(out, inn):.4g}")
    print("\n".join(lines))
    for reason in reasons:
        print(f"slew: {reason}", file=sys.stderr)


def net_load(out, inn):
    """Greatest current the DC resistor of the network draws from out, in nA."""
    return max(abs(o - i) for o, i in zip(out, inn)) / RFB_OHM * 1e9


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"slew: {error}", file=sys.stderr)
        sys.exit(1)
