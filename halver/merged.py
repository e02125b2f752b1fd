import argparse
import re
import sys
from collections import Counter

# Magic's sky130A.tech, extract style ngspice(): defaultoverlap allm4 metal4 allm3 metal3 84.03 (aF/um2).
# Magic keeps capm on its own plane, so it adds this term between a MIM's met4 and its met3 plate,
# where the capm plate in between screens them and the kit's MIM model already holds the fringe.
MET4_OVER_MET3 = 84.03e-18
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MergeError(Exception):
    pass


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {values}"


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def microns(one, name):
    """A MIM's side as Magic writes it, in um with no unit, since the coefficient is per um2."""
    if not re.fullmatch(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", one.params[name].lower()):
        raise MergeError(f"{one.name}: {name}={one.params[name]} is not a plain size in um")
    return float(one.params[name])


def shown(value):
    return f"{value:.6g}"


def is_mos(model):
    return re.search(r"__[np]fet_", model) is not None


# READING

def logical_lines(path):
    lines = []
    with open(path) as handle:
        for count, raw in enumerate(handle, 1):
            text = raw.strip()
            if text.startswith("+"):
                if not lines:
                    raise MergeError(f"{path}:{count}: continuation with no line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            elif text:
                lines.append((count, text))
    return lines


def read(path):
    """The one subcircuit of Magic's netlist: (header comments, .subckt line, devices, capacitors)."""
    comments, subckt, devices, capacitors, ended = [], None, [], [], False
    for count, text in logical_lines(path):
        tokens = text.split()
        keyword = tokens[0].lower()
        where = f"{path}:{count}"
        if ended:
            raise MergeError(f"{where}: text after .ends")
        if keyword.startswith("*"):
            if subckt is None:
                comments.append(text)
        elif keyword == ".subckt":
            if subckt is not None or len(tokens) < 3:
                raise MergeError(f"{where}: a second or empty .subckt")
            subckt = tokens
        elif keyword == ".ends":
            if subckt is None or tokens[1:] not in ([], [subckt[1]]):
                raise MergeError(f"{where}: .ends without its .subckt")
            ended = True
        elif subckt is None:
            raise MergeError(f"{where}: element outside a subcircuit")
        elif keyword[0] == "c":
            if len(tokens) != 4:
                raise MergeError(f"{where}: a capacitor needs two nodes and a value: {text}")
            capacitors.append([tokens[0], tokens[1], tokens[2], number(tokens[3])])
        elif keyword[0] == "x":
            devices.append(device(tokens, where))
        else:
            raise MergeError(f"{where}: unexpected line: {text}")
    if subckt is None or not ended:
        raise MergeError(f"{path}: no complete subcircuit")
    return comments, subckt, devices, capacitors


def device(tokens, where):
    plain = [token for token in tokens if "=" not in token]
    pairs = [token.split("=", 1) for token in tokens if "=" in token]
    if tokens[:len(plain)] != plain or len(plain) < 4 or any(not key or not value for key, value in pairs):
        raise MergeError(f"{where}: cannot read device: {' '.join(tokens)}")
    found = Device(plain[0], plain[1:-1], plain[-1], {key.lower(): value for key, value in pairs})
    if is_mos(found.model):
        if len(found.nodes) != 4 or not {"w", "l"} <= found.params.keys():
            raise MergeError(f"{where}: a transistor needs d g s b, w and l: {' '.join(tokens)}")
        for key in SUMMED + ("nf",):
            if key in found.params:
                found.params[key] = number(found.params[key])
    elif found.model == MIM and (len(found.nodes) != 2 or not {"w", "l"} <= found.params.keys()):
        raise MergeError(f"{where}: a MIM needs two plates, w and l: {' '.join(tokens)}")
    return found


# ONE-NET DEVICES
# Magic writes a node's whole diffusion as the source of a device whose drain and source are both that
# node (a shorted dummy, or a gate used as a capacitor), on top of every other device's share of it.
# Such a source keeps only what the others leave.

def dummy_diffusion(devices):
    """Source area and perimeter of devices with drain and source on one net, less the rest of that net:
    [names changed]."""
    changed = []
    for one in devices:
        if not is_mos(one.model) or one.nodes[0] != one.nodes[2]:
            continue
        net = one.nodes[0]
        left = {}
        for source, drain in (("as", "ad"), ("ps", "pd")):
            others = sum(other.params.get(name, 0.0) for other in devices if other is not one and is_mos(other.model)
                         for name, node in ((drain, other.nodes[0]), (source, other.nodes[2])) if node == net)
            left[source] = one.params.get(source, 0.0) - others - one.params.get(drain, 0.0)
        if min(left.values()) >= 0:
            one.params.update(left)
            changed.append(one.name)
    return changed


# FINGER MERGE

def key(one):
    drain, gate, source, body = one.nodes
    fixed = tuple(sorted((name, value) for name, value in one.params.items() if name not in SUMMED + ("nf",)))
    return one.model, gate, body, frozenset((drain, source)), fixed


def merge(devices, copies=False):
    """Parallel fingers of one model, length and four nets as one device with nf fingers, or with copies
    as one finger with m copies (and the kit's mult, which sizes its mismatch)."""
    groups = {}
    for one in devices:
        groups.setdefault(key(one) if is_mos(one.model) else id(one), []).append(one)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        if not is_mos(first.model):
            merged.append(first)
            continue

        # the source on the body's net where one end is, else on most fingers' source
        drain, gate, source, body = first.nodes
        drains = Counter(one.nodes[0] for one in fingers)
        if drain == body or (source != body and drains[source] > drains[drain]):
            drain, source = source, drain

        totals, count, widths = dict.fromkeys(SUMMED, 0.0), 0.0, []
        for one in fingers:
            if any(name not in one.params for name in SUMMED):
                raise MergeError(f"{one.name}: a transistor needs w, ad, as, pd and ps")
            swapped = one.nodes[0] != drain
            for name in SUMMED:
                totals[name] += one.params[SWAPPED.get(name, name) if swapped else name]
            count += one.params.get("nf", 1.0)
            widths.append(one.params["w"] / one.params.get("nf", 1.0))
        if max(widths) > min(widths) * (1 + 1e-6):
            names = " ".join(one.name for one in fingers)
            raise MergeError(f"fingers {names} of one device have unequal widths: {', '.join(map(shown, sorted(set(widths))))}")

        share = count if copies else 1.0
        params = {name: shown(totals[name] / share) if name in SUMMED else value for name, value in first.params.items() if name != "nf"}
        params["nf"] = shown(count / share)
        if copies and count > 1:
            params.update(mult=shown(count), m=shown(count))
        merged.append(Device(first.name, [drain, gate, source, body], first.model, params))
    return merged


# MIM CORRECTION

def mim_terms(devices, capacitors):
    """Subtract each MIM's met4 over met3 area term from the capacitor between its plates: {pair: farads}."""
    pairs = {}
    for capacitor in capacitors:
        pair = frozenset(capacitor[1:3])
        if pair in pairs:
            raise MergeError(f"two capacitors between {' and '.join(sorted(pair))}: {pairs[pair][0]} and {capacitor[0]}")
        pairs[pair] = capacitor

    terms = {}
    for one in devices:
        if one.model != MIM:
            continue
        top, bottom = one.nodes
        area = microns(one, "w") * microns(one, "l") * number(one.params.get("m", "1"))
        pair = frozenset((top, bottom))
        terms[pair] = terms.get(pair, 0.0) + MET4_OVER_MET3 * area
        if pair not in pairs:
            raise MergeError(f"{one.name}: no capacitor between its plates {top} and {bottom}")

    for pair, term in terms.items():
        capacitor = pairs[pair]
        if capacitor[3] < term * (1 - 1e-9):
            raise MergeError(f"{capacitor[0]} ({capacitor[3] * 1e15:.4g} fF) is less than the MIM term "
                             f"between {' and '.join(sorted(pair))} ({term * 1e15:.4g} fF)")
        capacitor[3] = max(capacitor[3] - term, 0.0)
    return terms


def netlist(path, keep_mim=False, copies=False):
    """The merged netlist's text, and a line that says what changed."""
    comments, subckt, devices, capacitors = read(path)
    before = sum(capacitor[3] for capacitor in capacitors)
    dummies = dummy_diffusion(devices)
    merged = merge(devices, copies)
    terms = {} if keep_mim else mim_terms(devices, capacitors)
    after = sum(capacitor[3] for capacitor in capacitors)
    if after < before / 2:
        raise MergeError(f"{after * 1e15:.4g} fF kept of Magic's {before * 1e15:.4g} fF, under half")

    note = (f"fingers merged, {len(devices)} devices to {len(merged)}; wiring {before * 1e15:.2f} fF to {after * 1e15:.2f} fF"
            + (", Magic's MIM terms kept" if keep_mim else f" less {sum(terms.values()) * 1e15:.2f} fF of MIM area terms")
            + (f"; node diffusion taken off the sources of {' '.join(dummies)}" if dummies else ""))
    lines = comments + [f"* {note}", " ".join(subckt)] + [one.line() for one in merged]
    lines += [f"{name} {first} {second} {value:.6g}" for name, first, second, value in capacitors if value > 0]
    return "\n".join(lines + [f".ends {subckt[1]}"]) + "\n", note


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halver.merged",
                                     description="Magic's netlist with parallel fingers merged and the MIM area terms taken out.")
    parser.add_argument("magic", help="Magic's extracted netlist")
    parser.add_argument("out", help="the merged netlist to write")
    parser.add_argument("--keep-mim", action="store_true", help="keep Magic's met4 over met3 terms of every MIM")
    parser.add_argument("--copies", action="store_true", help="write a merged device as one finger with m copies in place of nf fingers")
    args = parser.parse_args(argv)
    try:
        text, note = netlist(args.magic, args.keep_mim, args.copies)
        with open(args.out, "w") as handle:
            handle.write(text)
    except (OSError, MergeError) as error:
        print(f"halver.merged: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
